* zd_inv_2 with its pull-up left out, so Y can never rise
.subckt zd_inv_2 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u
.ends zd_inv_2
