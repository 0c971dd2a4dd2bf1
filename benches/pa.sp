* pa: anaverra whole circuit, enable sequence, two windows, test mux, disable
* ---------------------------------------------------------------------------
* pa.sp  whole-PA transient at one corner
* ---------------------------------------------------------------------------
.param vdd=1.2 vdrain=0.8
* input frequency; the band edges are 2.400 and 2.4835 GHz
.param fin=2.44e9
.csparam fin={fin}
* power step at PWR[1:0], 3 the full step (the model bench also runs 0, the least);
* not named pwr, which is numparam's power function
.param pwr_step=3
* strap: 1 keeps pa_core's estimated metal resistance, 1e-6 takes it out (make crossings compares them)
.param strap=1
.csparam strap={strap}
* mid-rail of the enables, for their timing
.csparam logic_mid={vdd/2}
.include ../circuit/pa_core.spice
.include det_cal.inc

* every slice's drive and bias enable from pa_ctrl, at the step of pwr_step
Xpa rfin rfout test vdrain vdd12 0 drv_en drv_en1 drv_en2 drv_en3 bias_en bias_en1 bias_en2 bias_en3
+ det_en tm_on tm_sel pa_core

* rails through their bond wires
Vdd12_src vdd12_s 0 {vdd}
Rdd12     vdd12_s vdd12_r 0.5
Ldd12     vdd12_r vdd12   0.5n
Vdrain_src vdrain_s 0 {vdrain}
Rdrain     vdrain_s vdrain_r 0.5
Ldrain     vdrain_r vdrain   0.5n

* RF input: 50 ohm source at fin, 40 ps edges, 50% duty at mid-swing
Vrf rf_s 0 pulse(0 {vdd} 0 40p 40p {0.5/fin-40p} {1/fin})
Rrf rf_s rfin 50

