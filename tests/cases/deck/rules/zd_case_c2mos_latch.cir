* Latch of clocked inverters: D in at CLK = 1, QB fed back at CLK = 0
.SUBCKT zd_case_c2mos_latch D CLK Q VDD VSS
M$1 CLKB CLK VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$2 CLKB CLK VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$3 VDD D x1 VDD sg13_lv_pmos L=0.13u W=0.84u
M$4 x1 CLKB M VDD sg13_lv_pmos L=0.13u W=0.84u
M$5 M CLK y1 VSS sg13_lv_nmos L=0.13u W=0.55u
M$6 y1 D VSS VSS sg13_lv_nmos L=0.13u W=0.55u
M$7 QB M VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$8 QB M VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$9 VDD QB x3 VDD sg13_lv_pmos L=0.13u W=0.42u
M$10 x3 CLK M VDD sg13_lv_pmos L=0.13u W=0.42u
M$11 M CLKB y3 VSS sg13_lv_nmos L=0.13u W=0.42u
M$12 y3 QB VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$13 Q QB VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$14 Q QB VDD VDD sg13_lv_pmos L=0.13u W=1.12u
.ENDS zd_case_c2mos_latch
