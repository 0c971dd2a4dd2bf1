* bias_check: gate bias at the least and the full step, settling, and pull-down after loss of drive
* ---------------------------------------------------------------------------
* bias_check.sp  gate_bias with the driver chain and the switch, slice enables as parameters
* ---------------------------------------------------------------------------
* One run: the least step first (slice 0 and the slices of least1..least3), then at tfull
* the slices of full1..full3 come in (drive and bias enable on the same edge, as pa_ctrl
* moves slices 1..3), then the RF stops low at tstop with every enable still high.
* Slice 0 is in at both steps: it carries drv_front and the drive-activity pump.
* Figures (one print, so that a figure that fails to measure leaves every figure unprinted):
*   vbias0_least_v, gate0_least_v: slice 0's replica bias node and its gate mean over five
*     cycles just before tfull; vbias0_full_v, gate0_full_v: the same just before tstop
*   dvbias0_mv, dgate0_mv: |least - full| of each, in mV
*   vb_v: slice 0's gate mean at the full step (= gate0_full_v); vbK_v: slice K's
*   settle_least_ns: from BIAS_EN0 to slice 0's gate staying within 1% of its least-step mean
*   settleK_ns: from the full step's enable edge to slice K's gate mean (one cycle) staying
*     within 1% of its full-step mean; settle_ns: the worst of the four
*   pulldownK_ns: from slice K's last drive edge (DRV_K falling through mid-rail) to its gate's
*     last fall through 0.2 V (0 if it stays under 0.2 V from the edge; the run's whole span from
*     the edge if it ends over 0.2 V, never pulled down); pulldown_ns: the worst of the four. A slice out at the full
*     step: 0 if its gate stays under 0.2 V after slice 0's last drive edge, else the time
*     from that edge to its gate's last fall through 0.2 V; its settleK_ns is 0
*   vgate_idle_v: the highest gate at the end of the run
* ---------------------------------------------------------------------------
.param vdd=1.2 vdrain=0.8
.param per={1/2.44e9}
.param tbias=3n
* slices in at the least step and at the full step (1 in, 0 out); slice 0 is always in
.param least1=0 least2=0 least3=0
.param full1=1 full2=1 full3=1
* the full step's edge: 55 cycles, 19.5 ns after BIAS_EN0 (slice 0 settles in 9 to 15 ns);
* the RF stops low 55.75 cycles (22.8 ns) later: slices 1 to 3 settle in 8 to 14 ns
.param kfull=55
.param tfull={kfull*per}
.param tstop={(kfull + 55.75)*per}
.param tend={tstop + 13.6n}
.csparam vdd={vdd}
.csparam per={per}
.csparam kfull={kfull}
.csparam tfull={tfull}
.csparam tstop={tstop}
.csparam tend={tend}
.csparam least1={least1}
.csparam least2={least2}
.csparam least3={least3}
.csparam full1={full1}
.csparam full2={full2}
.csparam full3={full3}

.include ../circuit/drv_front.spice
.include ../circuit/drv_last.spice
.include ../circuit/gate_bias.spice
.include ../circuit/switch.spice

* rails
Vdd   vsupply 0 {vdd}
Rdd   vsupply vrail 0.5
Ldd   vrail   vdd12 0.5n
Vdr   dsupply 0 {vdrain}
Rdr   dsupply drain 0.5

* RF input, 50 ohm, 40 ps edges, held low from tstop (a low phase)
Vpulse pulse 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
Brf    rfsource 0 v = time < tstop ? v(pulse) : 0
Rrf    rfsource rfin 50