* pa_ctrl drives the enables: Icarus through d_cosim, 250 MHz control clock
* (the top of its range), rising edges at 0.1 + 4k ns. Reset is released and EN,
* TEST_EN, TEST_SEL and PWR = 3 stand from 0.6 ns. PWR is taken after two equal samples
* and EN acts only after it: DRV_EN0 and DET_EN follow at the 20.1 ns edge, BIAS_EN0 and
* slices 1 to 3's drive and bias enables at 24.1. TEST_SEL falls at 46 ns (TM_SEL at
* 56.1), EN at 58 ns (every BIAS_EN and slices 1 to 3's DRV_EN off at 68.1, DRV_EN0 at 72.1).
Vclk      clk      0 pulse(0 {vdd} 0 200p 200p 1.8n 4n)
Vrst_n    rst_n    0 pwl(0 0 0.5n 0 0.7n {vdd})
Ven       en       0 pwl(0 0 0.5n 0 0.7n {vdd} 57.9n {vdd} 58.1n 0)
Vtest_en  test_en  0 pwl(0 0 0.5n 0 0.7n {vdd})
Vtest_sel test_sel 0 pwl(0 0 0.5n 0 0.7n {vdd} 45.9n {vdd} 46.1n 0)
* PWR[1:0] from pwr_step, set before reset is released
Vpwr1     pwr1     0 {pwr_step >= 2 ? vdd : 0}
Vpwr0     pwr0     0 {(pwr_step == 1 || pwr_step == 3) ? vdd : 0}

* bridges: threshold at mid-rail in, 200 ps edges and the 1.2 V rail's levels out;
* XSPICE's 1 ns default delays are set to 1 ps
Actl_in  [clk rst_n en test_en test_sel pwr1 pwr0] [d_clk d_rst_n d_en d_test_en d_test_sel d_pwr1 d_pwr0] ctl_in
.model ctl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Actl     [d_clk d_rst_n d_en d_test_en d_test_sel d_pwr1 d_pwr0]
+ [d_drv_en3 d_drv_en2 d_drv_en1 d_drv_en d_bias_en3 d_bias_en2 d_bias_en1 d_bias_en d_det_en d_tm_on d_tm_sel] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pa_ctrl.vvp"] delay=1e-12
Actl_out [d_drv_en3 d_drv_en2 d_drv_en1 d_drv_en d_bias_en3 d_bias_en2 d_bias_en1 d_bias_en d_det_en d_tm_on d_tm_sel]
+ [drv_en3 drv_en2 drv_en1 drv_en bias_en3 bias_en2 bias_en1 bias_en det_en tm_on tm_sel] ctl_out
.model ctl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* pad and 50 ohm load
Cpad  rfout 0 150f
Rload rfout 0 50

* tester input
Rtester test 0 1meg
Ctester test 0 1p

.save v(rfout) v(rfin) v(test) v(vdrain) v(vdd12) v(xpa.switch_d) v(xpa.switch_s) v(xpa.gate0) v(xpa.gate1) v(xpa.gate2)
+ v(xpa.gate3) v(drv_en) v(bias_en)
+ i(vdrain_src) i(vdd12_src) i(vrf)

.control
set num_threads=1
tran 1p 80n 0 5p

* windows A and B of 20 whole cycles each, from 39.1 ns (15 ns after BIAS_EN); B ends
* by 55.8 ns at 2.400 GHz, before the mux turns at 56.1 ns
let per = 1/fin
let ta = 39.1e-9
let tb = ta + 20*per
let tc = tb + 20*per
let tw = 20*per

* harmonics at the load: fundamental in A and B, 2nd, 3rd and 5th in B
let w1 = 2*pi*fin
let c1 = v(rfout)*cos(w1*time)
let s1 = v(rfout)*sin(w1*time)
let c2 = v(rfout)*cos(2*w1*time)
let s2 = v(rfout)*sin(2*w1*time)
let c3 = v(rfout)*cos(3*w1*time)
let s3 = v(rfout)*sin(3*w1*time)
let c5 = v(rfout)*cos(5*w1*time)
let s5 = v(rfout)*sin(5*w1*time)
meas tran a1_a integ c1 from=$&ta to=$&tb
meas tran b1_a integ s1 from=$&ta to=$&tb
meas tran a1_b integ c1 from=$&tb to=$&tc
meas tran b1_b integ s1 from=$&tb to=$&tc
meas tran a2_b integ c2 from=$&tb to=$&tc
meas tran b2_b integ s2 from=$&tb to=$&tc
meas tran a3_b integ c3 from=$&tb to=$&tc
meas tran b3_b integ s3 from=$&tb to=$&tc
meas tran a5_b integ c5 from=$&tb to=$&tc
meas tran b5_b integ s5 from=$&tb to=$&tc
let v1_a = 2*sqrt(a1_a^2 + b1_a^2)/tw
let v1_b = 2*sqrt(a1_b^2 + b1_b^2)/tw
let v2_b = 2*sqrt(a2_b^2 + b2_b^2)/tw
let v3_b = 2*sqrt(a3_b^2 + b3_b^2)/tw
let v5_b = 2*sqrt(a5_b^2 + b5_b^2)/tw
let pout_w = v1_b^2/100
let pout_dbm = 10*log10(pout_w/1e-3)
let h2_dbc = 20*log10(v2_b/v1_b)
let h3_dbc = 20*log10(v3_b/v1_b)
let h5_dbc = 20*log10(v5_b/v1_b)
let settle_db = abs(20*log10(v1_b/v1_a))

* DC power at the macro's pins, window B
let p_drain = -v(vdrain)*i(vdrain_src)
let p_12 = -v(vdd12)*i(vdd12_src)
let p_rf = -v(rfin)*i(vrf)
meas tran pdrain_w avg p_drain from=$&tb to=$&tc
meas tran p12_w avg p_12 from=$&tb to=$&tc
meas tran pin_w avg p_rf from=$&tb to=$&tc
let pdc_mw = (pdrain_w + p12_w)*1e3
let de_pct = 100*pout_w/pdrain_w
let pae_pct = 100*(pout_w - pin_w)/pdrain_w
let pae_total_pct = 100*(pout_w - pin_w)/(pdrain_w + p12_w)

* switch stress over the whole run, disable segment included, at the switch's own pins
let vds = v(xpa.switch_d) - v(xpa.switch_s)
meas tran vpeak_v max vds from=0 to=80n
meas tran vds_max_v max vds from=0 to=80n
* V(D,G) on each slice's gate; the worst is the row's figure
let vgd0 = v(xpa.switch_d) - v(xpa.gate0)
let vgd1 = v(xpa.switch_d) - v(xpa.gate1)
let vgd2 = v(xpa.switch_d) - v(xpa.gate2)
let vgd3 = v(xpa.switch_d) - v(xpa.gate3)
meas tran vgd0_max_v max vgd0 from=0 to=80n
meas tran vgd1_max_v max vgd1 from=0 to=80n
meas tran vgd2_max_v max vgd2 from=0 to=80n
meas tran vgd3_max_v max vgd3 from=0 to=80n
let vgd_max_v = vgd0_max_v
if vgd1_max_v > vgd_max_v
  let vgd_max_v = vgd1_max_v
end
if vgd2_max_v > vgd_max_v
  let vgd_max_v = vgd2_max_v
end
if vgd3_max_v > vgd_max_v
  let vgd_max_v = vgd3_max_v
end

* gate levels and drain voltage at turn-on (gate through 0.65 V, the nominal threshold), window B,
* on slice 0's gate (every slice's gate has the same levels at the full step)
meas tran vgate_lo_v min v(xpa.gate0) from=$&tb to=$&tc
meas tran vgate_hi_v max v(xpa.gate0) from=$&tb to=$&tc
meas tran t_on when v(xpa.gate0)=0.65 rise=last from=$&tb to=$&tc
meas tran zvs_v find vds at=$&t_on

