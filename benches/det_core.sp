* det_core: detector block alone, reading error over the output amplitude range
* ---------------------------------------------------------------------------
* Measures the detector's own transfer, without the test mux: RFOUT is driven
* by a 2.44 GHz sine through 50 ohm into 50 ohm, its peak amplitude A stepped
* over 0.55, 0.65, 0.75, 0.85 and 0.95 V (the range of the real output). VDET
* and VREP are read at their hold capacitors, each as the mean over the last 6
* whole cycles of a step. The block's gain K = (VDET - VREP)/A is fitted at the
* middle amplitude, 0.75 V (negative: VDET falls as A grows). The reading error
* at each amplitude is the power estimate ((VDET - VREP)/K)^2 against the known
* A^2, in dB: err = 20 log10((VDET - VREP)/(K A)).
* Figures: err_db_max (largest |err|, the row), k_fit, vdiff_aNNN, err_aNNN,
* and settle_mv (largest change between the last two 3-cycle means of a step,
* which shows that the steps are long enough).
* ---------------------------------------------------------------------------
.param vdd=1.2
.param fc=2.44g period={1/fc}
* steps: the first amplitude 24 cycles from the enabled operating point (the
* tap's mean settles through R3 in about 3 ns), each next one 15 cycles
.param t1={24*period} t2={t1+15*period} t3={t2+15*period} t4={t3+15*period}
.param tstop={t4+15*period}
* the transient runs to 34.43 ns, just past tstop (84 cycles)
.param ramp=10p
.include ../circuit/detector.spice

* 1.2 V rail
Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.5
Lsupply supply_l vdd12 0.5n

* RFOUT: 50 ohm source into 50 ohm, peak env; steps fall on zero crossings
Venv env 0 pwl(0 0.55 {t1} 0.55 {t1+ramp} 0.65 {t2} 0.65 {t2+ramp} 0.75
+ {t3} 0.75 {t3+ramp} 0.85 {t4} 0.85 {t4+ramp} 0.95 {tstop} 0.95)
Brf rf_source 0 v = 2*v(env)*sin(2*pi*fc*time)
Rrf rf_source rfout 50
Rload rfout 0 50

* enabled from the start
Venable det_en 0 {vdd}

Xdet rfout vdet vrep det_en vdd12 0 detector

.save v(vdet) v(vrep)
.control
set num_threads=1
tran 2p 34.43n 0 2p

* one read a step: the mean over its last 6 cycles (2.459 ns), and the two
* 3-cycle halves of that window; steps end at 24, 39, 54, 69 and 84 cycles
meas tran vdet_055 avg v(vdet) from=7.3760n to=9.8351n
meas tran vrep_055 avg v(vrep) from=7.3760n to=9.8351n
meas tran early_055 avg v(vdet) from=7.3760n to=8.6056n
meas tran late_055 avg v(vdet) from=8.6056n to=9.8351n
meas tran vdet_065 avg v(vdet) from=13.5236n to=15.9826n
meas tran vrep_065 avg v(vrep) from=13.5236n to=15.9826n
meas tran early_065 avg v(vdet) from=13.5236n to=14.7531n
meas tran late_065 avg v(vdet) from=14.7531n to=15.9826n
meas tran vdet_075 avg v(vdet) from=19.6711n to=22.1301n
meas tran vrep_075 avg v(vrep) from=19.6711n to=22.1301n
meas tran early_075 avg v(vdet) from=19.6711n to=20.9006n
meas tran late_075 avg v(vdet) from=20.9006n to=22.1301n
meas tran vdet_085 avg v(vdet) from=25.8187n to=28.2777n
meas tran vrep_085 avg v(vrep) from=25.8187n to=28.2777n
meas tran early_085 avg v(vdet) from=25.8187n to=27.0482n
meas tran late_085 avg v(vdet) from=27.0482n to=28.2777n
meas tran vdet_095 avg v(vdet) from=31.9662n to=34.4252n
meas tran vrep_095 avg v(vrep) from=31.9662n to=34.4252n
meas tran early_095 avg v(vdet) from=31.9662n to=33.1957n
meas tran late_095 avg v(vdet) from=33.1957n to=34.4252n

* figures
let vdiff_a055 = vdet_055 - vrep_055
let vdiff_a065 = vdet_065 - vrep_065
let vdiff_a075 = vdet_075 - vrep_075
let vdiff_a085 = vdet_085 - vrep_085
let vdiff_a095 = vdet_095 - vrep_095
let k_fit = vdiff_a075/0.75
let err_a055 = 20*log10(vdiff_a055/(k_fit*0.55))
let err_a065 = 20*log10(vdiff_a065/(k_fit*0.65))
let err_a085 = 20*log10(vdiff_a085/(k_fit*0.85))
let err_a095 = 20*log10(vdiff_a095/(k_fit*0.95))
let err_db_max = max(abs(err_a055), abs(err_a065))
let err_db_max = max(err_db_max, abs(err_a085))
let err_db_max = max(err_db_max, abs(err_a095))
let settle_mv = max(abs(late_055 - early_055), abs(late_065 - early_065))
let settle_mv = max(settle_mv, abs(late_075 - early_075))
let settle_mv = max(settle_mv, abs(late_085 - early_085))
let settle_mv = 1e3*max(settle_mv, abs(late_095 - early_095))
print vdiff_a055 vdiff_a065 vdiff_a075 vdiff_a085 vdiff_a095 k_fit
print err_a055 err_a065 err_a085 err_a095 err_db_max settle_mv
.endc
.end