* controls, 200 ps edges: DRV_EN0 at 0.2 ns, BIAS_EN0 at tbias; slices 1..3 take drive and
* bias enable together, their least-step level with BIAS_EN0, their full-step level at tfull
Ven   ensource   0 pwl(0 0 0.2n 0 0.4n {vdd})
Ren   ensource   drv_en0 200
Vbias biassource 0 pwl(0 0 {tbias} 0 {tbias+0.2n} {vdd})
Rbias biassource bias_en0 200
Ven1  en1source  0 pwl(0 0 {tbias} 0 {tbias+0.2n} {least1*vdd} {tfull} {least1*vdd} {tfull+0.2n} {full1*vdd})
Rdrv1 en1source  drv_en1 200
Rbias1 en1source bias_en1 200
Ven2  en2source  0 pwl(0 0 {tbias} 0 {tbias+0.2n} {least2*vdd} {tfull} {least2*vdd} {tfull+0.2n} {full2*vdd})
Rdrv2 en2source  drv_en2 200
Rbias2 en2source bias_en2 200
Ven3  en3source  0 pwl(0 0 {tbias} 0 {tbias+0.2n} {least3*vdd} {tfull} {least3*vdd} {tfull+0.2n} {full3*vdd})
Rdrv3 en3source  drv_en3 200
Rbias3 en3source bias_en3 200

* chain
Xfront rfin drv_en0 front vdd12 0 drv_front
Xlast  front drv_en0 drv_en1 drv_en2 drv_en3 drv0 drv1 drv2 drv3 vdd12 0 drv_last
Xbias  drv0 drv1 drv2 drv3 gate0 gate1 gate2 gate3 bias_en0 bias_en1 bias_en2 bias_en3 vdd12 0 gate_bias
Xsw    drain gate0 gate1 gate2 gate3 0 switch

.save v(drv0) v(drv1) v(drv2) v(drv3) v(gate0) v(gate1) v(gate2) v(gate3) v(xbias.vbias0)
+ v(bias_en0) v(bias_en1) v(bias_en2) v(bias_en3)
* 5 ps internal steps at most, the pa bench's; the 2 ps output grid is kept for the cycle means
* (pulldown 4.476 ns and settle 10.141 ns at tt, as with 2 ps steps, in 60% of the time)
.tran 2p {tend} 0 5p

.control
set num_threads=1
run

let vh = vdd/2
meas tran tbias_on when v(bias_en0)=$&vh rise=1
* the full step's edge: the bias enable of the slices that come in at tfull (one edge for all);
* with none coming in there is no edge, and the run fails
let tfrom = tfull - 1e-9
let k = 1
while k < 4
  * (if takes no substituted names)
  let fk = full{$&k}
  let lk = least{$&k}
  if fk > lk
    meas tran tin{$&k} when v(bias_en{$&k})=$&vh rise=1 from=$&tfrom
    let tedge = tin{$&k}
  end
  let k = k + 1
end

* each slice's pull-down after its last drive edge
* the gates' level at the end (a hair before it, so that the point is inside the run)
let tat = tend - 1e-12
meas tran tlast0 when v(drv0)=$&vh fall=last
let infull0 = 1
let infull1 = full1
let infull2 = full2
let infull3 = full3
let k = 0
while k < 4
  meas tran vidle{$&k} find v(gate{$&k}) at=$&tat
  let ink = infull{$&k}
  if ink > 0
    if k > 0
      meas tran tlast{$&k} when v(drv{$&k})=$&vh fall=last
    end
    meas tran tlow{$&k} when v(gate{$&k})=0.2 fall=last
    * the last fall through 0.2 V before the edge means the gate stayed under 0.2 V from it
    * (0), unless the gate ends over 0.2 V: then it was never pulled down, and the figure is
    * the whole span from the edge to the run's end
    let tpd = (tlow{$&k} - tlast{$&k})*1e9
    if tpd < 0
      let tpd = 0
    end
    let vk = vidle{$&k}
    if vk >= 0.2
      let tpd = (tend - tlast{$&k})*1e9
    end
    let pulldown{$&k}_ns = tpd
  else
    * a slice out at the full step: 0 if its gate stays under 0.2 V after slice 0's last
    * drive edge, else the time until its last fall through 0.2 V
    meas tran ghigh{$&k} max v(gate{$&k}) from=$&tlast0 to=$&tend
    let gk = ghigh{$&k}
    let pulldown{$&k}_ns = 0
    if gk >= 0.2
      meas tran tlow{$&k} when v(gate{$&k})=0.2 fall=last
      let pulldown{$&k}_ns = (tlow{$&k} - tlast0)*1e9
    end
  end
  let k = k + 1
