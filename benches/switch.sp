* switch bench: R_eq, node capacitance and t_buf of zd_tgmux4_1's level-one switches

* SWITCHES
* Drain and source take the shared middle diffusion of zd_tgmux4_1's level-one stage (net n23 in the
* kit LVS extraction of build/gds/zd_tgmux4_1.gds), the node that sits between two switches.
* Every device has pre_layout=0, as in signoff's extraction. The kit's default of 1 changes the overlap
* and charge lengths (lov, dlq) to stand in for layout parasitics, which rule d takes from the
* extraction instead.
.subckt nswitch a b on vss
xm a on b vss sg13_lv_nmos w=0.74u l=0.13u ad=0.1406p pd=1.12u as=0.1406p ps=1.12u pre_layout=0
.ends nswitch

.subckt pswitch a b off vdd
xm a off b vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.2128p pd=1.5u as=0.2128p ps=1.5u pre_layout=0
.ends pswitch

.subckt tgate a b vdd vss
xn a b vdd vss nswitch
xp a b vss vdd pswitch
.ends tgate

vvdd vdd 0 {vdd}
vvss vss 0 0

* R_EQ
* A 1 ps step on the far terminal charges or discharges 20 fF through the switch, gate held on. The
* load starts at the far terminal's level, so the nMOS fall and pMOS rise begin from a full rail.
.param cload=20f
.param step_at=0.1n

vfar_nmos_rise far_nmos_rise 0 pwl(0 0 {step_at} 0 {step_at+1p} {vdd})
xnmos_rise far_nmos_rise load_nmos_rise vdd vss nswitch
cload_nmos_rise load_nmos_rise 0 {cload}
vfar_nmos_fall far_nmos_fall 0 pwl(0 {vdd} {step_at} {vdd} {step_at+1p} 0)
xnmos_fall far_nmos_fall load_nmos_fall vdd vss nswitch
cload_nmos_fall load_nmos_fall 0 {cload}

vfar_pmos_rise far_pmos_rise 0 pwl(0 0 {step_at} 0 {step_at+1p} {vdd})
xpmos_rise far_pmos_rise load_pmos_rise vss vdd pswitch
cload_pmos_rise load_pmos_rise 0 {cload}
vfar_pmos_fall far_pmos_fall 0 pwl(0 {vdd} {step_at} {vdd} {step_at+1p} 0)
xpmos_fall far_pmos_fall load_pmos_fall vss vdd pswitch
cload_pmos_fall load_pmos_fall 0 {cload}

vfar_tg_rise far_tg_rise 0 pwl(0 0 {step_at} 0 {step_at+1p} {vdd})
xtg_rise far_tg_rise load_tg_rise vdd vss tgate
cload_tg_rise load_tg_rise 0 {cload}
vfar_tg_fall far_tg_fall 0 pwl(0 {vdd} {step_at} {vdd} {step_at+1p} 0)
xtg_fall far_tg_fall load_tg_fall vdd vss tgate
cload_tg_fall load_tg_fall 0 {cload}

.ic v(load_nmos_rise)=0 v(load_pmos_rise)=0 v(load_tg_rise)=0
.ic v(load_nmos_fall)={vdd} v(load_pmos_fall)={vdd} v(load_tg_fall)={vdd}

* NODE CAPACITANCE
* Drain and source of each device are tied to one node that a source ramps from 0 to VDD in 200 ps,
* with the body at its own rail. Devices ending in _off hold the gate at the off rail (nMOS 0, pMOS
* VDD), those ending in _on at the on rail, as in a chain. Each differs from its base in one value: AD
* by 1 um2, PD by 2 um, or W doubled. The drain junction is swept from 0 to VDD of reverse bias in the
* nMOS and from VDD to 0 in the pMOS.
.param ramp_from=0.1n ramp_to=0.3n
vswing swing 0 pwl(0 0 {ramp_from} 0 {ramp_to} {vdd})

vc_nmos_base_off cn_base_off swing 0
xc_nmos_base_off cn_base_off vss cn_base_off vss sg13_lv_nmos w=0.74u l=0.13u ad=0.1406p pd=1.12u as=0.1406p ps=1.12u pre_layout=0
vc_nmos_area_off cn_area_off swing 0
xc_nmos_area_off cn_area_off vss cn_area_off vss sg13_lv_nmos w=0.74u l=0.13u ad=1.1406p pd=1.12u as=0.1406p ps=1.12u pre_layout=0
vc_nmos_perimeter_off cn_perimeter_off swing 0
xc_nmos_perimeter_off cn_perimeter_off vss cn_perimeter_off vss sg13_lv_nmos w=0.74u l=0.13u ad=0.1406p pd=3.12u as=0.1406p ps=1.12u pre_layout=0
vc_nmos_width_off cn_width_off swing 0
xc_nmos_width_off cn_width_off vss cn_width_off vss sg13_lv_nmos w=1.48u l=0.13u ad=0.1406p pd=1.12u as=0.1406p ps=1.12u pre_layout=0
vc_nmos_base_on cn_base_on swing 0
xc_nmos_base_on cn_base_on vdd cn_base_on vss sg13_lv_nmos w=0.74u l=0.13u ad=0.1406p pd=1.12u as=0.1406p ps=1.12u pre_layout=0
vc_nmos_width_on cn_width_on swing 0
xc_nmos_width_on cn_width_on vdd cn_width_on vss sg13_lv_nmos w=1.48u l=0.13u ad=0.1406p pd=1.12u as=0.1406p ps=1.12u pre_layout=0

