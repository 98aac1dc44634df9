* step response of one switch into 50 fF, for the hand calculation of R_eq

.subckt tgate a b vdd vss
xn a vdd b vss sg13_lv_nmos w=0.74u l=0.13u ad=0.1406p pd=1.12u as=0.1406p ps=1.12u pre_layout=0
xp a vss b vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.2128p pd=1.5u as=0.2128p ps=1.5u pre_layout=0
.ends tgate

vvdd vdd 0 {vdd}
vvss vss 0 0
.param cload=50f

* Far terminals step at 100 ps; each load starts at its far terminal's level
vup up 0 pwl(0 0 100p 0 101p {vdd})
vdown down 0 pwl(0 {vdd} 100p {vdd} 101p 0)

xtg_rise up tg_rise vdd vss tgate
ctg_rise tg_rise 0 {cload}
xtg_fall down tg_fall vdd vss tgate
ctg_fall tg_fall 0 {cload}
xn_rise up vdd n_rise vss sg13_lv_nmos w=0.74u l=0.13u ad=0.1406p pd=1.12u as=0.1406p ps=1.12u pre_layout=0
cn_rise n_rise 0 {cload}
xn_fall down vdd n_fall vss sg13_lv_nmos w=0.74u l=0.13u ad=0.1406p pd=1.12u as=0.1406p ps=1.12u pre_layout=0
cn_fall n_fall 0 {cload}
.ic v(tg_rise)=0 v(n_rise)=0 v(tg_fall)={vdd} v(n_fall)={vdd}

.control
set num_threads=1
tran 0.1p 12n 0 2p
let half = 0.5 * v(vdd)[0]
foreach load tg_rise tg_fall n_rise n_fall
  meas tran t50 when v({$load})=$&half cross=1
  let t50_{$load} = (t50 - 100.5e-12) * 1e12
  print t50_{$load}
end
.endc
.end
