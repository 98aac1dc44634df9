* Transmission-gate latch: transparent at CLK = 1, fed back through a second gate at CLK = 0
.SUBCKT zd_case_tglatch D CLK Q VDD VSS
M$1 CLKB CLK VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$2 CLKB CLK VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$3 D CLK M VSS sg13_lv_nmos L=0.13u W=0.42u
M$4 D CLKB M VDD sg13_lv_pmos L=0.13u W=0.64u
M$5 QB M VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$6 QB M VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$7 Q QB VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$8 Q QB VDD VDD sg13_lv_pmos L=0.13u W=1.12u
M$9 Q CLKB M VSS sg13_lv_nmos L=0.13u W=0.42u
M$10 Q CLK M VDD sg13_lv_pmos L=0.13u W=0.64u
.ENDS zd_case_tglatch
