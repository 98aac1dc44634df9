* nMOS-only 4:1 select of two levels into an inverter, no restorer
.SUBCKT zd_case_a_ntree A0 A1 A2 A3 S0 S1 XB VDD VSS
M$1 S0B S0 VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$2 S0B S0 VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$3 S1B S1 VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$4 S1B S1 VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$5 A0 S0B N01 VSS sg13_lv_nmos L=0.13u W=0.74u
M$6 A1 S0 N01 VSS sg13_lv_nmos L=0.13u W=0.74u
M$7 A2 S0B N23 VSS sg13_lv_nmos L=0.13u W=0.74u
M$8 A3 S0 N23 VSS sg13_lv_nmos L=0.13u W=0.74u
M$9 N01 S1B T VSS sg13_lv_nmos L=0.13u W=0.74u
M$10 N23 S1 T VSS sg13_lv_nmos L=0.13u W=0.74u
M$11 XB T VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$12 XB T VDD VDD sg13_lv_pmos L=0.13u W=1.12u
.ENDS zd_case_a_ntree