end
let pulldown_ns = pulldown0_ns
let vgate_idle_v = vidle0
let k = 1
while k < 4
  * (if takes no substituted names)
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

* uniform 2 ps grid for the cycle means below
set transient = "$curplot"
linearize v(gate0) v(gate1) v(gate2) v(gate3) v(xbias.vbias0)
let n = floor(per/2e-12 + 0.5)
let kstop = floor(tstop/per)

* the least step: five cycles ending two before tfull; the full step: five ending two before tstop
let a = (kfull - 7)*n
let b = (kfull - 2)*n - 1
let vbias0 = v(xbias.vbias0)
let gate0 = v(gate0)
let vbias0_least_v = mean(vbias0[a,b])
let gate0_least_v = mean(gate0[a,b])
let a = (kstop - 7)*n
let b = (kstop - 2)*n - 1
let gate1 = v(gate1)
let gate2 = v(gate2)
let gate3 = v(gate3)
let vbias0_full_v = mean(vbias0[a,b])
let gate0_full_v = mean(gate0[a,b])
let vb0_v = gate0_full_v
let vb1_v = mean(gate1[a,b])
let vb2_v = mean(gate2[a,b])
let vb3_v = mean(gate3[a,b])
let vb_v = vb0_v
let dvbias0_mv = abs(vbias0_least_v - vbias0_full_v)*1e3
let dgate0_mv = abs(gate0_least_v - gate0_full_v)*1e3

* slice 0 at the least step, from BIAS_EN0
let tbias_on = {$transient}.tbias_on
let gate = gate0
let k = floor(tbias_on/per)
let tsettled = tbias_on
while k < kfull - 2
  let a = k*n
  let b = (k + 1)*n - 1
  let cycle = mean(gate[a,b])
  if abs(cycle - gate0_least_v) > 0.01*gate0_least_v
    let tsettled = (k + 1)*per
  end
  let k = k + 1
end
let settle_least_ns = (tsettled - tbias_on)*1e9

* every slice in at the full step, from its enable edge (a slice out has nothing to settle: 0)
let tedge = {$transient}.tedge
let s = 0
while s < 4
  let gate = gate{$&s}
  let final = vb{$&s}_v
  let ins = {$transient}.infull{$&s}
  let k = floor(tedge/per)
  let tsettled = tedge
  while k < (kstop - 2)*ins
    let a = k*n
    let b = (k + 1)*n - 1
    let cycle = mean(gate[a,b])
    if abs(cycle - final) > 0.01*final
      let tsettled = (k + 1)*per
    end
    let k = k + 1
  end
  let settle{$&s}_ns = (tsettled - tedge)*1e9
  let s = s + 1
end
let settle_ns = settle0_ns
if settle1_ns > settle_ns
  let settle_ns = settle1_ns
end
if settle2_ns > settle_ns
  let settle_ns = settle2_ns
end
if settle3_ns > settle_ns
  let settle_ns = settle3_ns
end
let pulldown_ns = {$transient}.pulldown_ns
let pulldown0_ns = {$transient}.pulldown0_ns
let pulldown1_ns = {$transient}.pulldown1_ns
let pulldown2_ns = {$transient}.pulldown2_ns
let pulldown3_ns = {$transient}.pulldown3_ns
let vgate_idle_v = {$transient}.vgate_idle_v

* one print: a figure that failed to measure leaves every figure unprinted
print settle_ns vb_v pulldown_ns vgate_idle_v dvbias0_mv dgate0_mv
+ vbias0_least_v vbias0_full_v gate0_least_v gate0_full_v settle_least_ns
+ settle0_ns settle1_ns settle2_ns settle3_ns vb1_v vb2_v vb3_v
+ pulldown0_ns pulldown1_ns pulldown2_ns pulldown3_ns
.endc
.end
