* High-voltage inverter into a low-voltage one, every MOS an X card as signoff's extraction and xschem write them
.subckt zd_case_xcards A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XH0 M A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XH1 M A VDD VDD sg13_hv_pmos w=1.0u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2
X2 Y M VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=1.406e-13 as=2.516e-13 pd=1.12e-06 ps=2.16e-06 m=2
X3 VDD M Y VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
Cw0 A M 1.7632e-16
Cw1 M Y 1.007e-16
Cw2 Y VSS 2.5554e-16
.ends zd_case_xcards
