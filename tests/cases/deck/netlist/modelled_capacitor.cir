.subckt zd_inv_2 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
C2 Y VSS cap_cmim c=5f
.ends zd_inv_2
