* passvoh: sg13_lv_nmos pass level into zd_inv_2, inverter current, node capacitance and body-effect threshold

.option gmin=1e-12 reltol=1e-4 method=gear

* PASS SWITCH HELD AT THE OPERATING POINT
xpass_dc vdd_dc vdd_dc node_dc 0 sg13_lv_nmos w=0.74u l=0.13u
xinv_dc node_dc out_dc inv_dc 0 zd_inv_2
vin_dc vdd_dc 0 {vdd}
vinv_dc inv_dc 0 {vdd}

* PASS SWITCH WITH A STEPPED INPUT
xpass_step in_step gate_step node_step 0 sg13_lv_nmos w=0.74u l=0.13u
xinv_step node_step out_step inv_step 0 zd_inv_2
vin_step in_step 0 pwl(0 0 1n 0 1.05n {vdd})
vgate_step gate_step 0 {vdd}
vinv_step inv_step 0 {vdd}

* LEAKAGE FLOOR AT FULL INPUT LEVELS
xfloor_high in_high out_high floor_high 0 zd_inv_2
xfloor_low 0 out_low floor_low 0 zd_inv_2
vin_high in_high 0 {vdd}
vfloor_high floor_high 0 {vdd}
vfloor_low floor_low 0 {vdd}

* PASSED NODE HELD FOR ITS CAPACITANCE
xpass_ac vdd_ac vdd_ac node_ac 0 sg13_lv_nmos w=0.74u l=0.13u
xinv_ac node_ac out_ac inv_ac 0 zd_inv_2
vnode_ac node_ac 0 dc 0.4 ac 1
vin_ac vdd_ac 0 {vdd}
vinv_ac inv_ac 0 {vdd}

* THRESHOLD DEVICE
* The gate is tied to the drain (VDS = VGS), and the body is taken below the grounded source.
xvt vt_drain vt_drain 0 vt_body sg13_lv_nmos w=0.74u l=0.13u
vvt_drain vt_drain 0 0
vvt_body vt_body 0 0

.control
set num_threads=1

* OPERATING POINT
let vdd = @vinv_dc[dc]
let half = vdd / 2
op
let voh_dc = v(node_dc) * 1e3
let idd_dc = -i(vinv_dc) * 1e9
let floor_high = -i(vfloor_high) * 1e9
let floor_low = -i(vfloor_low) * 1e9
echo "voh_dc_mv = $&voh_dc"
echo "idd_dc_na = $&idd_dc"
echo "idd_floor_high_na = $&floor_high"
echo "idd_floor_low_na = $&floor_low"

* STEPPED INPUT
tran 5p 11.5n 0 20p
meas tran t_cross when v(in_step)=$&half rise=1 > measures.txt
let t_read = t_cross + 10n
meas tran v_read find v(node_step) at=$&t_read >> measures.txt
meas tran i_read find i(vinv_step) at=$&t_read >> measures.txt
let voh_10ns = v_read * 1e3
let idd_10ns = -i_read * 1e9
echo "voh_10ns_mv = $&voh_10ns"
echo "idd_10ns_na = $&idd_10ns"

* NODE CAPACITANCE AGAINST ITS LEVEL
* The imaginary part of the held node's admittance at 1 MHz leaves out the switch's subthreshold conductance.
echo "node_v c_ff" > capacitance.txt
foreach level 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0
  alter vnode_ac dc = $level
  ac lin 1 1e6 1e6
  let c_node = -imag(i(vnode_ac)) / (2 * 3.14159265 * 1e6) * 1e15
  echo "$level $&c_node" >> capacitance.txt
end

* THRESHOLD AGAINST SOURCE-BODY VOLTAGE
* Shell variables carry the loop, since vectors stay behind in the plot of their analysis. The gate
* voltage at a tenth of the criterion gives the switch's subthreshold slope below it.
let icrit = 100n * 0.74 / 0.13
let icrit_na = icrit * 1e9
echo "icrit_na = $&icrit_na"
let sink = -icrit
let sink_tenth = -icrit / 10
set sink = $&sink
set sink_tenth = $&sink_tenth
set vmax = $&vdd
echo "vsb_v vt_v vgs_tenth_v" > vt.txt
foreach vsb 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alter vvt_body dc = -$vsb
  dc vvt_drain 0 $vmax 2m
  meas dc vt when i(vvt_drain)=$sink fall=1 >> measures.txt
  meas dc vgs_tenth when i(vvt_drain)=$sink_tenth fall=1 >> measures.txt
  echo "$vsb $&vt $&vgs_tenth" >> vt.txt
end
.endc

.end
