* charge over swing of a chain node between two conducting transmission gates

.subckt tgate a b vdd vss
xn a vdd b vss sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p pd=2.16u as=0.1406p ps=1.12u pre_layout=0
xp a vss b vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p pd=2.92u as=0.2128p ps=1.5u pre_layout=0
.ends tgate

vvdd vdd 0 {vdd}
vvss vss 0 0

* The node and both far ends follow one ramp, so no current runs through the switches and the node's
* own source draws only the node's charge.
vramp ramp 0 pwl(0 0 100p 0 300p {vdd})
vleft left ramp 0
vnode node ramp 0
vright right ramp 0
xt1 left node vdd vss tgate
xt2 right node vdd vss tgate

.control
set num_threads=1
tran 0.1p 1.5n 0 1p
meas tran charge integ i(vnode) from=0 to=1.5n
let c_node = -charge / v(vdd)[0] * 1e15
print c_node
.endc
.end