vc_pmos_base_off cp_base_off swing 0
xc_pmos_base_off cp_base_off vdd cp_base_off vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.2128p pd=1.5u as=0.2128p ps=1.5u pre_layout=0
vc_pmos_area_off cp_area_off swing 0
xc_pmos_area_off cp_area_off vdd cp_area_off vdd sg13_lv_pmos w=1.12u l=0.13u ad=1.2128p pd=1.5u as=0.2128p ps=1.5u pre_layout=0
vc_pmos_perimeter_off cp_perimeter_off swing 0
xc_pmos_perimeter_off cp_perimeter_off vdd cp_perimeter_off vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.2128p pd=3.5u as=0.2128p ps=1.5u pre_layout=0
vc_pmos_width_off cp_width_off swing 0
xc_pmos_width_off cp_width_off vdd cp_width_off vdd sg13_lv_pmos w=2.24u l=0.13u ad=0.2128p pd=1.5u as=0.2128p ps=1.5u pre_layout=0
vc_pmos_base_on cp_base_on swing 0
xc_pmos_base_on cp_base_on vss cp_base_on vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.2128p pd=1.5u as=0.2128p ps=1.5u pre_layout=0
vc_pmos_width_on cp_width_on swing 0
xc_pmos_width_on cp_width_on vss cp_width_on vdd sg13_lv_pmos w=2.24u l=0.13u ad=0.2128p pd=1.5u as=0.2128p ps=1.5u pre_layout=0

* zd_inv_2 input on the same ramp, its output loaded by a second zd_inv_2
vc_inv cin swing 0
xcin cin cin_y vdd vss zd_inv_2
xcin_load cin_y cin_z vdd vss zd_inv_2

* T_BUF
* A zd_inv_2 drives four transmission gates into the buffer pair, whose output drives four more into a
* zd_inv_2. The driver's input falls at 2.1 ns for the rising edge at the pair.
vdrive drive 0 pwl(0 0 0.1n 0 0.15n {vdd} 2.1n {vdd} 2.15n 0)
xdriver drive c0 vdd vss zd_inv_2
xt1 c0 c1 vdd vss tgate
xt2 c1 c2 vdd vss tgate
xt3 c2 c3 vdd vss tgate
xt4 c3 chain_end vdd vss tgate
xpair1 chain_end pair_mid vdd vss zd_inv_2
xpair2 pair_mid pair_out vdd vss zd_inv_2
xt5 pair_out d1 vdd vss tgate
xt6 d1 d2 vdd vss tgate
xt7 d2 d3 vdd vss tgate
xt8 d3 d4 vdd vss tgate
xreceiver d4 receiver_out vdd vss zd_inv_2

.control
set num_threads=1
tran 0.1p 4n 0 1p

let half = 0.5 * v(vdd)[0]
let swing = v(vdd)[0]
let width_nmos = 0.74
let width_pmos = 1.12
let length = 0.13
let area_step = 1
let perimeter_step = 2

* R_EQ at the load's VDD/2 crossing, in kohm
foreach device nmos pmos tg
  foreach edge rise fall
    let across = v(far_{$device}_{$edge}) - v(load_{$device}_{$edge})
    meas tran t_cross when v(load_{$device}_{$edge})=$&half {$edge}=1
    meas tran u_cross find across at=$&t_cross
    meas tran i_cross find i(vfar_{$device}_{$edge}) at=$&t_cross
    let req_{$device}_{$edge} = -u_cross / i_cross / 1e3
    print req_{$device}_{$edge}
  end
end

* NODE CAPACITANCE, charge over the swing, in fF/um2 and fF/um
* The off width step gives the overlap of both sides. The on width step adds the channel, whose
* share cox refers to the drawn length.
foreach device nmos pmos
  foreach variant base_off area_off perimeter_off width_off base_on width_on
    meas tran q_{$variant} integ i(vc_{$device}_{$variant}) from=0 to=1.5n
  end
  let width = width_{$device}
  let cj_area_{$device} = (q_base_off - q_area_off) / swing / area_step * 1e15
  let cj_perimeter_{$device} = (q_base_off - q_perimeter_off) / swing / perimeter_step * 1e15
  let cov_{$device} = (q_base_off - q_width_off) / swing / width / 2 * 1e15
  let cox_{$device} = ((q_base_on - q_width_on) - (q_base_off - q_width_off)) / swing / (width * length) * 1e15
  print cj_area_{$device} cj_perimeter_{$device} cov_{$device} cox_{$device}
end

meas tran q_inv integ i(vc_inv) from=0 to=1.5n
let cin_zd_inv_2 = -q_inv / swing * 1e15
print cin_zd_inv_2

* T_BUF from the chain end to the pair output, in ps
foreach edge rise fall
  meas tran t_end when v(chain_end)=$&half {$edge}=1
  meas tran t_out when v(pair_out)=$&half {$edge}=1
  let tbuf_{$edge} = (t_out - t_end) * 1e12
  print tbuf_{$edge}
end
let tbuf = (tbuf_rise + tbuf_fall) / 2
print tbuf
.endc
.end
