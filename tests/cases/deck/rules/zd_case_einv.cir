* Clocked (three-state) inverter: Y floats while EN is low
.SUBCKT zd_case_einv A EN Y VDD VSS
M$1 ENB EN VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$2 ENB EN VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$3 VDD A p1 VDD sg13_lv_pmos L=0.13u W=1.12u
M$4 p1 ENB Y VDD sg13_lv_pmos L=0.13u W=1.12u
M$5 Y EN n1 VSS sg13_lv_nmos L=0.13u W=0.74u
M$6 n1 A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
.ENDS zd_case_einv
