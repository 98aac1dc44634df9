* zd_inv_2 flat, zd_buf_2 through two levels of calls

.SUBCKT zd_inv_2 VSS A Y VDD
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.74u AS=0.2516p AD=0.2516p PS=2.16u
+ PD=2.16u rfmode=0
M$2 VDD A Y VDD sg13_lv_pmos L=0.13u W=1.12u AS=0.3808p AD=0.2128p PS=2.92u
+ PD=1.5u rfmode=0
D$3 VSS A dantenna A=0.6084p P=3.12u m=1
R$4 VDD \$9 ntap1 R=262.5 A=0.6p P=3.2u
.ENDS zd_inv_2

.SUBCKT stage VSS A Y VDD
M$1 Y A VSS VSS sg13_lv_nmos L=0.13u W=0.42u AS=0.1428p AD=0.1428p PS=1.52u
+ PD=1.52u rfmode=0
M$2 Y A VDD VDD sg13_lv_pmos L=0.13u W=0.84u AS=0.2856p AD=0.2856p PS=2.36u
+ PD=2.36u rfmode=0
.ENDS stage

.SUBCKT pair VSS A Y VDD
X$1 VSS A \$3 VDD stage
X$2 VSS \$3 Y VDD stage
.ENDS pair

.SUBCKT ZD_BUF_2 VSS A X VDD
X$1 VSS A X VDD pair
M$5 \$6 X \$6 VSS sg13_hv_nmos L=0.45u W=0.6u AS=0.204p AD=0.204p PS=1.88u
+ PD=1.88u rfmode=0
.ENDS ZD_BUF_2
