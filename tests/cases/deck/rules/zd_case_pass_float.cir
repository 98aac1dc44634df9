* One nMOS pass switch into an inverter: the inverter input floats at S = 0
.SUBCKT zd_case_pass_float A S Z VDD VSS
M$1 A S Y VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 Z Y VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 Z Y VDD VDD sg13_lv_pmos L=0.13u W=1.12u
.ENDS zd_case_pass_float
