* PININFO gives a direction letter that CDL does not have
.SUBCKT zd_case_einv A EN Y VDD VSS
*.PININFO A:I EN:T Y:O VDD:B VSS:B
MN0 enb EN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 enb EN VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP1 p1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y enb p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 Y EN n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
