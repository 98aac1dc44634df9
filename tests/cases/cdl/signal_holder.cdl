* A bus holder whose only pin is bidirectional, and its supplies under the kit's other names
.SUBCKT zd_case_hold SH VPWR VGND
*.PININFO SH:B VPWR:B VGND:B
MN0 net1 SH VGND VGND sg13_lv_nmos m=1 w=300.0n l=130.00n ng=1
MN1 SH net1 VGND VGND sg13_lv_nmos m=1 w=300.0n l=700.0n ng=1
MP0 net1 SH VPWR VPWR sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MP1 SH net1 VPWR VPWR sg13_lv_pmos m=1 w=300.0n l=700.0n ng=1
.ENDS
