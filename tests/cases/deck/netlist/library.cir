.SUBCKT zd_kit_library
X$1 \$1 sg13g2_inv_1
X$2 \$1 sg13g2_nand2_1
X$3 \$1 sg13g2_buf_1
.ENDS zd_kit_library

.SUBCKT sg13g2_inv_1 VSS
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u AS=0.2516p AD=0.2516p PS=2.16u
+ PD=2.16u rfmode=0
M$2 Y A VDD VDD sg13_lv_pmos L=0.13u W=1.12u AS=0.3808p AD=0.3808p PS=2.92u
+ PD=2.92u rfmode=0
.ENDS sg13g2_inv_1

.SUBCKT sg13g2_nand2_1 VSS
M$1 \$5 A VSS VSS sg13_lv_nmos L=0.13u W=0.74u AS=0.2516p AD=0.1406p PS=2.16u
+ PD=1.12u rfmode=0
M$2 Y B \$5 VSS sg13_lv_nmos L=0.13u W=0.74u AS=0.1406p AD=0.2516p PS=1.12u
+ PD=2.16u rfmode=0
M$3 Y A VDD VDD sg13_lv_pmos L=0.13u W=1.12u AS=0.3808p AD=0.2128p PS=2.92u
+ PD=1.5u rfmode=0
M$4 VDD B Y VDD sg13_lv_pmos L=0.13u W=1.12u AS=0.2128p AD=0.3808p PS=1.5u
+ PD=2.92u rfmode=0
.ENDS sg13g2_nand2_1

.SUBCKT sg13g2_buf_1 VSS
M$1 \$4 A VSS VSS sg13_lv_nmos L=0.13u W=0.55u AS=0.187p AD=0.187p PS=1.78u
+ PD=1.78u rfmode=0
M$2 \$4 A VDD VDD sg13_lv_pmos L=0.13u W=0.84u AS=0.2856p AD=0.2856p PS=2.36u
+ PD=2.36u rfmode=0
X$3 VSS sg13g2_inv_1
.ENDS sg13g2_buf_1
