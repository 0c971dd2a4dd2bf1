* bias_core: gate_bias alone, every slice's gate pulled down after the drive stops
* ---------------------------------------------------------------------------
* bias_core.sp  gate_bias block bench
* ---------------------------------------------------------------------------
* The four slices driven by ideal 2.44 GHz drives with 40 ps ramps, each from the
* 1.2 V rail through about drv_last's output resistance for its slice (80 ohm over
* its switch cells: 11.4, 26.7, 13.3 and 5 ohm for 7, 3, 6 and 16 cells); every
* BIAS_EN high from the start; the gates loaded by the drawn switch at 0.8 V drain.
* The drive stops at tstop with every BIAS_EN still high: low (stop_high = 0, after
* a fall) or high (1, after a rise). Only gate_bias and the switch are cells here.
* Figures (one print, so that a figure that fails to measure leaves every figure
* unprinted):
*   pulldownK_ns: from slice K's last drive edge (its DRV through mid-rail) to its
*     gate's last fall through 0.2 V, 0 if the gate stays under 0.2 V from that edge;
*     a gate still over 0.2 V at the run's end gives the whole 12 ns from the edge
*   pulldown_ns: the worst of the four (the row)
*   vbK_v: slice K's gate mean over the five cycles before the stop
*   vgate_idle_v: the highest gate at the end of the run
* ---------------------------------------------------------------------------
.param vdd=1.2 vdrain=0.8
.param stop_high=0
.param per={1/2.44e9}
* 45 cycles (18.4 ns) of drive: the hold node charges in a few ns and every gate's
* mean settles in about 10 ns; then 12 ns for the pull-downs
.param kstop=45
.param tstop={(kstop+stop_high/4)*per}
.param tend={tstop + 12n}
.csparam vdd={vdd}
.csparam per={per}
.csparam kstop={kstop}
.csparam tend={tend}

.include ../circuit/gate_bias.spice
.include ../circuit/switch.spice

* rails
Vdd   vsupply 0 {vdd}
Rdd   vsupply vrail 0.5
Ldd   vrail   vdd12 0.5n
Vdr   dsupply 0 {vdrain}
Rdr   dsupply drain 0.5

* drive: held at its level from tstop (a flat point of the pulse: no step)
Vpulse pulse 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
Bdrv   drive 0 v = time < tstop ? v(pulse) : stop_high*vdd
Rd0    drive drv0 11.4
Rd1    drive drv1 26.7
Rd2    drive drv2 13.3
Rd3    drive drv3 5
Ven    bias_en 0 {vdd}

Xbias  drv0 drv1 drv2 drv3 gate0 gate1 gate2 gate3 bias_en bias_en bias_en bias_en vdd12 0 gate_bias
Xsw    drain gate0 gate1 gate2 gate3 0 switch

.save v(drv0) v(drv1) v(drv2) v(drv3) v(gate0) v(gate1) v(gate2) v(gate3)
.tran 2p {tend} 0 5p

.control
set num_threads=1
run

* a uniform 2 ps grid (the plot that every measure below reads): each gate's mean over
* the five cycles before the stop
linearize v(drv0) v(drv1) v(drv2) v(drv3) v(gate0) v(gate1) v(gate2) v(gate3)
let n = floor(per/2e-12 + 0.5)
let a = (kstop - 5)*n
let b = kstop*n - 1
let k = 0
while k < 4
  let g = v(gate{$&k})
  let vb{$&k}_v = mean(g[a,b])
  let k = k + 1
end

let vh = vdd/2
let tat = tend - 1e-12
let k = 0
while k < 4
  meas tran tlast{$&k} when v(drv{$&k})=$&vh cross=last
  meas tran tlow{$&k} when v(gate{$&k})=0.2 fall=last
  meas tran vidle{$&k} find v(gate{$&k}) at=$&tat
  * (if takes no substituted names): the last fall through 0.2 V before the edge means
  * the gate stayed under 0.2 V from it (0), unless the gate ends over 0.2 V: then it was
  * never pulled down, and the figure is the whole span from the edge to the run's end
  let tpd = (tlow{$&k} - tlast{$&k})*1e9
  if tpd < 0
    let tpd = 0
  end
  let vk = vidle{$&k}
  if vk >= 0.2
    let tpd = (tend - tlast{$&k})*1e9
  end
  let pulldown{$&k}_ns = tpd
  let k = k + 1
end
let pulldown_ns = pulldown0_ns
let vgate_idle_v = vidle0
let k = 1
while k < 4
  let pk = pulldown{$&k}_ns
  let vk = vidle{$&k}
  if pk > pulldown_ns
    let pulldown_ns = pk
  end
  if vk > vgate_idle_v
    let vgate_idle_v = vk
  end
  let k = k + 1
end

print pulldown_ns pulldown0_ns pulldown1_ns pulldown2_ns pulldown3_ns
+ vb0_v vb1_v vb2_v vb3_v vgate_idle_v
.endc
.end
