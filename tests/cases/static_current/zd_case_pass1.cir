* One sg13_lv_nmos pass switch onto the output port, as in benches/passvoh.sp
.SUBCKT zd_case_pass1 A S Y VDD VSS
M$1 A S Y VSS sg13_lv_nmos L=0.13u W=0.74u
.ENDS zd_case_pass1
