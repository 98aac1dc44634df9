* Transmission-gate 4:1 select on one-hot selects S0 to S3, each with its own inverter
.SUBCKT zd_case_onehot A0 A1 A2 A3 S0 S1 S2 S3 XB VDD VSS
M$1 S0B S0 VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$2 S0B S0 VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$3 A0 S0 Y VSS sg13_lv_nmos L=0.13u W=0.74u
M$4 A0 S0B Y VDD sg13_lv_pmos L=0.13u W=0.98u
M$5 S1B S1 VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$6 S1B S1 VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$7 A1 S1 Y VSS sg13_lv_nmos L=0.13u W=0.74u
M$8 A1 S1B Y VDD sg13_lv_pmos L=0.13u W=0.98u
M$9 S2B S2 VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$10 S2B S2 VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$11 A2 S2 Y VSS sg13_lv_nmos L=0.13u W=0.74u
M$12 A2 S2B Y VDD sg13_lv_pmos L=0.13u W=0.98u
M$13 S3B S3 VSS VSS sg13_lv_nmos L=0.13u W=0.42u
M$14 S3B S3 VDD VDD sg13_lv_pmos L=0.13u W=0.64u
M$15 A3 S3 Y VSS sg13_lv_nmos L=0.13u W=0.74u
M$16 A3 S3B Y VDD sg13_lv_pmos L=0.13u W=0.98u
M$17 XB Y VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$18 XB Y VDD VDD sg13_lv_pmos L=0.13u W=1.12u
.ENDS zd_case_onehot
