* Static CMOS NAND2 into an inverter
.SUBCKT zd_case_a_nand2 A B X VDD VSS
M$1 VDD A Y VDD sg13_lv_pmos L=0.13u W=1.12u
M$2 VDD B Y VDD sg13_lv_pmos L=0.13u W=1.12u
M$3 Y A m VSS sg13_lv_nmos L=0.13u W=0.74u
M$4 m B VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$5 X Y VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$6 X Y VDD VDD sg13_lv_pmos L=0.13u W=1.12u
.ENDS zd_case_a_nand2
