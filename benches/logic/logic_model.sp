* logic_model: pa_ctrl's enable sequence, power steps and test mux against the PA model
* ---------------------------------------------------------------------------
* logic_model.sp  pa_ctrl in d_cosim driving the Verilog-A model
* ---------------------------------------------------------------------------
* runs in a folder holding pa_ctrl.vvp and anaverra_pa.osdi (benches/logic/run.sh)
.param vdd=1.2 vdrain=0.8 tclk=20n

* rails: 1.2 V through 0.5 ohm, drain through 0.5 ohm and 0.5 nH. The model's 1.2 V
* current steps with the enables, whose thresholds are at half the rail: through a bond
* wire's inductance that loop rang the rail under ground and stalled the time step.
Vsupply supply 0 {vdd}
Rsupply supply vdd12 0.5
Vdrain drain_src 0 {vdrain}
Rdrain drain_src drain_l 0.5
Ldrain drain_l vdrain 0.5n
Vfreq freq 0 2.44

* RF drive level from a 50 ohm source, on at 5 ns
Vdrive drive_src 0 pwl(0 0 5n 0 5.04n {vdd})
Rdrive drive_src drive 50

* control clock, 50 MHz nominal: rising edges at 10 ns + k*tclk
Vclk clk 0 pulse(0 {vdd} {tclk/2-0.1n} 200p 200p {tclk/2-200p} {tclk})
* reset: applied at 25 ns (state unknown before), released at 95 ns; applied
* again at 9.305 us with EN high, released at 9.395 us
Vrst rst_n 0 pwl(0 {vdd} 25n {vdd} 25.2n 0 95n 0 95.2n {vdd} 9305n {vdd} 9305.2n 0 9395n 0 9395.2n {vdd})
* EN on at 205 ns, off at 9.005 us, on again at 9.205 us
Ven en 0 pwl(0 0 205n 0 205.2n {vdd} 9005n {vdd} 9005.2n 0 9205n 0 9205.2n {vdd})
* PWR[1:0], each change 5 ns before a clock edge:
*   11 from before reset (the full step for the checks of the enable order)
*   405 ns 00, 605 ns 11: down to step 0 and back up while enabled
*   805 ns 01, then bits a clock apart: 1.005 us 00, 1.025 us 10
*   1.205 us 11, 1.225 us 01 (bits a clock apart, the other order), 1.405 us 11
*   9.105 us 01 with EN low
*   9.325 us 00 in reset, 9.425 us 10 after its release
Vpwr1 pwr1 0 pwl(0 {vdd} 405n {vdd} 405.2n 0 605n 0 605.2n {vdd} 805n {vdd} 805.2n 0
+ 1025n 0 1025.2n {vdd} 1225n {vdd} 1225.2n 0 1405n 0 1405.2n {vdd} 9105n {vdd} 9105.2n 0
+ 9425n 0 9425.2n {vdd})
Vpwr0 pwr0 0 pwl(0 {vdd} 405n {vdd} 405.2n 0 605n 0 605.2n {vdd} 1005n {vdd} 1005.2n 0
+ 1205n 0 1205.2n {vdd} 9325n {vdd} 9325.2n 0)
* test mode: VDET from 405 ns, VREP from 1.005 us, off from 1.605 us
Vtesten test_en 0 pwl(0 0 405n 0 405.2n {vdd} 1605n {vdd} 1605.2n 0)
Vtestsel test_sel 0 pwl(0 0 395n 0 395.2n {vdd} 1005n {vdd} 1005.2n 0)

