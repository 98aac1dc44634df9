* The A0 gate's pMOS tied to its nMOS control (SB)
.SUBCKT zd_case_tg_tied A0 A1 S XB VDD VSS
M$1 SB S VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$2 SB S VDD VDD sg13_lv_pmos L=0.13u W=0.64u
* device instance $3 r0 *1 1.25,0.85 sg13_lv_nmos
M$3 A0 SB Y VSS sg13_lv_nmos L=0.13u W=0.74u
* device instance $4 r0 *1 1.76,2.81 sg13_lv_pmos
M$4 A0 SB Y VDD sg13_lv_pmos L=0.13u W=0.98u
M$5 A1 S Y VSS sg13_lv_nmos L=0.13u W=0.74u
M$6 A1 SB Y VDD sg13_lv_pmos L=0.13u W=0.98u
M$7 XB Y VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$8 XB Y VDD VDD sg13_lv_pmos L=0.13u W=1.12u
.ENDS zd_case_tg_tied
