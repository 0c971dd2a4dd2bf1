* logic_model: pa_ctrl's enable sequence and test mux against the PA model
* ---------------------------------------------------------------------------
* logic_model.sp  pa_ctrl in d_cosim driving the Verilog-A model
* ---------------------------------------------------------------------------
* runs in a folder holding pa_ctrl.vvp and anaverra_pa.osdi (benches/logic/run.sh)
.param vdd=1.2 vdrain=0.8 tclk=20n

* rails: 1.2 V and drain through 0.5 ohm and 0.5 nH
Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.5
Lsupply supply_l vdd12 0.5n
Vdrain drain_src 0 {vdrain}
Rdrain drain_src drain_l 0.5
Ldrain drain_l vdrain 0.5n
Vfreq freq 0 2.44

* RF drive level from a 50 ohm source, on at 5 ns
Vdrive drive_src 0 pwl(0 0 5n 0 5.04n {vdd})
Rdrive drive_src drive 50

* control clock, 50 MHz nominal: rising edges at 10 ns + k*tclk
Vclk clk 0 pulse(0 {vdd} {tclk/2-0.1n} 200p 200p {tclk/2-200p} {tclk})
* reset: applied at 25 ns (state unknown before), released at 95 ns
Vrst rst_n 0 pwl(0 {vdd} 25n {vdd} 25.2n 0 95n 0 95.2n {vdd})
* EN on at 205 ns, off at 9.005 us
Ven en 0 pwl(0 0 205n 0 205.2n {vdd} 9005n {vdd} 9005.2n 0)
* test mode: VDET from 405 ns, VREP from 1.005 us, off from 1.605 us
Vtesten test_en 0 pwl(0 0 405n 0 405.2n {vdd} 1605n {vdd} 1605.2n 0)
Vtestsel test_sel 0 pwl(0 0 395n 0 395.2n {vdd} 1005n {vdd} 1005.2n 0)

* pa_ctrl through Icarus
Actl_in [clk rst_n en test_en test_sel] [d_clk d_rst_n d_en d_test_en d_test_sel] ctl_in
.model ctl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Actl [d_clk d_rst_n d_en d_test_en d_test_sel] [d_drv_en d_bias_en d_det_en d_tm_on d_tm_sel] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["pa_ctrl.vvp"] delay=1e-12
Actl_out [d_drv_en d_bias_en d_det_en d_tm_on d_tm_sel] [drv_en bias_en det_en tm_on tm_sel] ctl_out
.model ctl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* the macro's model (its default parameters)
N1 drive vdrain freq vdd12 drv_en bias_en det_en tm_on tm_sel pout vdet vrep test anaverra_pa_model
.model anaverra_pa_model anaverra_pa

* tester input on TEST
Rtester test 0 1meg
Ctester test 0 1p

.save v(vdd12) v(drv_en) v(bias_en) v(det_en) v(tm_on) v(tm_sel) v(pout) v(vdet) v(vrep) v(test)
.control
set num_threads=1
pre_osdi anaverra_pa.osdi
tran 0.1n 9.2u 0 1n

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
foreach node drv_en bias_en det_en tm_on tm_sel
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

* -- EN rising: DRV_EN and DET_EN, BIAS_EN at least one clock later
let t_drv = nan
let t_det = nan
let t_bias = nan
let t_bias_start = nan
meas tran t_drv when v(drv_en)=vh rise=1
meas tran t_det when v(det_en)=vh rise=1
meas tran t_bias when v(bias_en)=vh rise=1
meas tran t_bias_start when v(bias_en)=vlo rise=1
if (t_drv = nan) | (t_bias = nan) | (t_drv < t_en) | (t_bias - t_drv < 0.9 * tclk) | (t_bias > t_en + 5 * tclk)
  let failures = failures + 1
  echo "check failed: BIAS_EN not one clock or more after DRV_EN"
end
if (t_det = nan) | (abs(t_det - t_drv) > 1n)
  let failures = failures + 1
  echo "check failed: DET_EN not with DRV_EN"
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

* -- EN falling: BIAS_EN first, DRV_EN and DET_EN at least one clock later
let t_off = 9005n
let t_bias_fall = nan
let t_drv_fall = nan
let t_det_fall = nan
meas tran t_bias_fall when v(bias_en)=vh fall=1
meas tran t_drv_fall when v(drv_en)=vh fall=1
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

let drv_to_bias_ns = (t_bias - t_drv) * 1e9
let bias_to_drv_ns = (t_drv_fall - t_bias_fall) * 1e9
let pout_mw = p_on * 1000
echo "record: DRV_EN to BIAS_EN $&drv_to_bias_ns ns, BIAS_EN to DRV_EN off $&bias_to_drv_ns ns"
echo "record: output $&pout_mw mW, VDET - VREP $&det_rep_mv mV"
echo "failures = $&failures"
.endc
.end
