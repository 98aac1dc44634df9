.SUBCKT zd_inv_2 VSS A Y VDD
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u
M$2 Y A VDD VDD sg13_lvt_pmos L=0.13u W=1.12u
.ENDS zd_inv_2
