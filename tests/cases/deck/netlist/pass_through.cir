* inverter whose pin P passes the cell by, as a column's predecode line does in an extraction that keeps
* a net for every pin

.SUBCKT zd_case_pass_through A Y P VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cw0 P VSS 1.5e-16
.ENDS zd_case_pass_through
