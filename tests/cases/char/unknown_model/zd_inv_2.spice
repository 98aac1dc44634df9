* zd_inv_2 with a device model that the kit does not have
.subckt zd_inv_2 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos_unknown w=1.48u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u
.ends zd_inv_2
