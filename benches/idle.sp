* idle: anaverra running, then the drive stops with the macro enabled, low or high
* ---------------------------------------------------------------------------
* idle.sp  loss of drive with EN high
* ---------------------------------------------------------------------------
.param vdd=1.2 vdrain=0.8
* stop_high = 0: the drive stops low; 1: it stops high (the input's next rise never falls)
.param stop_high=0
.include ../circuit/pa_core.spice

* the full step: every slice's drive and bias enable from pa_ctrl, PWR = 3
Xpa rfin rfout test vdrain vdd12 0 drv_en drv_en1 drv_en2 drv_en3 bias_en bias_en1 bias_en2 bias_en3
+ det_en tm_on tm_sel pa_core

* rails through their bond wires
Vdd12_src vdd12_s 0 {vdd}
Rdd12     vdd12_s vdd12_r 0.5
Ldd12     vdd12_r vdd12   0.5n
Vdrain_src vdrain_s 0 {vdrain}
Rdrain     vdrain_s vdrain_r 0.5
Ldrain     vdrain_r vdrain   0.5n

* RF input: 2.44 GHz for 88 cycles (about 36.1 ns), then held low, or with stop_high
* a step in series rises with the 89th edge and holds the input high
Vrf   rf_s   rf_pls 0 pulse(0 {vdd} 0 40p 40p 164.836p 409.836p 88)
Vstop rf_pls 0 pwl(0 0 36.06557n 0 36.10557n {stop_high*vdd})
Rrf   rf_s   rfin 50

* pa_ctrl drives the enables: Icarus through d_cosim, 250 MHz control clock,
* rising edges at 0.1 + 4k ns. Reset is released and EN rises at 0.6 ns with PWR = 3:
* DRV_EN0 and DET_EN follow at 20.1 ns, BIAS_EN0 and slices 1 to 3 at 24.1 ns, and EN
* stays high; TEST_EN stays low
Vclk      clk      0 pulse(0 {vdd} 0 200p 200p 1.8n 4n)
Vrst_n    rst_n    0 pwl(0 0 0.5n 0 0.7n {vdd})
Ven       en       0 pwl(0 0 0.5n 0 0.7n {vdd})
Vtest_en  test_en  0 0
Vtest_sel test_sel 0 0
* PWR = 3, the full step, set before reset is released
Vpwr1     pwr1     0 {vdd}
Vpwr0     pwr0     0 {vdd}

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

.save v(rfout) v(vdrain) v(xpa.switch_d) v(xpa.switch_s) v(xpa.gate0) v(xpa.gate1) v(xpa.gate2) v(xpa.gate3)
+ i(vdrain_src)

.control
tran 1p 61.5n 0 5p

* output at 2.44 GHz in 20 cycles that start 15 ns after the last drive edge (36.07 ns)
let c1 = v(rfout)*cos(2*pi*2.44e9*time)
let s1 = v(rfout)*sin(2*pi*2.44e9*time)
meas tran a1 integ c1 from=51.0656n to=59.2623n
meas tran b1 integ s1 from=51.0656n to=59.2623n
let v1 = 2*sqrt(a1^2 + b1^2)/8.19672e-9
* a floor of 1e-21 W keeps the logarithm finite when the output is silent
let out_dbm = 10*log10((v1^2/100 + 1e-21)/1e-3)

* drain current in the same window; stress over the whole run
meas tran idrain_a avg i(vdrain_src) from=51.0656n to=59.2623n
let idrain_ma = -idrain_a*1e3
let vds = v(xpa.switch_d) - v(xpa.switch_s)
meas tran vds_max_v max vds from=0 to=61.5n
* each slice's gate mean in the window; the highest is printed
meas tran vgate0_idle_v avg v(xpa.gate0) from=51.0656n to=59.2623n
meas tran vgate1_idle_v avg v(xpa.gate1) from=51.0656n to=59.2623n
meas tran vgate2_idle_v avg v(xpa.gate2) from=51.0656n to=59.2623n
meas tran vgate3_idle_v avg v(xpa.gate3) from=51.0656n to=59.2623n
let vgate_idle_v = vgate0_idle_v
if vgate1_idle_v > vgate_idle_v
  let vgate_idle_v = vgate1_idle_v
end
if vgate2_idle_v > vgate_idle_v
  let vgate_idle_v = vgate2_idle_v
end
if vgate3_idle_v > vgate_idle_v
  let vgate_idle_v = vgate3_idle_v
end

print out_dbm idrain_ma vds_max_v vgate_idle_v
.endc
.end
