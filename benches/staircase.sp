* staircase: anaverra whole circuit stepped by PWR from the full step down to 0 and back up to 3
* ---------------------------------------------------------------------------
* staircase.sp  output steps, stress and settling in one run at one corner
* ---------------------------------------------------------------------------
* pa_ctrl sets the slice enables from PWR[1:0] at a 250 MHz control clock. Seven segments
* of one step each: 3 (the full step, from start-up), 2, 1, 0 (the down pass), 1, 2, 3
* (the up pass). Each segment measures the fundamental at the 50 ohm load and both rails'
* DC power over 20 whole RF cycles, starting at least tsettle after the changing slice's
* enable edge.
* Figures (one print, so that a figure that fails to measure leaves every figure unprinted):
*   pout_sK_dbm, de_sK_pct, pdc_sK_mw, pdrain_sK_mw, p12_sK_mw: step K (3..0) in the down
*     pass: output power, drain efficiency, total DC power, drain and 1.2 V rail power
*   pout_up_sK_dbm: step K (1..3) in the up pass
*   step32_db, step21_db, step10_db: adjacent steps' spacing in the down pass (the higher
*     step's output minus the lower one's, so a step the wrong way round reads negative);
*     step_min_db, step_max_db: the least and greatest of them; span_db: step 3 minus step 0
*   vds_max_v: V(D,S) over the whole run; vgdK_max_v: V(D) - V(GATEK) over the whole run,
*     at the switch's own pins; vgd_max_v: the worst of the four
*   vbiasK_lo_v, vbiasK_hi_v (K = 1..3): each slice's replica bias node, lowest and highest
*     over the whole run
*   settle_dK_ns, settle_uK_ns: after the change down (d) or up (u) to step K, the time from
*     the changing slice's last enable edge (DRV_EN or BIAS_EN at mid-rail, the later) to the
*     end of the last RF cycle whose fundamental is more than 0.1 dB from the segment's
*     measured output; settle_ns: the worst of the six
*   dip_dK_db, dip_uK_db: after the change, the lowest one-cycle output (from the previous
*     segment's window to this one's end) under the lower of the two steps' outputs, in dB as
*     a positive number, 0 if it never goes under; dip_db: the worst of the six
*   ton_ns: the full step's last enable edge at start-up (BIAS_EN0, DRV_EN3 or BIAS_EN3)
* The detector, read at TEST as the chip's controller reads it (TEST_EN high through the run):
*   est_sK_dbm: step K's estimate, ((VDET - VREP)/K)^2/100 W with the production test's K,
*     VDET averaged over step K's window in the down pass, VREP from its own window;
*     err_sK_db: the estimate minus the step's measured output (signed); vrep_v: VREP
*   det_err_max_db: the worst |err_sK_db| over the steps whose output is 5 dBm or more; the
*     full step's output under 5 dBm fails the run
*   held_step: the controller's choice from the estimates: from the full step, the step
*     below is taken while its estimate reaches T; the full step is held when even its own
*     estimate is under T. held_pout_dbm, held_de_pct, held_pdrain_mw, held_p12_mw,
*     held_pdc_mw: that step's figures from the down pass
*   held_margin_db: the held step's estimate minus T (negative only when the full step is
*     held for want of a step reaching T)
*   under_step: the step under the held one, -1 when step 0 is held; under_margin_db: T minus
*     under_step's estimate, printed only when that step exists (with step 0 held there is
*     no step under and no margin: the figure is left out, so a row on it fails there)
* An enable edge later than 1 ns past tsettle before its segment's window fails the run, as
* does a TM_SEL or TM_ON edge out of place (below), a detector reading on the wrong side of
* VREP, or a window the run does not reach.
* ---------------------------------------------------------------------------
.param vdd=1.2 vdrain=0.8
.param fin=2.44e9
.csparam fin={fin}
* mid-rail of the enables, for their timing
.csparam logic_mid={vdd/2}
* PWR pin changes: the first 46.1 ns (a clock's middle), then one a segment of 40 ns
* (10 clocks); pa_ctrl moves the slice 18 ns later (two synchroniser stages, two equal
* samples, the slice's flop), so each pin change falls inside the previous segment's window
* and its slice moves 1.4 ns or more after that window ends (30 ns of settling, then 20
* cycles from the first cycle's start: at most 38.6 ns after the enable edge)
.param tpin1=46.1n tseg=40n
.csparam tpin1={tpin1}
.csparam tseg={tseg}
* each window starts on the first RF cycle at least tsettle after the segment's nominal
* enable edge (24.1 ns for the full step at start-up; tpin + 18 ns after a change)
.param tsettle=30n
.csparam tsettle={tsettle}
* the last segment: its enable edge 18 ns after its pin change, then at most 38.6 ns to its
* window's end
.csparam tstop={tpin1 + 5*tseg + 58n}
* test mux timing: TEST_SEL falls trep after the down pass's last PWR change, 0.2 ns after
* that segment's window ends (182.4 ns); TM_SEL follows on the third clock edge (192.1 ns),
* and VREP is read over 20 RF cycles from the first cycle at least tmux after that edge
* (212.3 to 220.5 ns, step 1 of the up pass running). TM_SEL rises at 12.1 ns, 42 ns before
* the first window. The mux settles in about 8-14 ns (mux_check); tmux allows 20 ns, and a
* TM_SEL edge later than 1 ns past tmux before its window fails the run.
.param trep=16.5n
.csparam tsel_rep={tpin1 + 3*tseg + trep}
.param tmux=20n
.csparam tmux={tmux}
.include ../circuit/pa_core.spice
* detector gain K, threshold T and hysteresis h
.include det_cal.inc
.include power_control.inc

Xpa rfin rfout test vdrain vdd12 0 drv_en0 drv_en1 drv_en2 drv_en3 bias_en0 bias_en1 bias_en2 bias_en3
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

* pa_ctrl drives the enables: Icarus through d_cosim, 250 MHz control clock, rising edges
* at 0.1 + 4k ns. Reset is released and EN rises at 0.6 ns with PWR = 3 already set: PWR is
* taken at the 16.1 ns edge, DRV_EN0 and DET_EN follow at 20.1, BIAS_EN0 and slices 1..3
* at 24.1. TEST_EN and TEST_SEL rise with EN (TM_ON and TM_SEL at 12.1 ns: TEST carries
* VDET); TEST_SEL falls at tsel_rep (TEST carries VREP from TM_SEL's fall at tmsel_rep).
Vclk      clk      0 pulse(0 {vdd} 0 200p 200p 1.8n 4n)
Vrst_n    rst_n    0 pwl(0 0 0.5n 0 0.7n {vdd})
Ven       en       0 pwl(0 0 0.5n 0 0.7n {vdd})
Vtest_en  test_en  0 pwl(0 0 0.5n 0 0.7n {vdd})
.param ts={tpin1 + 3*tseg + trep}
Vtest_sel test_sel 0 pwl(0 0 0.5n 0 0.7n {vdd} {ts} {vdd} {ts+200p} 0)
* PWR: 3 from the start, then 2, 1, 0, 1, 2, 3 at tpin1 + k tseg (200 ps edges)
.param tp1={tpin1} tp2={tpin1 + tseg} tp3={tpin1 + 2*tseg} tp4={tpin1 + 3*tseg}
+ tp5={tpin1 + 4*tseg} tp6={tpin1 + 5*tseg} te=200p
Vpwr1 pwr1 0 pwl(0 {vdd} {tp2} {vdd} {tp2+te} 0 {tp5} 0 {tp5+te} {vdd})
Vpwr0 pwr0 0 pwl(0 {vdd} {tp1} {vdd} {tp1+te} 0 {tp2} 0 {tp2+te} {vdd} {tp3} {vdd} {tp3+te} 0
+ {tp4} 0 {tp4+te} {vdd} {tp5} {vdd} {tp5+te} 0 {tp6} 0 {tp6+te} {vdd})

* bridges: threshold at mid-rail in, 200 ps edges and the 1.2 V rail's levels out;
* XSPICE's 1 ns default delays are set to 1 ps
Actl_in  [clk rst_n en test_en test_sel pwr1 pwr0] [d_clk d_rst_n d_en d_test_en d_test_sel d_pwr1 d_pwr0] ctl_in
.model ctl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Actl     [d_clk d_rst_n d_en d_test_en d_test_sel d_pwr1 d_pwr0]
+ [d_drv_en3 d_drv_en2 d_drv_en1 d_drv_en0 d_bias_en3 d_bias_en2 d_bias_en1 d_bias_en0 d_det_en d_tm_on d_tm_sel] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pa_ctrl.vvp"] delay=1e-12
Actl_out [d_drv_en3 d_drv_en2 d_drv_en1 d_drv_en0 d_bias_en3 d_bias_en2 d_bias_en1 d_bias_en0 d_det_en d_tm_on d_tm_sel]
+ [drv_en3 drv_en2 drv_en1 drv_en0 bias_en3 bias_en2 bias_en1 bias_en0 det_en tm_on tm_sel] ctl_out
.model ctl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* pad and 50 ohm load
Cpad  rfout 0 150f
Rload rfout 0 50

* tester input
Rtester test 0 1meg
Ctester test 0 1p

.save v(rfout) v(test) v(tm_on) v(tm_sel) v(vdrain) v(vdd12) v(xpa.switch_d) v(xpa.switch_s)
+ v(xpa.gate0) v(xpa.gate1) v(xpa.gate2) v(xpa.gate3)
+ v(xpa.xbias.vbias1) v(xpa.xbias.vbias2) v(xpa.xbias.vbias3)
+ v(drv_en1) v(drv_en2) v(drv_en3) v(bias_en0) v(bias_en1) v(bias_en2) v(bias_en3)
+ i(vdrain_src) i(vdd12_src)

.control
set num_threads=1
* 400 output points an RF cycle, so that linearize below puts each cycle on 400 points
let per = 1/fin
let tpt = per/400
tran $&tpt $&tstop 0 5p
* run_ok falls to 0 on a window past the run's last point (meas reads such a window short,
* with no error) or an edge not found (a failed meas leaves the name that reads it stale)
let t_last = time[length(time) - 1]
let run_ok = 1

let w1 = 2*pi*fin
let tw = 20*per

* switch stress over the whole run, every change included, at the switch's own pins
let vds = v(xpa.switch_d) - v(xpa.switch_s)
meas tran vds_max_v max vds from=0 to=$&tstop
let vgd0 = v(xpa.switch_d) - v(xpa.gate0)
let vgd1 = v(xpa.switch_d) - v(xpa.gate1)
let vgd2 = v(xpa.switch_d) - v(xpa.gate2)
let vgd3 = v(xpa.switch_d) - v(xpa.gate3)
meas tran vgd0_max_v max vgd0 from=0 to=$&tstop
meas tran vgd1_max_v max vgd1 from=0 to=$&tstop
meas tran vgd2_max_v max vgd2 from=0 to=$&tstop
meas tran vgd3_max_v max vgd3 from=0 to=$&tstop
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

* each slice's replica bias node (the lv pull-down's drain, joined to its gate through
* the series resistor), over the whole run
meas tran vbias1_lo_v min v(xpa.xbias.vbias1) from=0 to=$&tstop
meas tran vbias1_hi_v max v(xpa.xbias.vbias1) from=0 to=$&tstop
meas tran vbias2_lo_v min v(xpa.xbias.vbias2) from=0 to=$&tstop
meas tran vbias2_hi_v max v(xpa.xbias.vbias2) from=0 to=$&tstop
meas tran vbias3_lo_v min v(xpa.xbias.vbias3) from=0 to=$&tstop
meas tran vbias3_hi_v max v(xpa.xbias.vbias3) from=0 to=$&tstop

* the segments: segment j (0..6) runs step 3, 2, 1, 0, 1, 2, 3; after a change, slice sl[j]
* is the one that moved. Nominal enable edges: 24.1 ns, then tpin + 18 ns.
compose sl values 0 3 2 1 1 2 3
let c1 = v(rfout)*cos(w1*time)
let s1 = v(rfout)*sin(w1*time)
let p_drain = -v(vdrain)*i(vdrain_src)
let p_12 = -v(vdd12)*i(vdd12_src)
let kw = vector(7)
let pseg = vector(7)
let j = 0
while j < 7
  if j = 0
    let tnom = 24.1e-9
  else
    let tnom = tpin1 + (j - 1)*tseg + 18e-9
  end
  let kw[j] = ceil((tnom + tsettle)/per)
  let t0 = kw[j]*per
  let t1 = t0 + tw
  if t1 > t_last
    echo "error: segment $&j's window ends past the run"
    let run_ok = 0
  end
  meas tran a1_{$&j} integ c1 from=$&t0 to=$&t1
  meas tran b1_{$&j} integ s1 from=$&t0 to=$&t1
  meas tran pdrain_{$&j} avg p_drain from=$&t0 to=$&t1
  meas tran p12_{$&j} avg p_12 from=$&t0 to=$&t1
  let v1 = 2*sqrt(a1_{$&j}^2 + b1_{$&j}^2)/tw
  let pseg[j] = 10*log10(v1^2/100/1e-3)
  let pout_w = v1^2/100
  let pd_w = pdrain_{$&j}
  let p12_w = p12_{$&j}
  let de_j{$&j} = 100*pout_w/pd_w
  let pdc_j{$&j} = (pd_w + p12_w)*1e3
  let pdrain_j{$&j} = pd_w*1e3
  let p12_j{$&j} = p12_w*1e3
  * the down pass: VDET at TEST over the same window
  if j < 4
    meas tran vdet_{$&j} avg v(test) from=$&t0 to=$&t1
  end
  * the changing slice's last enable edge, between the PWR pin change and tsettle before the
  * window (1 ns of grace): an edge later than that fails the run
  let tlate = t0 - tsettle + 1e-9
  if j = 0
    meas tran tb0_0 when v(bias_en0)=$&logic_mid rise=1 from=0 to=$&tlate
    meas tran td_0 when v(drv_en3)=$&logic_mid rise=1 from=0 to=$&tlate
    meas tran tb_0 when v(bias_en3)=$&logic_mid rise=1 from=0 to=$&tlate
    let ton_ns = tb0_0
    if td_0 > ton_ns
      let ton_ns = td_0
    end
    if tb_0 > ton_ns
      let ton_ns = tb_0
    end
    let ton_ns = ton_ns*1e9
  else
    let tp = tpin1 + (j - 1)*tseg
    let k = sl[j]
    meas tran td_{$&j} when v(drv_en{$&k})=$&logic_mid cross=last from=$&tp to=$&tlate
    meas tran tb_{$&j} when v(bias_en{$&k})=$&logic_mid cross=last from=$&tp to=$&tlate
    * (if takes no substituted names)
    let tdrv = -1
    let tbias = -1
    let tdrv = td_{$&j}
    let tbias = tb_{$&j}
    if tdrv < 0
      let run_ok = 0
    end
    if tbias < 0
      let run_ok = 0
    end
    let tedge = tdrv
    if tbias > tdrv
      let tedge = tbias
    end
    let tedge_{$&j} = tedge
  end
  let j = j + 1
end

* the test mux: TM_ON high from tmux before the first window to the end of the VREP window,
* TM_SEL high over the down pass's windows (from tmux before the first), its fall on the
* down pass's last window's end or after and at most 1 ns past tmux before the VREP window,
* and TM_SEL low over that window. Anything else leaves vrep_v, and so every figure, unset.
* TM_SEL's nominal fall: the third clock edge (0.1 + 4k ns) after TEST_SEL's
let tmsel_rep = (ceil((tsel_rep - 0.1e-9)/4e-9) + 2)*4e-9 + 0.1e-9
let tdet0 = kw[0]*per - tmux
let tdet1 = kw[3]*per + tw
let krep = ceil((tmsel_rep + tmux)/per)
let trep0 = krep*per
let trep1 = trep0 + tw
let tsel_late = trep0 - tmux + 1e-9
meas tran tmon_lo_v min v(tm_on) from=$&tdet0 to=$&trep1
meas tran tmsel_det_lo_v min v(tm_sel) from=$&tdet0 to=$&tdet1
meas tran tmsel_fall when v(tm_sel)=$&logic_mid fall=1 from=$&tdet1 to=$&tsel_late
meas tran tmsel_rep_hi_v max v(tm_sel) from=$&tsel_late to=$&trep1
meas tran vrep_read avg v(test) from=$&trep0 to=$&trep1
if trep1 > t_last
  echo "error: the VREP window ends past the run"
  let run_ok = 0
end
* (gt and lt: a bare > in let reads as a redirect)
let mux_ok = (tmon_lo_v gt logic_mid) and (tmsel_det_lo_v gt logic_mid) and (tmsel_rep_hi_v lt logic_mid)
+ and (tmsel_fall gt tdet1)
if mux_ok
  let vrep_v = vrep_read
else
  echo "error: TM_ON or TM_SEL out of place around the detector windows"
end

* one-cycle fundamentals on the 400-point grid (the figures above are from the raw points);
* settling and dips compare them with the segments' 20-cycle outputs on the same grid
set transient = "$curplot"
linearize v(rfout)
set linear = "$curplot"
let per = {$transient}.per
let cyc_c = v(rfout)*cos({$transient}.w1*time)
let cyc_s = v(rfout)*sin({$transient}.w1*time)
let j = 1
while j < 7
  let tedge = {$transient}.tedge_{$&j}
  let kedge = floor(tedge/per)
  let kfrom = {$transient}.kw[j - 1] + 20
  let kend = {$transient}.kw[j] + 20
  * the two segments' outputs on the same grid, as the one-cycle values are read
  let a = 400*{$transient}.kw[j]
  let b = a + 8000 - 1
  let pref = 10*log10((2*sqrt(mean(cyc_c[a,b])^2 + mean(cyc_s[a,b])^2))^2/100/1e-3)
  let a = 400*{$transient}.kw[j - 1]
  let b = a + 8000 - 1
  let plow = 10*log10((2*sqrt(mean(cyc_c[a,b])^2 + mean(cyc_s[a,b])^2))^2/100/1e-3)
  if pref < plow
    let plow = pref
  end
  let tsettled = tedge
  let pmin = plow
  let k = kfrom
  while k < kend
    let a = 400*k
    let b = 400*k + 399
    let ca = mean(cyc_c[a,b])
    let sa = mean(cyc_s[a,b])
    let pcyc = 10*log10((2*sqrt(ca^2 + sa^2))^2/100/1e-3)
    if pcyc < pmin
      let pmin = pcyc
    end
    if k >= kedge
      if abs(pcyc - pref) > 0.1
        let tsettled = (k + 1)*per
      end
    end
    let k = k + 1
  end
  let settle_j{$&j} = (tsettled - tedge)*1e9
  let dip_j{$&j} = plow - pmin
  let j = j + 1
end
setplot $transient
let settle_d2_ns = {$linear}.settle_j1
let settle_d1_ns = {$linear}.settle_j2
let settle_d0_ns = {$linear}.settle_j3
let settle_u1_ns = {$linear}.settle_j4
let settle_u2_ns = {$linear}.settle_j5
let settle_u3_ns = {$linear}.settle_j6
let dip_d2_db = {$linear}.dip_j1
let dip_d1_db = {$linear}.dip_j2
let dip_d0_db = {$linear}.dip_j3
let dip_u1_db = {$linear}.dip_j4
let dip_u2_db = {$linear}.dip_j5
let dip_u3_db = {$linear}.dip_j6
let settle_ns = {$linear}.settle_j1
let dip_db = {$linear}.dip_j1
let j = 2
while j < 7
  let sj = {$linear}.settle_j{$&j}
  let dj = {$linear}.dip_j{$&j}
  if sj > settle_ns
    let settle_ns = sj
  end
  if dj > dip_db
    let dip_db = dj
  end
  let j = j + 1
end

* the steps: down pass (segments 0..3), up pass (4..6)
let pout_s3_dbm = pseg[0]
let pout_s2_dbm = pseg[1]
let pout_s1_dbm = pseg[2]
let pout_s0_dbm = pseg[3]
let pout_up_s1_dbm = pseg[4]
let pout_up_s2_dbm = pseg[5]
let pout_up_s3_dbm = pseg[6]
let de_s3_pct = de_j0
let de_s2_pct = de_j1
let de_s1_pct = de_j2
let de_s0_pct = de_j3
let pdc_s3_mw = pdc_j0
let pdc_s2_mw = pdc_j1
let pdc_s1_mw = pdc_j2
let pdc_s0_mw = pdc_j3
let pdrain_s3_mw = pdrain_j0
let pdrain_s2_mw = pdrain_j1
let pdrain_s1_mw = pdrain_j2
let pdrain_s0_mw = pdrain_j3
let p12_s3_mw = p12_j0
let p12_s2_mw = p12_j1
let p12_s1_mw = p12_j2
let p12_s0_mw = p12_j3
let step32_db = pout_s3_dbm - pout_s2_dbm
let step21_db = pout_s2_dbm - pout_s1_dbm
let step10_db = pout_s1_dbm - pout_s0_dbm
let step_min_db = step32_db
let step_max_db = step32_db
if step21_db < step_min_db
  let step_min_db = step21_db
end
if step10_db < step_min_db
  let step_min_db = step10_db
end
if step21_db > step_max_db
  let step_max_db = step21_db
end
if step10_db > step_max_db
  let step_max_db = step10_db
end
let span_db = pout_s3_dbm - pout_s0_dbm

* the detector's estimates: step K from segment 3 - K. The amplitude (VDET - VREP)/K is
* positive for a working detector; a reading on the wrong side of VREP leaves it unset.
let est = vector(4)
let pstep = vector(4)
let k = 0
while k < 4
  let j = 3 - k
  let pstep[k] = pseg[j]
  * (a reading that fails to measure leaves amp at 0)
  let amp = 0
  let amp = (vdet_{$&j} - vrep_v)/kdet
  if amp > 0
    let est[k] = 10*log10(amp^2/100/1e-3)
    let est_s{$&k}_dbm = est[k]
    let err_s{$&k}_db = est[k] - pseg[j]
  else
    echo "error: VDET on the wrong side of VREP at step $&k"
  end
  let k = k + 1
end

* the worst error over the steps of 5 dBm or more; the full step must be one of them
if pout_s3_dbm >= 5
  let det_err_max_db = abs(err_s3_db)
else
  echo "error: the full step under 5 dBm, no step to judge the detector at"
end
let k = 0
while k < 3
  if pstep[k] >= 5
    let ek = abs(err_s{$&k}_db)
    if ek > det_err_max_db
      let det_err_max_db = ek
    end
  end
  let k = k + 1
end

* the held step: from the full step, down while the step below reads T or more
let held_step = 3
let going = 1
while going > 0
  let going = 0
  if held_step > 0
    if est[held_step - 1] >= t_hold_dbm
      let held_step = held_step - 1
      let going = 1
    end
  end
end
let hj = 3 - held_step
let held_pout_dbm = pseg[hj]
let held_de_pct = de_j{$&hj}
let held_pdrain_mw = pdrain_j{$&hj}
let held_p12_mw = p12_j{$&hj}
let held_pdc_mw = pdc_j{$&hj}
let held_margin_db = est[held_step] - t_hold_dbm
let under_step = held_step - 1
if under_step >= 0
  let under_margin_db = t_hold_dbm - est[under_step]
end

* one print, only with run_ok: a figure that failed to measure leaves every figure
* unprinted; under_margin_db joins it only when there is a step under the held one
set under = ""
if under_step >= 0
  set under = "under_margin_db"
end
if run_ok < 1
  echo "error: a window past the run or an edge not found; no figure printed"
else
print pout_s3_dbm pout_s2_dbm pout_s1_dbm pout_s0_dbm pout_up_s1_dbm pout_up_s2_dbm pout_up_s3_dbm
+ de_s3_pct de_s2_pct de_s1_pct de_s0_pct pdc_s3_mw pdc_s2_mw pdc_s1_mw pdc_s0_mw
+ pdrain_s3_mw pdrain_s2_mw pdrain_s1_mw pdrain_s0_mw p12_s3_mw p12_s2_mw p12_s1_mw p12_s0_mw
+ step32_db step21_db step10_db step_min_db step_max_db span_db
+ vds_max_v vgd_max_v vgd0_max_v vgd1_max_v vgd2_max_v vgd3_max_v
+ vbias1_lo_v vbias1_hi_v vbias2_lo_v vbias2_hi_v vbias3_lo_v vbias3_hi_v
+ settle_ns settle_d2_ns settle_d1_ns settle_d0_ns settle_u1_ns settle_u2_ns settle_u3_ns
+ dip_db dip_d2_db dip_d1_db dip_d0_db dip_u1_db dip_u2_db dip_u3_db ton_ns
+ est_s3_dbm est_s2_dbm est_s1_dbm est_s0_dbm err_s3_db err_s2_db err_s1_db err_s0_db vrep_v
+ det_err_max_db held_step held_pout_dbm held_de_pct held_pdrain_mw held_p12_mw held_pdc_mw
+ held_margin_db under_step $under
end
.endc
.end
