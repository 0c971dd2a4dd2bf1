* pa: anaverra whole circuit, enable sequence, two windows, test mux, disable
* ---------------------------------------------------------------------------
* pa.sp  whole-PA transient at one corner
* ---------------------------------------------------------------------------
.param vdd=1.2 vdrain=0.8
.include ../circuit/pa_core.spice
.include det_cal.inc

Xpa rfin rfout test vdrain vdd12 0 drv_en bias_en det_en tm_on tm_sel pa_core

* rails through their bond wires
Vdd12_src vdd12_s 0 {vdd}
Rdd12     vdd12_s vdd12_r 0.5
Ldd12     vdd12_r vdd12   0.5n
Vdrain_src vdrain_s 0 {vdrain}
Rdrain     vdrain_s vdrain_r 0.5
Ldrain     vdrain_r vdrain   0.5n

* RF input: 50 ohm source, 2.44 GHz, 40 ps edges, 50% duty at mid-swing
Vrf rf_s 0 pulse(0 {vdd} 0 40p 40p 164.836p 409.836p)
Rrf rf_s rfin 50

* controls, 200 ps edges; enable steps are 5 ns apart (the sequencer's order, shorter than its clock)
Vdrv_en  drv_en  0 pwl(0 0 0.5n 0 0.7n {vdd} 61.5n {vdd} 61.7n 0)
Vdet_en  det_en  0 pwl(0 0 0.5n 0 0.7n {vdd} 61.5n {vdd} 61.7n 0)
Vbias_en bias_en 0 pwl(0 0 5.5n 0 5.7n {vdd} 56.5n {vdd} 56.7n 0)
Vtm_on   tm_on   0 pwl(0 0 0.5n 0 0.7n {vdd})
Vtm_sel  tm_sel  0 pwl(0 0 0.5n 0 0.7n {vdd} 45.5n {vdd} 45.7n 0)

* pad and 50 ohm load
Cpad  rfout 0 150f
Rload rfout 0 50

* tester input
Rtester test 0 1meg
Ctester test 0 1p

.save v(rfout) v(rfin) v(test) v(vdrain) v(vdd12) v(xpa.drain) v(xpa.gate)
+ i(vdrain_src) i(vdd12_src) i(vrf)
.options method=gear reltol=1e-4

.control
tran 1p 69n 0 2p

* fundamental and second harmonic at the load, windows A and B of 20 cycles
let c1 = v(rfout)*cos(2*pi*2.44e9*time)
let s1 = v(rfout)*sin(2*pi*2.44e9*time)
let c2 = v(rfout)*cos(4*pi*2.44e9*time)
let s2 = v(rfout)*sin(4*pi*2.44e9*time)
meas tran a1_a integ c1 from=29n to=37.19672n
meas tran b1_a integ s1 from=29n to=37.19672n
meas tran a1_b integ c1 from=37.19672n to=45.39344n
meas tran b1_b integ s1 from=37.19672n to=45.39344n
meas tran a2_b integ c2 from=37.19672n to=45.39344n
meas tran b2_b integ s2 from=37.19672n to=45.39344n
let v1_a = 2*sqrt(a1_a^2 + b1_a^2)/8.19672e-9
let v1_b = 2*sqrt(a1_b^2 + b1_b^2)/8.19672e-9
let v2_b = 2*sqrt(a2_b^2 + b2_b^2)/8.19672e-9
let pout_w = v1_b^2/100
let pout_dbm = 10*log10(pout_w/1e-3)
let h2_dbc = 20*log10(v2_b/v1_b)
let settle_db = abs(20*log10(v1_b/v1_a))

* DC power at the macro's pins, window B
let p_drain = -v(vdrain)*i(vdrain_src)
let p_12 = -v(vdd12)*i(vdd12_src)
let p_rf = -v(rfin)*i(vrf)
meas tran pdrain_w avg p_drain from=37.19672n to=45.39344n
meas tran p12_w avg p_12 from=37.19672n to=45.39344n
meas tran pin_w avg p_rf from=37.19672n to=45.39344n
let pdc_mw = (pdrain_w + p12_w)*1e3
let de_pct = 100*pout_w/pdrain_w
let pae_pct = 100*(pout_w - pin_w)/pdrain_w

* switch stress over the whole run, disable segment included
let vgd = v(xpa.drain) - v(xpa.gate)
meas tran vpeak_v max v(xpa.drain) from=0 to=69n
meas tran vds_max_v max v(xpa.drain) from=0 to=69n
meas tran vgd_max_v max vgd from=0 to=69n

* gate levels and drain voltage at turn-on (gate through 0.65 V, the nominal threshold), window B
meas tran vgate_lo_v min v(xpa.gate) from=37.19672n to=45.39344n
meas tran vgate_hi_v max v(xpa.gate) from=37.19672n to=45.39344n
meas tran t_on when v(xpa.gate)=0.65 rise=last from=37.19672n to=45.39344n
meas tran zvs_v find v(xpa.drain) at=$&t_on

* detector read at the test pin: VDET, then VREP after the mux turns
meas tran vtest_det avg v(test) from=42.4n to=45.4n
meas tran vtest_rep avg v(test) from=53n to=56n
let pdet_w = ((vtest_det - vtest_rep)/kdet)^2/100
let det_err_db = abs(10*log10(pdet_w/pout_w))

print pout_dbm de_pct vpeak_v h2_dbc pdc_mw det_err_db
print settle_db vds_max_v vgd_max_v vgate_lo_v vgate_hi_v zvs_v pae_pct
.endc
.end
