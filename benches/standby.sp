* standby: anaverra with EN low, CLK stopped and no RF; both rails' leakage
* ---------------------------------------------------------------------------
* standby.sp  rail leakage with every enable low
* ---------------------------------------------------------------------------
.param vdd=1.2 vdrain=0.8
.include ../circuit/pa_core.spice

Xpa rfin rfout test vdrain vdd12 0 drv_en0 drv_en1 drv_en2 drv_en3 bias_en0 bias_en1 bias_en2 bias_en3
+ det_en tm_on tm_sel pa_core

* rails through their bond wires
Vdd12_src vdd12_s 0 {vdd}
Rdd12     vdd12_s vdd12_r 0.5
Ldd12     vdd12_r vdd12   0.5n
Vdrain_src vdrain_s 0 {vdrain}
Rdrain     vdrain_s vdrain_r 0.5
Ldrain     vdrain_r vdrain   0.5n

* no RF: the input held low through its 50 ohm source
Vrf rf_s 0 0
Rrf rf_s rfin 50

* every enable low, as pa_ctrl's reset leaves them with EN low and CLK stopped: every
* slice's drive and bias enable, the detector and the test mux
Vdrv_en0  drv_en0  0 pwl(0 0 1n 0)
Vdrv_en1  drv_en1  0 pwl(0 0 1n 0)
Vdrv_en2  drv_en2  0 pwl(0 0 1n 0)
Vdrv_en3  drv_en3  0 pwl(0 0 1n 0)
Vbias_en0 bias_en0 0 pwl(0 0 1n 0)
Vbias_en1 bias_en1 0 pwl(0 0 1n 0)
Vbias_en2 bias_en2 0 pwl(0 0 1n 0)
Vbias_en3 bias_en3 0 pwl(0 0 1n 0)
Vdet_en  det_en  0 pwl(0 0 1n 0)
Vtm_on   tm_on   0 pwl(0 0 1n 0)
Vtm_sel  tm_sel  0 pwl(0 0 1n 0)

* pad and 50 ohm load
Cpad  rfout 0 150f
Rload rfout 0 50

* tester input
Rtester test 0 1meg
Ctester test 0 1p

.save i(vdrain_src) i(vdd12_src)

.control
set num_threads=1
* a transient, not .op: a failed operating point silently becomes a transient one
tran 10p 40n 0 100p

* both rails' current at their sources, the last 10 ns
meas tran idrain_a avg i(vdrain_src) from=30n to=40n
meas tran i12_a avg i(vdd12_src) from=30n to=40n
let idrain_standby_ua = -idrain_a*1e6
let i12_standby_ua = -i12_a*1e6
let istandby_ua = idrain_standby_ua + i12_standby_ua

* one print: a figure that failed to measure leaves every figure unprinted
print istandby_ua idrain_standby_ua i12_standby_ua
.endc
.end
