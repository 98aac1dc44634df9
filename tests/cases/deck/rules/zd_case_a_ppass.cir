* One pMOS pass switch into an inverter: a 0 passed at S = 0 arrives one |VT| above VSS
.SUBCKT zd_case_a_ppass A S Z VDD VSS
M$1 A S Y VDD sg13_lv_pmos L=0.13u W=1.12u
M$2 Z Y VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$3 Z Y VDD VDD sg13_lv_pmos L=0.13u W=1.12u
.ENDS zd_case_a_ppass