* pa_ctrl through Icarus, its ports' bits in declaration order, vectors from
* the most significant bit down
Actl_in [clk rst_n en test_en test_sel pwr1 pwr0]
+ [d_clk d_rst_n d_en d_test_en d_test_sel d_pwr1 d_pwr0] ctl_in
.model ctl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Actl [d_clk d_rst_n d_en d_test_en d_test_sel d_pwr1 d_pwr0]
+ [d_drv_en3 d_drv_en2 d_drv_en1 d_drv_en0 d_bias_en3 d_bias_en2 d_bias_en1 d_bias_en0
+ d_det_en d_tm_on d_tm_sel] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["pa_ctrl.vvp"] delay=1e-12
Actl_out [d_drv_en3 d_drv_en2 d_drv_en1 d_drv_en0 d_bias_en3 d_bias_en2 d_bias_en1 d_bias_en0
+ d_det_en d_tm_on d_tm_sel]
+ [drv_en3 drv_en2 drv_en1 drv_en0 bias_en3 bias_en2 bias_en1 bias_en0 det_en tm_on tm_sel] ctl_out
.model ctl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* the macro's model (its default parameters, typical) with every slice's enables
N1 drive vdrain freq vdd12 drv_en0 drv_en1 drv_en2 drv_en3 bias_en0 bias_en1 bias_en2 bias_en3
+ det_en tm_on tm_sel pout vdet vrep test anaverra_pa_model
.model anaverra_pa_model anaverra_pa

* tester input on TEST
Rtester test 0 1meg
Ctester test 0 1p

.save v(vdd12) v(drv_en3) v(drv_en2) v(drv_en1) v(drv_en0) v(bias_en3) v(bias_en2) v(bias_en1)
+ v(bias_en0) v(det_en) v(tm_on) v(tm_sel) v(pout) v(vdet) v(vrep) v(test) v(pwr1) v(pwr0)
.control
set num_threads=1
pre_osdi anaverra_pa.osdi
tran 0.1n 9.6u 0 1n

* a measure that does not run leaves its sentinel, which fails its check
let failures = 0
let nan = -1e30
let vh = 0.5 * v(vdd12)[0]
let vlo = 0.1 * v(vdd12)[0]
let tclk = 20n
let pnil = 1e-9
let tol = 2m

* -- after reset, before EN: every enable low, no power
let t_reset = 27n
let t_en = 205n
let off_max = nan
let p_off = nan
foreach node drv_en3 drv_en2 drv_en1 drv_en0 bias_en3 bias_en2 bias_en1 bias_en0 det_en tm_on tm_sel
  let off_max = nan
  meas tran off_max max v($node) from=t_reset to=t_en
  if (off_max = nan) | (off_max > vlo)
    let failures = failures + 1
    echo "check failed: $node not low after reset"
  end
end
meas tran p_off max v(pout) from=t_reset to=t_en
if (p_off = nan) | (p_off > pnil)
  let failures = failures + 1
  echo "check failed: output power before EN"
end

* -- EN rising (PWR 11 since before reset): DRV_EN[0] and DET_EN, BIAS_EN[0] at
* least one clock later
let t_drv = nan
let t_det = nan
let t_bias = nan
let t_bias_start = nan
meas tran t_drv when v(drv_en0)=vh rise=1
meas tran t_det when v(det_en)=vh rise=1
meas tran t_bias when v(bias_en0)=vh rise=1
meas tran t_bias_start when v(bias_en0)=vlo rise=1
if (t_drv = nan) | (t_bias = nan) | (t_drv < t_en) | (t_bias - t_drv < 0.9 * tclk) | (t_bias > t_en + 5 * tclk)
  let failures = failures + 1
  echo "check failed: BIAS_EN not one clock or more after DRV_EN"
end
if (t_det = nan) | (abs(t_det - t_drv) > 1n)
  let failures = failures + 1
  echo "check failed: DET_EN not with DRV_EN"
end

* slices 1 to 3 at PWR 11: drive and bias on BIAS_EN[0]'s edge, straight at step 3
foreach k 1 2 3
  let t_sd = nan
  let t_sb = nan
  meas tran t_sd when v(drv_en$k)=vh rise=1
  meas tran t_sb when v(bias_en$k)=vh rise=1
  if (t_bias = nan) | (t_sd = nan) | (t_sb = nan) | (abs(t_sd - t_bias) > 1n) | (abs(t_sb - t_sd) > 1n)
    let failures = failures + 1
    echo "check failed: slice $k's DRV_EN and BIAS_EN not on BIAS_EN[0]'s edge at EN rising"
  end
  let en_on_$k = (t_sd - t_bias) * 1e9
  let en_db_$k = (t_sb - t_sd) * 1e9
