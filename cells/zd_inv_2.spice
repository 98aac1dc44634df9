* zd_inv_2: Y = !A, two fingers each side, drive of sg13g2_inv_2
.subckt zd_inv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends zd_inv_2
