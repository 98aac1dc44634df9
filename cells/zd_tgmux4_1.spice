* zd_tgmux4_1: X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0), transmission-gate tree, restoring output stage
.subckt zd_tgmux4_1 A0 A1 A2 A3 S0 S1 X VDD VSS
*.PININFO A0:I A1:I A2:I A3:I S0:I S1:I X:O VDD:B VSS:B
MN0 s0b S0 VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1
MP0 s0b S0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MN1 s1b S1 VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MP1 s1b S1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
MN2 n01 s0b A0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP2 n01 S0 A0 VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
MN3 n01 S0 A1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP3 n01 s0b A1 VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
MN4 n23 s0b A2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP4 n23 S0 A2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN5 n23 S0 A3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP5 n23 s0b A3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN6 tree s1b n01 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP6 tree S1 n01 VDD sg13_lv_pmos w=0.88u l=0.13u ng=1
MN7 tree S1 n23 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP7 tree s1b n23 VDD sg13_lv_pmos w=0.88u l=0.13u ng=1
MN8 xb tree VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP8 xb tree VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1
MN9 X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP9 X xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends zd_tgmux4_1
