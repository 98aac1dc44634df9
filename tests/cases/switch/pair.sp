* zd_inv_2 pair between two four-gate chains, waveforms for a delay measured outside ngspice

.subckt tgate a b vdd vss
xn a vdd b vss sg13_lv_nmos w=0.74u l=0.13u ad=0.1406p pd=1.12u as=0.1406p ps=1.12u pre_layout=0
xp a vss b vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.2128p pd=1.5u as=0.2128p ps=1.5u pre_layout=0
.ends tgate

vvdd vdd 0 {vdd}
vvss vss 0 0
vin in 0 pwl(0 0 0.1n 0 0.15n {vdd} 2.1n {vdd} 2.15n 0)

xdrv in a0 vdd vss zd_inv_2
xa1 a0 a1 vdd vss tgate
xa2 a1 a2 vdd vss tgate
xa3 a2 a3 vdd vss tgate
xa4 a3 end vdd vss tgate
xb1 end mid vdd vss zd_inv_2
xb2 mid out vdd vss zd_inv_2
xc1 out c1 vdd vss tgate
xc2 c1 c2 vdd vss tgate
xc3 c2 c3 vdd vss tgate
xc4 c3 c4 vdd vss tgate
xrx c4 rx vdd vss zd_inv_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1p 4n 0 1p
wrdata pair.txt v(end) v(out)
.endc
.end
