* Transmission-gate 2:1 select on a shared select pair S and SN from outside
.SUBCKT zd_case_shared_select A0 A1 S SN XB VDD VSS
M$3 A0 SN Y VSS sg13_lv_nmos L=0.13u W=0.74u
M$4 A0 S Y VDD sg13_lv_pmos L=0.13u W=0.98u
M$5 A1 S Y VSS sg13_lv_nmos L=0.13u W=0.74u
M$6 A1 SN Y VDD sg13_lv_pmos L=0.13u W=0.98u
M$7 XB Y VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$8 XB Y VDD VDD sg13_lv_pmos L=0.13u W=1.12u
.ENDS zd_case_shared_select