end

* no power before BIAS_EN, then a plausible level
let p_early = nan
let p_on = nan
let t_early = t_bias_start - 0.05n
let t_on = t_bias + 20n
let t_on_end = t_bias + 120n
meas tran p_early max v(pout) from=t_reset to=t_early
meas tran p_on avg v(pout) from=t_on to=t_on_end
if (t_bias_start = nan) | (p_early = nan) | (p_early > pnil)
  let failures = failures + 1
  echo "check failed: output power before BIAS_EN"
end
if (t_bias = nan) | (p_on = nan) | (p_on < 1m)
  let failures = failures + 1
  echo "check failed: output power under 1 mW once enabled"
end

* -- test mux: VDET, then VREP, then floating
let det_read = nan
let rep_read = nan
let test_det = nan
let test_rep = nan
let test_off = nan
meas tran det_read avg v(vdet) from=900n to=1000n
meas tran test_det avg v(test) from=900n to=1000n
meas tran rep_read avg v(vrep) from=1500n to=1600n
meas tran test_rep avg v(test) from=1500n to=1600n
* the tester's 1 Mohm and 1 pF discharge TEST with 1 us: 7 time constants
meas tran test_off max v(test) from=8900n to=9000n
let det_rep_mv = (det_read - rep_read) * 1000
if (det_read = nan) | (rep_read = nan) | (abs(det_read - rep_read) < 10m)
  let failures = failures + 1
  echo "check failed: VDET and VREP too close to tell the mux's inputs apart"
end
if (test_det = nan) | (abs(test_det - det_read) > tol)
  let failures = failures + 1
  echo "check failed: TEST does not follow VDET with TEST_SEL high"
end
if (test_rep = nan) | (abs(test_rep - rep_read) > tol)
  let failures = failures + 1
  echo "check failed: TEST does not follow VREP with TEST_SEL low"
end
if (test_off = nan) | (abs(test_off) > 10m)
  let failures = failures + 1
  echo "check failed: TEST not floating with TEST_EN low"
end

