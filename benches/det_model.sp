* det_model: detector VDET and VREP over the RFOUT amplitude, for the model's fit
* ---------------------------------------------------------------------------
* det_model.sp  detector transfer from no output to 1.5 V peak
* ---------------------------------------------------------------------------
* RFOUT driven by a 2.44 GHz sine through 50 ohm into 50 ohm, its peak stepped
* 0, 0.3, 0.6, 0.9, 1.2, 1.5 V; VDET and VREP read at the hold capacitors as
* the mean over the last 6 whole cycles of each step (first step 24 cycles
* from the enabled operating point, then 15 cycles each), and the block's 1.2 V rail
* current idet_cN (mA) over the same windows.
.param vdd=1.2
.param fc=2.44g period={1/fc}
.param t1={24*period} t2={t1+15*period} t3={t2+15*period} t4={t3+15*period}
.param t5={t4+15*period} tstop={t5+15*period}
.csparam period={period}
.param ramp=10p
.include ../circuit/detector.spice

* 1.2 V rail
Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.5
Lsupply supply_l vdd12 0.5n

* RFOUT: 50 ohm source into 50 ohm, peak env
Venv env 0 pwl(0 0 {t1} 0 {t1+ramp} 0.3 {t2} 0.3 {t2+ramp} 0.6
+ {t3} 0.6 {t3+ramp} 0.9 {t4} 0.9 {t4+ramp} 1.2 {t5} 1.2 {t5+ramp} 1.5 {tstop} 1.5)
Brf rf_source 0 v = 2*v(env)*sin(2*pi*fc*time)
Rrf rf_source rfout 50
Rload rfout 0 50

Venable det_en 0 {vdd}
Xdet rfout vdet vrep det_en vdd12 0 detector

.save v(vdet) v(vrep) i(Vsupply)
.control
set num_threads=1
tran 2p 41n 0 2p
* read windows: the last 6 cycles of each step (steps end at 24, 39, 54, 69, 84, 99 cycles)
let p = period
foreach n 24 39 54 69 84 99
  let t_end = $n*p
  let t_start = t_end - 6*p
  meas tran vdet_at avg v(vdet) from=$&t_start to=$&t_end
  meas tran vrep_at avg v(vrep) from=$&t_start to=$&t_end
  meas tran isupply_at avg i(Vsupply) from=$&t_start to=$&t_end
  let idet_at = -isupply_at*1e3
  echo "vdet_c$n = $&vdet_at"
  echo "vrep_c$n = $&vrep_at"
  echo "idet_c$n = $&idet_at"
end
.endc
.end
