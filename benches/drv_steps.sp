* drv_steps: driver chain and gate bias at each power step, the 1.2 V rail's current a step
* ---------------------------------------------------------------------------
* drv_steps.sp  drv_front, drv_last, gate_bias and the switch, steps 3 down to 0
* ---------------------------------------------------------------------------
* The model's fit reads the drive and the 1.2 V rail from this one run. Every slice
* starts on (the full step, as drv_edge); slices 3, 2 and 1 then go out one at a time,
* drive and bias enable on one edge as pa_ctrl moves them. The blocks share one rail, as
* in drv_edge (its droop sets the duty and the gate levels), each through its own sense.
* Figures (one print a window, so that a figure that fails to measure leaves its
* window's figures unprinted):
*   full-step window, cycles 50-56: duty_pct, vgate_lo_v, vgate_hi_v, gmean (slice 0's
*     gate), edge_ps (the worst 20-80% edge of the four drv_last outputs), as drv_edge
*   stepK window (K = 3..0), the last six cycles of each step:
*     ifrontK_ma, ilastK_ma, ibiasK_ma: each block's 1.2 V rail current
*     vhiK_v, vloK_v, dutyK_pct: slice 0's gate levels, and its duty at its mean
* ---------------------------------------------------------------------------
.param vdd=1.2 vdrain=0.8
.param per={1/2.44e9}
* slice 3 out at 56 cycles, slice 2 at 68, slice 1 at 80; each step read over its last 6
.param t3off={56*per} t2off={68*per} t1off={80*per}
.csparam vdd={vdd}
.csparam per={per}

.include ../circuit/drv_front.spice
.include ../circuit/drv_last.spice
.include ../circuit/gate_bias.spice
.include ../circuit/switch.spice

* rails; a zero-volt sense a block
Vdd   vsupply 0 {vdd}
Rdd   vsupply vrail 0.5
Ldd   vrail   vdd12 0.5n
Vdd_front vdd12 vfront 0
Vdd_last  vdd12 vlast  0
Vdd_bias  vdd12 vbias  0
Vdr   dsupply 0 {vdrain}
Rdr   dsupply drain 0.5

* RF input, 50 ohm, 40 ps edges
Vrf   rfsource 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
Rrf   rfsource rfin 50

* controls, 200 ps edges: slice 0 on for the run, slices 1..3 on, then out one by one
Ven   ensource   0 pwl(0 0 0.2n 0 0.4n {vdd})
Ren0  ensource   drv_en0 200
Rbias0 ensource  bias_en0 200
Ven1  en1source  0 pwl(0 0 0.2n 0 0.4n {vdd} {t1off} {vdd} {t1off+0.2n} 0)
Rdrv1 en1source  drv_en1 200
Rbias1 en1source bias_en1 200
Ven2  en2source  0 pwl(0 0 0.2n 0 0.4n {vdd} {t2off} {vdd} {t2off+0.2n} 0)
Rdrv2 en2source  drv_en2 200
Rbias2 en2source bias_en2 200
Ven3  en3source  0 pwl(0 0 0.2n 0 0.4n {vdd} {t3off} {vdd} {t3off+0.2n} 0)
Rdrv3 en3source  drv_en3 200
Rbias3 en3source bias_en3 200

* chain
Xfront rfin drv_en0 front vfront 0 drv_front
Xlast  front drv_en0 drv_en1 drv_en2 drv_en3 drv0 drv1 drv2 drv3 vlast 0 drv_last
Xbias  drv0 drv1 drv2 drv3 gate0 gate1 gate2 gate3 bias_en0 bias_en1 bias_en2 bias_en3 vbias 0 gate_bias
Xsw    drain gate0 gate1 gate2 gate3 0 switch

.save v(drv0) v(drv1) v(drv2) v(drv3) v(gate0) i(Vdd_front) i(Vdd_last) i(Vdd_bias)
* 4 ps steps: the figures of 2 ps within 0.2 ps and 0.1%, in half the time
.tran 4p {92*per} 0 4p

.control
set num_threads=1
run

* full step, six cycles after settling
let t0 = 50*per
let t1 = 56*per

* each slice's drv_last output, 20-80% of its own swing
let k = 0
while k < 4
  meas tran dlo{$&k} min v(drv{$&k}) from=$&t0 to=$&t1
  meas tran dhi{$&k} max v(drv{$&k}) from=$&t0 to=$&t1
  let v20 = dlo{$&k} + 0.2*(dhi{$&k} - dlo{$&k})
  let v80 = dlo{$&k} + 0.8*(dhi{$&k} - dlo{$&k})
  meas tran rise20_{$&k} when v(drv{$&k})=$&v20 rise=1 td=$&t0
  let tr20 = rise20_{$&k}
  meas tran rise80_{$&k} when v(drv{$&k})=$&v80 rise=1 from=$&tr20
  meas tran fall80_{$&k} when v(drv{$&k})=$&v80 fall=1 td=$&t0
  let tf80 = fall80_{$&k}
  meas tran fall20_{$&k} when v(drv{$&k})=$&v20 fall=1 from=$&tf80
  let r = (rise80_{$&k} - rise20_{$&k})*1e12
  let f = (fall20_{$&k} - fall80_{$&k})*1e12
  let e = r
  if f > r
    let e = f
  end
  let edge{$&k}_ps = e
  let k = k + 1
end
let edge_ps = edge0_ps
let k = 1
while k < 4
  let e = edge{$&k}_ps
  if e > edge_ps
    let edge_ps = e
  end
  let k = k + 1
end

* slice 0's gate: duty at its mean level over three cycles, levels
meas tran gmean avg v(gate0) from=$&t0 to=$&t1
meas tran r1 when v(gate0)=$&gmean rise=1 td=$&t0
meas tran r2 when v(gate0)=$&gmean rise=2 td=$&t0
meas tran r3 when v(gate0)=$&gmean rise=3 td=$&t0
meas tran r4 when v(gate0)=$&gmean rise=4 td=$&t0
meas tran f1 when v(gate0)=$&gmean fall=1 from=$&r1
meas tran f2 when v(gate0)=$&gmean fall=1 from=$&r2
meas tran f3 when v(gate0)=$&gmean fall=1 from=$&r3
let duty_pct = 100*((f1 - r1) + (f2 - r2) + (f3 - r3))/(r4 - r1)
meas tran vgate_lo_v min v(gate0) from=$&t0 to=$&t1
meas tran vgate_hi_v max v(gate0) from=$&t0 to=$&t1
print edge_ps duty_pct vgate_lo_v vgate_hi_v gmean

* each step's last six cycles: the blocks' rail currents, slice 0's gate levels, and its
* duty at its mean level over three cycles
foreach step 3 2 1 0
  let t_end = 56*per + 12*(3 - $step)*per
  let t_start = t_end - 6*per
  meas tran i_front avg i(Vdd_front) from=$&t_start to=$&t_end
  meas tran i_last avg i(Vdd_last) from=$&t_start to=$&t_end
  meas tran i_bias avg i(Vdd_bias) from=$&t_start to=$&t_end
  meas tran g_hi max v(gate0) from=$&t_start to=$&t_end
  meas tran g_lo min v(gate0) from=$&t_start to=$&t_end
  meas tran g_mean avg v(gate0) from=$&t_start to=$&t_end
  meas tran s1 when v(gate0)=$&g_mean rise=1 td=$&t_start
  meas tran s2 when v(gate0)=$&g_mean rise=2 td=$&t_start
  meas tran s3 when v(gate0)=$&g_mean rise=3 td=$&t_start
  meas tran s4 when v(gate0)=$&g_mean rise=4 td=$&t_start
  meas tran e1 when v(gate0)=$&g_mean fall=1 from=$&s1
  meas tran e2 when v(gate0)=$&g_mean fall=1 from=$&s2
  meas tran e3 when v(gate0)=$&g_mean fall=1 from=$&s3
  let ifront{$step}_ma = i_front*1e3
  let ilast{$step}_ma = i_last*1e3
  let ibias{$step}_ma = i_bias*1e3
  let vhi{$step}_v = g_hi
  let vlo{$step}_v = g_lo
  let duty{$step}_pct = 100*((e1 - s1) + (e2 - s2) + (e3 - s3))/(s4 - s1)
  print ifront{$step}_ma ilast{$step}_ma ibias{$step}_ma vhi{$step}_v vlo{$step}_v duty{$step}_pct
end
.endc
.end
