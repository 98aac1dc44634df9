* zd_buf_2: X = A, an inverter into a two-finger output inverter, drive of sg13g2_buf_2
.subckt zd_buf_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 xb A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP0 xb A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MN1 X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 X xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 X xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends zd_buf_2
