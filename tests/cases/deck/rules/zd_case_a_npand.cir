* Pass-transistor AND: B passed by an nMOS at A = 1, VSS passed at A = 0, into an inverter
.SUBCKT zd_case_a_npand A B Y VDD VSS
M$1 AB A VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$2 AB A VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$3 B A T VSS sg13_lv_nmos L=0.13u W=0.74u
M$4 VSS AB T VSS sg13_lv_nmos L=0.13u W=0.74u
M$5 Y T VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$6 Y T VDD VDD sg13_lv_pmos L=0.13u W=1.12u
.ENDS zd_case_a_npand