* detector read at the test pin: VDET, then VREP after the mux turns
meas tran vtest_det avg v(test) from=53n to=56n
meas tran vtest_rep avg v(test) from=63.6n to=66.6n
let pdet_w = ((vtest_det - vtest_rep)/kdet)^2/100
let pdet_dbm = 10*log10(pdet_w/1e-3)
let det_err_db = abs(10*log10(pdet_w/pout_w))

* enable timing from pa_ctrl, for the record
meas tran t_drv_on when v(drv_en)=$&logic_mid rise=1
meas tran t_bias_on when v(bias_en)=$&logic_mid rise=1
meas tran t_bias_off when v(bias_en)=$&logic_mid fall=1
meas tran t_drv_off when v(drv_en)=$&logic_mid fall=1
let bias_lag_ns = (t_bias_on - t_drv_on)*1e9
let drv_lag_ns = (t_drv_off - t_bias_off)*1e9

* drain, gate and RFOUT over the last three cycles of window B, for the datasheet:
* linearize makes a plot at the 1 ps step, which is sliced by index and copied to a
* plot of its own (wrdata writes past the end of a slice); the figures above are
* measured first
let i_from = floor((tc - 3*per)/1e-12)
let i_to = floor(tc/1e-12)
set i_from = "$&i_from"
set i_to = "$&i_to"
let wave_vds = vds
let wave_gate = v(xpa.gate0)
let wave_out = v(rfout)
set transient = "$curplot"
linearize wave_vds wave_gate wave_out
set linear = "$curplot"
let wt = time[$i_from,$i_to]
let wd = wave_vds[$i_from,$i_to]
let wg = wave_gate[$i_from,$i_to]
let wo = wave_out[$i_from,$i_to]
setplot new
let time_s = {$linear}.wt
let drain_v = {$linear}.wd
let gate_v = {$linear}.wg
let rfout_v = {$linear}.wo
setscale time_s
wrdata pa_waves.txt drain_v gate_v rfout_v
setplot $transient

print pout_dbm de_pct vpeak_v h2_dbc pdc_mw det_err_db
print settle_db vds_max_v vgd_max_v vgate_lo_v vgate_hi_v zvs_v pae_pct
print vgd0_max_v vgd1_max_v vgd2_max_v vgd3_max_v
print h3_dbc h5_dbc pae_total_pct pdet_dbm bias_lag_ns drv_lag_ns
.endc
.end
