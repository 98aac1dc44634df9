* zd_aoi22_1: Y = !((A1 & A2) | (B1 & B2)), A1 and B1 nearest the output
.subckt zd_aoi22_1 A1 A2 B1 B2 Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
MN0 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 Y B1 n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN3 n2 B2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 p1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 p1 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 Y B1 p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP3 Y B2 p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends zd_aoi22_1
