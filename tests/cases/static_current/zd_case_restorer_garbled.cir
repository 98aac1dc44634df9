* zd_case_restorer with its tree-node inverter's pMOS line cut short
.SUBCKT zd_case_restorer A0 A1 S X VDD VSS
M$1 SB S VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$2 SB S VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$3 A0 SB T VSS sg13_lv_nmos L=0.13u W=0.74u
M$4 A1 S T VSS sg13_lv_nmos L=0.13u W=0.74u
M$5 VDD XB T VDD sg13_lv_pmos L=0.5u W=0.3u
M$6 XB T VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$7 XB T VDD
M$8 X XB VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$9 X XB VDD VDD sg13_lv_pmos L=0.13u W=1.12u
.ENDS zd_case_restorer
