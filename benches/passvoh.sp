* passvoh: sg13_lv_nmos pass level into sg13g2_inv_1, inverter current and body-effect threshold

.option gmin=1e-12 reltol=1e-4 method=gear

* PASS SWITCH HELD AT THE OPERATING POINT
xpass_dc vdd_dc vdd_dc node_dc 0 sg13_lv_nmos w=0.74u l=0.13u
xinv_dc out_dc node_dc inv_dc 0 sg13g2_inv_1
vin_dc vdd_dc 0 {vdd}
vinv_dc inv_dc 0 {vdd}

* PASS SWITCH WITH A STEPPED INPUT
xpass_step in_step gate_step node_step 0 sg13_lv_nmos w=0.74u l=0.13u
xinv_step out_step node_step inv_step 0 sg13g2_inv_1
vin_step in_step 0 pwl(0 0 1n 0 1.05n {vdd})
vgate_step gate_step 0 {vdd}
vinv_step inv_step 0 {vdd}

* LEAKAGE FLOOR AT FULL INPUT LEVELS
xfloor_high out_high in_high floor_high 0 sg13g2_inv_1
xfloor_low out_low 0 floor_low 0 sg13g2_inv_1
vin_high in_high 0 {vdd}
vfloor_high floor_high 0 {vdd}
vfloor_low floor_low 0 {vdd}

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

* THRESHOLD AGAINST SOURCE-BODY VOLTAGE
* Shell variables carry the loop, since vectors stay behind in the plot of their analysis.
let icrit = -100n * 0.74 / 0.13
set icrit = $&icrit
set vmax = $&vdd
echo "vsb_v vt_v" > vt.txt
foreach vsb 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alter vvt_body dc = -$vsb
  dc vvt_drain 0 $vmax 1m
  meas dc vt when i(vvt_drain)=$icrit fall=1 >> measures.txt
  echo "$vsb $&vt" >> vt.txt
end
.endc

.end
