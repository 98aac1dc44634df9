.SUBCKT zd_inv_2 VSS A Y VDD
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u AS=0.2516p AD=0.2516p PS=2.16u
+ PD=2.16u rfmode=0
