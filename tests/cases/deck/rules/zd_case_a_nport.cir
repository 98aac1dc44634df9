* nMOS-only 2:1 select whose tree node is the output port itself
.SUBCKT zd_case_a_nport A0 A1 S X VDD VSS
M$1 SB S VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$2 SB S VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$3 A0 SB X VSS sg13_lv_nmos L=0.13u W=0.74u
M$4 A1 S X VSS sg13_lv_nmos L=0.13u W=0.74u
.ENDS zd_case_a_nport
