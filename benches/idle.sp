* idle: anaverra running, then the drive stops with the macro enabled, low or high
* ---------------------------------------------------------------------------
* idle.sp  loss of drive with EN high
* ---------------------------------------------------------------------------
.param vdd=1.2 vdrain=0.8
* stop_high = 0: the drive stops low; 1: it stops high (the input's next rise never falls)
.param stop_high=0
.include ../circuit/pa_core.spice

Xpa rfin rfout test vdrain vdd12 0 drv_en bias_en det_en tm_on tm_sel pa_core

* rails through their bond wires
Vdd12_src vdd12_s 0 {vdd}
Rdd12     vdd12_s vdd12_r 0.5
Ldd12     vdd12_r vdd12   0.5n
Vdrain_src vdrain_s 0 {vdrain}
Rdrain     vdrain_s vdrain_r 0.5
Ldrain     vdrain_r vdrain   0.5n

* RF input: 2.44 GHz for 60 cycles (about 24.6 ns), then held low, or with stop_high
* a step in series rises with the 61st edge and holds the input high
Vrf   rf_s   rf_pls 0 pulse(0 {vdd} 0 40p 40p 164.836p 409.836p 60)
Vstop rf_pls 0 pwl(0 0 24.59016n 0 24.63016n {stop_high*vdd})
Rrf   rf_s   rfin 50

* controls, 200 ps edges; every enable stays high after the sequence
Vdrv_en  drv_en  0 pwl(0 0 0.5n 0 0.7n {vdd})
Vdet_en  det_en  0 pwl(0 0 0.5n 0 0.7n {vdd})
Vbias_en bias_en 0 pwl(0 0 5.5n 0 5.7n {vdd})
Vtm_on   tm_on   0 0
Vtm_sel  tm_sel  0 0

* pad and 50 ohm load
Cpad  rfout 0 150f
Rload rfout 0 50

* tester input
Rtester test 0 1meg
Ctester test 0 1p

.save v(rfout) v(vdrain) v(xpa.switch_d) v(xpa.switch_s) v(xpa.gate) i(vdrain_src)

.control
tran 1p 50n 0 5p

* output at 2.44 GHz in 20 cycles that start 15 ns after the last drive edge
let c1 = v(rfout)*cos(2*pi*2.44e9*time)
let s1 = v(rfout)*sin(2*pi*2.44e9*time)
meas tran a1 integ c1 from=39.59n to=47.78672n
meas tran b1 integ s1 from=39.59n to=47.78672n
let v1 = 2*sqrt(a1^2 + b1^2)/8.19672e-9
* a floor of 1e-21 W keeps the logarithm finite when the output is silent
let out_dbm = 10*log10((v1^2/100 + 1e-21)/1e-3)

* drain current in the same window; stress over the whole run
meas tran idrain_a avg i(vdrain_src) from=39.59n to=47.78672n
let idrain_ma = -idrain_a*1e3
let vds = v(xpa.switch_d) - v(xpa.switch_s)
meas tran vds_max_v max vds from=0 to=50n
meas tran vgate_idle_v avg v(xpa.gate) from=39.59n to=47.78672n

print out_dbm idrain_ma vds_max_v vgate_idle_v
.endc
.end
