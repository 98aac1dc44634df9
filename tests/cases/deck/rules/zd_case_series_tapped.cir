* As zd_case_tg_series, with a third channel on K (a reset to VSS), so K is no transmission-gate middle
.SUBCKT zd_case_series_tapped A0 A1 S R XB VDD VSS
M$1 SB S VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$2 SB S VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$3 A0 SB K VSS sg13_lv_nmos L=0.13u W=0.74u
M$4 K S Y VDD sg13_lv_pmos L=0.13u W=0.98u
M$5 A1 S Y VSS sg13_lv_nmos L=0.13u W=0.74u
M$6 A1 SB Y VDD sg13_lv_pmos L=0.13u W=0.98u
M$7 XB Y VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$8 XB Y VDD VDD sg13_lv_pmos L=0.13u W=1.12u
M$9 K R VSS VSS sg13_lv_nmos L=0.13u W=0.42u
.ENDS zd_case_series_tapped