* -- PWR while enabled (slice 0 and DET_EN stay on from BIAS_EN[0]'s rise to EN falling)
let t_off = 9005n
let s0_min = nan
let t_s0 = t_bias + 1n
foreach node drv_en0 bias_en0 det_en
  let s0_min = nan
  meas tran s0_min min v($node) from=t_s0 to=t_off
  if (t_bias = nan) | (s0_min = nan) | (s0_min < vh)
    let failures = failures + 1
    echo "check failed: $node not held on through the PWR changes"
  end
end

* -- PWR 11 to 00 at 405 ns and back to 11 at 605 ns: one slice a clock edge,
* 3, 2, 1 off then 1, 2, 3 on, drive and bias of each slice on one edge
let t_dn = 405n
let t_up = 605n
let t_up_end = 805n
foreach k 1 2 3
  let t_sd = nan
  let t_sb = nan
  let t_rd = nan
  let t_rb = nan
  meas tran t_sd when v(drv_en$k)=vh fall=1 from=t_dn to=t_up
  meas tran t_sb when v(bias_en$k)=vh fall=1 from=t_dn to=t_up
  meas tran t_rd when v(drv_en$k)=vh rise=1 from=t_up to=t_up_end
  meas tran t_rb when v(bias_en$k)=vh rise=1 from=t_up to=t_up_end
  if (t_sd = nan) | (t_sb = nan) | (abs(t_sb - t_sd) > 1n) | (t_rd = nan) | (t_rb = nan) | (abs(t_rb - t_rd) > 1n)
    let failures = failures + 1
    echo "check failed: slice $k's DRV_EN and BIAS_EN not on one edge in the step from 3 to 0 and back"
  end
  let dn_$k = t_sd
  let up_$k = t_rd
  * each slice stays off until PWR rises again, then stays on
  let s_off = nan
  let s_on = nan
  let t_w = t_dn
  if (t_sd <> nan)
    let t_w = t_sd + 1n
  end
  meas tran s_off max v(drv_en$k) from=t_w to=t_up
  let t_w = t_up
  if (t_rd <> nan)
    let t_w = t_rd + 1n
  end
  meas tran s_on min v(drv_en$k) from=t_w to=t_up_end
  if (s_off = nan) | (s_off > vlo) | (s_on = nan) | (s_on < vh)
    let failures = failures + 1
    echo "check failed: slice $k not held off at step 0 and on at step 3"
  end
end
if (dn_3 = nan) | (dn_2 = nan) | (dn_1 = nan) | (dn_3 < t_dn) | (abs(dn_2 - dn_3 - tclk) > 1n) | (abs(dn_1 - dn_2 - tclk) > 1n)
  let failures = failures + 1
  echo "check failed: PWR 11 to 00 not one slice a clock edge from slice 3 down"
end
if (up_1 = nan) | (up_2 = nan) | (up_3 = nan) | (up_1 < t_up) | (abs(up_2 - up_1 - tclk) > 1n) | (abs(up_3 - up_2 - tclk) > 1n)
  let failures = failures + 1
  echo "check failed: PWR 00 to 11 not one slice a clock edge from slice 1 up"
end
* the model's output at each step of the pass, mid-way between the slices' edges: the
* steps in order, each 1.5 to 3.5 dB under the one above (the staircase at typical), and
* the same output at a step on the way down and on the way up
let p_d3 = nan
let p_d2 = nan
let p_d1 = nan
let p_d0 = nan
let p_u0 = nan
let p_u1 = nan
let p_u2 = nan
let p_u3 = nan
let w_a = dn_3 - 12n
let w_b = dn_3 - 2n
meas tran p_d3 avg v(pout) from=w_a to=w_b
let w_a = dn_3 + 5n
let w_b = dn_2 - 5n
meas tran p_d2 avg v(pout) from=w_a to=w_b
let w_a = dn_2 + 5n
let w_b = dn_1 - 5n
meas tran p_d1 avg v(pout) from=w_a to=w_b
let w_a = dn_1 + 5n
let w_b = up_1 - 5n
meas tran p_d0 avg v(pout) from=w_a to=w_b
let w_a = up_1 - 15n
let w_b = up_1 - 5n
meas tran p_u0 avg v(pout) from=w_a to=w_b
let w_a = up_1 + 5n
let w_b = up_2 - 5n
meas tran p_u1 avg v(pout) from=w_a to=w_b
let w_a = up_2 + 5n
let w_b = up_3 - 5n
meas tran p_u2 avg v(pout) from=w_a to=w_b
let w_a = up_3 + 5n
let w_b = up_3 + 15n
meas tran p_u3 avg v(pout) from=w_a to=w_b
let gap_d3 = nan
let gap_d2 = nan
let gap_d1 = nan
let gap_u3 = nan
let gap_u2 = nan
let gap_u1 = nan
if (p_d3 > 0) & (p_d2 > 0) & (p_d1 > 0) & (p_d0 > 0)
  let gap_d3 = 10 * log10(p_d3 / p_d2)
  let gap_d2 = 10 * log10(p_d2 / p_d1)
  let gap_d1 = 10 * log10(p_d1 / p_d0)
end
if (p_u3 > 0) & (p_u2 > 0) & (p_u1 > 0) & (p_u0 > 0)
  let gap_u3 = 10 * log10(p_u3 / p_u2)
  let gap_u2 = 10 * log10(p_u2 / p_u1)
  let gap_u1 = 10 * log10(p_u1 / p_u0)
end
let step_bad = 0
foreach gap gap_d3 gap_d2 gap_d1 gap_u3 gap_u2 gap_u1
  if ($gap = nan) | ($gap < 1.5) | ($gap > 3.5)
    let step_bad = step_bad + 1
  end
end
if step_bad > 0
  let failures = failures + 1
  echo "check failed: the model's output does not step 1.5 to 3.5 dB a slice through PWR 11-00-11"
end
let updown = nan
if (p_d3 > 0) & (p_d2 > 0) & (p_d1 > 0) & (p_d0 > 0) & (p_u3 > 0) & (p_u2 > 0) & (p_u1 > 0) & (p_u0 > 0)
  let updown = abs(10 * log10(p_d0 / p_u0))
  foreach k 1 2 3
    let diff = abs(10 * log10(p_d$k / p_u$k))
    if diff > updown
      let updown = diff
    end
  end
end
if (updown = nan) | (updown > 0.01)
  let failures = failures + 1
  echo "check failed: the model's output at a step differs on the way down and up"
end
let pd3_dbm = 10 * log10(p_d3 / 1m)
let pd2_dbm = 10 * log10(p_d2 / 1m)
let pd1_dbm = 10 * log10(p_d1 / 1m)
let pd0_dbm = 10 * log10(p_d0 / 1m)

let dn_lat_ns = (dn_3 - t_dn) * 1e9
let up_lat_ns = (up_1 - t_up) * 1e9
let dn_span_ns = (dn_1 - dn_3) * 1e9
let up_span_ns = (up_3 - up_1) * 1e9

* -- bits a clock apart, 01 -> 00 -> 10 (1.005 us, 1.025 us): the step goes from
* 1 to 2; slice 1 never turns off, slice 3 never turns on
let t_a = 1000n
let t_a_bit = 1025n
let t_a_end = 1200n
let t_a_last = 1160n
let a_s1 = nan
let a_s1b = nan
let a_s3 = nan
let a_s3b = nan
let a_s2 = nan
let a_s2b = nan
let a_fin = nan
meas tran a_s1 min v(drv_en1) from=t_a to=t_a_end
meas tran a_s1b min v(bias_en1) from=t_a to=t_a_end
meas tran a_s3 max v(drv_en3) from=t_a to=t_a_end
meas tran a_s3b max v(bias_en3) from=t_a to=t_a_end
meas tran a_s2 when v(drv_en2)=vh rise=1 from=t_a to=t_a_end
meas tran a_s2b when v(bias_en2)=vh rise=1 from=t_a to=t_a_end
meas tran a_fin min v(bias_en2) from=t_a_last to=t_a_end
if (a_s1 = nan) | (a_s1b = nan) | (a_s1 < vh) | (a_s1b < vh)
  let failures = failures + 1
  echo "check failed: PWR 01-00-10 with the bits a clock apart turned slice 1 off"
end
if (a_s3 = nan) | (a_s3b = nan) | (a_s3 > vlo) | (a_s3b > vlo)
  let failures = failures + 1
  echo "check failed: PWR 01-00-10 with the bits a clock apart turned slice 3 on"
end
if (a_s2 = nan) | (a_s2b = nan) | (abs(a_s2b - a_s2) > 1n) | (a_s2 < t_a_bit) | (a_fin = nan) | (a_fin < vh)
  let failures = failures + 1
  echo "check failed: PWR 01-00-10 did not end at step 2 with slice 2's enables on one edge"
end
let a_s1_v = a_s1
let a_s2_ns = (a_s2 - t_a_bit) * 1e9

* -- bits a clock apart, 10 -> 11 -> 01 (1.205 us, 1.225 us): the step goes from
* 2 to 1; slice 3 never turns on, slice 1 never turns off
let t_b = 1200n
let t_b_bit = 1225n
let t_b_end = 1400n
let t_b_last = 1360n
let b_s3 = nan
let b_s3b = nan
let b_s1 = nan
let b_s1b = nan
let b_s2 = nan
let b_s2b = nan
let b_fin = nan
meas tran b_s3 max v(drv_en3) from=t_b to=t_b_end
meas tran b_s3b max v(bias_en3) from=t_b to=t_b_end
meas tran b_s1 min v(drv_en1) from=t_b to=t_b_end
meas tran b_s1b min v(bias_en1) from=t_b to=t_b_end
meas tran b_s2 when v(drv_en2)=vh fall=1 from=t_b to=t_b_end
meas tran b_s2b when v(bias_en2)=vh fall=1 from=t_b to=t_b_end
meas tran b_fin max v(drv_en2) from=t_b_last to=t_b_end
if (b_s3 = nan) | (b_s3b = nan) | (b_s3 > vlo) | (b_s3b > vlo)
  let failures = failures + 1
  echo "check failed: PWR 10-11-01 with the bits a clock apart turned slice 3 on"
end
if (b_s1 = nan) | (b_s1b = nan) | (b_s1 < vh) | (b_s1b < vh)
  let failures = failures + 1
  echo "check failed: PWR 10-11-01 with the bits a clock apart turned slice 1 off"
end
if (b_s2 = nan) | (b_s2b = nan) | (abs(b_s2b - b_s2) > 1n) | (b_s2 < t_b_bit) | (b_fin = nan) | (b_fin > vlo)
  let failures = failures + 1
  echo "check failed: PWR 10-11-01 did not end at step 1 with slice 2's enables on one edge"
end
let b_s3_v = b_s3
let b_s2_ns = (b_s2 - t_b_bit) * 1e9

* -- EN falling: BIAS_EN first, DRV_EN and DET_EN at least one clock later
let t_bias_fall = nan
let t_drv_fall = nan
let t_det_fall = nan
meas tran t_bias_fall when v(bias_en0)=vh fall=1
meas tran t_drv_fall when v(drv_en0)=vh fall=1
meas tran t_det_fall when v(det_en)=vh fall=1
if (t_bias_fall = nan) | (t_drv_fall = nan) | (t_bias_fall < t_off) | (t_drv_fall - t_bias_fall < 0.9 * tclk) | (t_drv_fall > t_off + 6 * tclk)
  let failures = failures + 1
  echo "check failed: DRV_EN not one clock or more after BIAS_EN on EN falling"
end
if (t_det_fall = nan) | (abs(t_det_fall - t_drv_fall) > 1n)
  let failures = failures + 1
  echo "check failed: DET_EN not with DRV_EN on EN falling"
end
let p_late = nan
let t_gone = t_bias_fall + 0.5n
meas tran p_late max v(pout) from=t_gone to=9200n
if (t_bias_fall = nan) | (p_late = nan) | (p_late > pnil)
  let failures = failures + 1
  echo "check failed: output power after BIAS_EN fell"
end

* slices 1 to 3 (at PWR 11) go off on BIAS_EN[0]'s falling edge
foreach k 1 2 3
  let t_sd = nan
  let t_sb = nan
  meas tran t_sd when v(drv_en$k)=vh fall=1 from=t_off to=9200n
  meas tran t_sb when v(bias_en$k)=vh fall=1 from=t_off to=9200n
  if (t_bias_fall = nan) | (t_sd = nan) | (t_sb = nan) | (abs(t_sd - t_bias_fall) > 1n) | (abs(t_sb - t_sd) > 1n)
    let failures = failures + 1
    echo "check failed: slice $k's DRV_EN and BIAS_EN not off on BIAS_EN[0]'s edge at EN falling"
  end
end

* -- PWR 11 to 01 at 9.105 us with EN low changes no output; EN on at 9.205 us
* then starts at step 1: slice 1 with BIAS_EN[0], slices 2 and 3 off
let t_low = 9080n
let t_low_end = 9245n
let t_re = 9200n
let t_re_end = 9300n
let low_max = nan
let low_worst = 0
foreach node drv_en3 drv_en2 drv_en1 drv_en0 bias_en3 bias_en2 bias_en1 bias_en0 det_en
  let low_max = nan
  meas tran low_max max v($node) from=t_low to=t_low_end
  if (low_max = nan) | (low_max > vlo)
    let failures = failures + 1
    echo "check failed: $node moved on a PWR change with EN low"
  end
  if (low_max > low_worst)
    let low_worst = low_max
  end
end
let re_drv = nan
let re_bias = nan
let re_s1 = nan
let re_s1b = nan
let re_s2 = nan
let re_s3 = nan
let re_s2b = nan
let re_s3b = nan
meas tran re_drv when v(drv_en0)=vh rise=1 from=t_re to=t_re_end
meas tran re_bias when v(bias_en0)=vh rise=1 from=t_re to=t_re_end
meas tran re_s1 when v(drv_en1)=vh rise=1 from=t_re to=t_re_end
meas tran re_s1b when v(bias_en1)=vh rise=1 from=t_re to=t_re_end
meas tran re_s2 max v(drv_en2) from=t_re to=t_re_end
meas tran re_s3 max v(drv_en3) from=t_re to=t_re_end
meas tran re_s2b max v(bias_en2) from=t_re to=t_re_end
meas tran re_s3b max v(bias_en3) from=t_re to=t_re_end
if (re_drv = nan) | (re_bias = nan) | (re_s1 = nan) | (re_s1b = nan) | (abs(re_bias - re_drv - tclk) > 1n) | (abs(re_s1 - re_bias) > 1n) | (abs(re_s1b - re_s1) > 1n)
  let failures = failures + 1
  echo "check failed: EN after a PWR change with EN low did not bring slice 1 on with BIAS_EN[0]"
end
if (re_s2 = nan) | (re_s3 = nan) | (re_s2b = nan) | (re_s3b = nan) | (re_s2 > vlo) | (re_s3 > vlo) | (re_s2b > vlo) | (re_s3b > vlo)
  let failures = failures + 1
  echo "check failed: EN after a PWR change to 01 with EN low did not start at step 1"
end
let re_s1_ns = (re_s1 - re_drv) * 1e9

* -- EN high through a reset (applied at 9.305 us, released at 9.395 us), PWR
* 00 in reset and 10 from 9.425 us: that change reaches the synchroniser's
* output at the edge of 9.45 us, so two equal samples of a pin level after the
* release come no earlier than the edge of 9.49 us. No enable rises before it;
* then DRV_EN[0], and a clock later BIAS_EN[0] with slices 1 and 2 (step 2).
let t_rel = 9395n
let t_take = 9490n
let t_rs = 9310n
let t_rs_end = 9600n
let t_rs_last = 9560n
let t_rs_early = t_take + 0.5 * tclk
let rs_early = nan
let rs_worst = 0
foreach node drv_en3 drv_en2 drv_en1 drv_en0 bias_en3 bias_en2 bias_en1 bias_en0 det_en
  let rs_early = nan
  meas tran rs_early max v($node) from=t_rs to=t_rs_early
  if (rs_early = nan) | (rs_early > vlo)
    let failures = failures + 1
    echo "check failed: $node rose after reset with EN high before PWR could be taken"
  end
  if (rs_early > rs_worst)
    let rs_worst = rs_early
  end
end
let rs_drv = nan
let rs_bias = nan
let rs_s3 = nan
let rs_s3b = nan
meas tran rs_drv when v(drv_en0)=vh rise=1 from=t_rs to=t_rs_end
meas tran rs_bias when v(bias_en0)=vh rise=1 from=t_rs to=t_rs_end
meas tran rs_s3 max v(drv_en3) from=t_rs to=t_rs_end
meas tran rs_s3b max v(bias_en3) from=t_rs to=t_rs_end
if (rs_drv = nan) | (rs_bias = nan) | (rs_drv < t_take) | (abs(rs_bias - rs_drv - tclk) > 1n)
  let failures = failures + 1
  echo "check failed: EN high through reset: DRV_EN[0] and BIAS_EN[0] not in order after PWR was taken"
end
foreach k 1 2
  let t_sd = nan
  let t_sb = nan
  let s_fin = nan
  meas tran t_sd when v(drv_en$k)=vh rise=1 from=t_rs to=t_rs_end
  meas tran t_sb when v(bias_en$k)=vh rise=1 from=t_rs to=t_rs_end
  meas tran s_fin min v(bias_en$k) from=t_rs_last to=t_rs_end
  if (rs_bias = nan) | (t_sd = nan) | (t_sb = nan) | (abs(t_sd - rs_bias) > 1n) | (abs(t_sb - t_sd) > 1n) | (s_fin = nan) | (s_fin < vh)
    let failures = failures + 1
    echo "check failed: EN high through reset: slice $k not on with BIAS_EN[0] at step 2"
  end
end
if (rs_s3 = nan) | (rs_s3b = nan) | (rs_s3 > vlo) | (rs_s3b > vlo)
  let failures = failures + 1
  echo "check failed: EN high through reset at PWR 10 turned slice 3 on"
end
let rs_drv_ns = (rs_drv - t_rel) * 1e9

* -- over the whole run: a slice's BIAS_EN never high while DRV_EN[0] is low,
* and its DRV_EN and BIAS_EN never apart
let bias_alone = 0
let slice_apart = 0
foreach k 1 2 3
  let bias_alone = bias_alone + vecmax((v(bias_en$k) gt vh) & (v(drv_en0) lt vh))
  let slice_apart = slice_apart + vecmax(abs(v(drv_en$k) - v(bias_en$k)) gt vlo)
end
if (bias_alone > 0)
  let failures = failures + 1
  echo "check failed: a slice's BIAS_EN high while DRV_EN[0] is low"
end
if (slice_apart > 0)
  let failures = failures + 1
  echo "check failed: a slice's DRV_EN and BIAS_EN apart"
end

let drv_to_bias_ns = (t_bias - t_drv) * 1e9
let bias_to_drv_ns = (t_drv_fall - t_bias_fall) * 1e9
let pout_mw = p_on * 1000
echo "record: DRV_EN to BIAS_EN $&drv_to_bias_ns ns, BIAS_EN to DRV_EN off $&bias_to_drv_ns ns"
echo "record: output $&pout_mw mW, VDET - VREP $&det_rep_mv mV"
echo "record: PWR 11 at EN: slices 1/2/3 on $&en_on_1 / $&en_on_2 / $&en_on_3 ns from BIAS_EN[0], BIAS_EN after DRV_EN $&en_db_1 / $&en_db_2 / $&en_db_3 ns"
echo "record: PWR 11-00-11: slice 3 off $&dn_lat_ns ns after the pins, slice 1 off $&dn_span_ns ns later; slice 1 on $&up_lat_ns ns after the pins, slice 3 on $&up_span_ns ns later"
echo "record: PWR 11-00-11: the model at steps 3/2/1/0 $&pd3_dbm / $&pd2_dbm / $&pd1_dbm / $&pd0_dbm dBm, gaps down $&gap_d3 / $&gap_d2 / $&gap_d1 dB, up $&gap_u3 / $&gap_u2 / $&gap_u1 dB"
echo "record: PWR 01-00-10 bits 20 ns apart: slice 1 lowest $&a_s1_v V, slice 3 highest $&a_s3 V, slice 2 on $&a_s2_ns ns after the second bit"
echo "record: PWR 10-11-01 bits 20 ns apart: slice 3 highest $&b_s3_v V, slice 1 lowest $&b_s1 V, slice 2 off $&b_s2_ns ns after the second bit"
echo "record: PWR 11-01 with EN low: enables at most $&low_worst V; EN on: slice 1 $&re_s1_ns ns after DRV_EN[0], slices 2 and 3 at most $&re_s2 / $&re_s3 V"
echo "record: EN high through reset: DRV_EN[0] on $&rs_drv_ns ns after release, enables at most $&rs_worst V before the take"
echo "failures = $&failures"
.endc
.end
