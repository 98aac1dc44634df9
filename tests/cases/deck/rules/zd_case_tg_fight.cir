* Two transmission gates on the same select: both pass at S = 1
.SUBCKT zd_case_tg_fight A B S Z VDD VSS
M$1 SB S VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$2 SB S VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$3 A S Y VSS sg13_lv_nmos L=0.13u W=0.74u
M$4 A SB Y VDD sg13_lv_pmos L=0.13u W=0.98u
M$5 B S Y VSS sg13_lv_nmos L=0.13u W=0.74u
M$6 B SB Y VDD sg13_lv_pmos L=0.13u W=0.98u
M$7 Z Y VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$8 Z Y VDD VDD sg13_lv_pmos L=0.13u W=1.12u
.ENDS zd_case_tg_fight
