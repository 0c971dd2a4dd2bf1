* drv_edge: driver chain edges on every slice, gate duty and levels, 1.2 V rail power
* ---------------------------------------------------------------------------
* drv_edge.sp  drv_front, drv_last, gate_bias and the switch at the full step
* ---------------------------------------------------------------------------
* Every slice's drive and bias enable high (the full step). Figures (one print):
*   riseK_ps, fallK_ps, edgeK_ps: slice K's drv_last output, 20-80% of its own swing, into
*     its own Cc, bottom plate and switch gate; edgeK_ps the slower of the two
*   edge_ps, rise_ps, fall_ps: the worst over the four slices
*   duty_pct, vgate_lo_v, vgate_hi_v and the mean gmean: slice 0's gate
*   p12_mw: the 1.2 V rail's power
* ---------------------------------------------------------------------------
.param vdd=1.2 vdrain=0.8
.param per={1/2.44e9}
.csparam vdd={vdd}
.csparam per={per}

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

* RF input, 50 ohm, 40 ps edges
Vrf   rfsource 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
Rrf   rfsource rfin 50

* controls, 200 ps edges: every slice's drive and bias enable, the full step
Ven   ensource   0 pwl(0 0 0.2n 0 0.4n {vdd})
Ren0  ensource   drv_en0 200
Ren1  ensource   drv_en1 200
Ren2  ensource   drv_en2 200
Ren3  ensource   drv_en3 200
Vbias biassource 0 pwl(0 0 0.2n 0 0.4n {vdd})
Rbias0 biassource bias_en0 200
Rbias1 biassource bias_en1 200
Rbias2 biassource bias_en2 200
Rbias3 biassource bias_en3 200

* chain
Xfront rfin drv_en0 front vdd12 0 drv_front
Xlast  front drv_en0 drv_en1 drv_en2 drv_en3 drv0 drv1 drv2 drv3 vdd12 0 drv_last
Xbias  drv0 drv1 drv2 drv3 gate0 gate1 gate2 gate3 bias_en0 bias_en1 bias_en2 bias_en3 vdd12 0 gate_bias
Xsw    drain gate0 gate1 gate2 gate3 0 switch

.save v(drv0) v(drv1) v(drv2) v(drv3) v(gate0) i(Vdd)
.tran 2p {67*per} 0 2p

.control
set num_threads=1
run

* window of six cycles after settling
let t0 = 60*per
let t1 = 66*per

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
  let rise{$&k}_ps = (rise80_{$&k} - rise20_{$&k})*1e12
  let fall{$&k}_ps = (fall20_{$&k} - fall80_{$&k})*1e12
  * (if takes no substituted names)
  let r = rise{$&k}_ps
  let f = fall{$&k}_ps
  let e = r
  if f > r
    let e = f
  end
  let edge{$&k}_ps = e
  let k = k + 1
end
let rise_ps = rise0_ps
let fall_ps = fall0_ps
let k = 1
while k < 4
  let r = rise{$&k}_ps
  let f = fall{$&k}_ps
  if r > rise_ps
    let rise_ps = r
  end
  if f > fall_ps
    let fall_ps = f
  end
  let k = k + 1
end
let edge_ps = rise_ps
if fall_ps > rise_ps
  let edge_ps = fall_ps
end

* gate duty at its mean level, three cycles
meas tran gmean avg v(gate0) from=$&t0 to=$&t1
meas tran r1 when v(gate0)=$&gmean rise=1 td=$&t0
meas tran r2 when v(gate0)=$&gmean rise=2 td=$&t0
meas tran r3 when v(gate0)=$&gmean rise=3 td=$&t0
meas tran r4 when v(gate0)=$&gmean rise=4 td=$&t0
meas tran f1 when v(gate0)=$&gmean fall=1 from=$&r1
meas tran f2 when v(gate0)=$&gmean fall=1 from=$&r2
meas tran f3 when v(gate0)=$&gmean fall=1 from=$&r3
let duty_pct = 100*((f1 - r1) + (f2 - r2) + (f3 - r3))/(r4 - r1)

* gate levels
meas tran vgate_lo_v min v(gate0) from=$&t0 to=$&t1
meas tran vgate_hi_v max v(gate0) from=$&t0 to=$&t1

* 1.2 V rail power
meas tran i12 avg i(Vdd) from=$&t0 to=$&t1
let p12_mw = -vdd*i12*1e3

* one print: a figure that failed to measure leaves every figure unprinted
print edge_ps rise_ps fall_ps duty_pct vgate_lo_v vgate_hi_v p12_mw
+ edge0_ps edge1_ps edge2_ps edge3_ps rise0_ps rise1_ps rise2_ps rise3_ps fall0_ps fall1_ps fall2_ps fall3_ps


.endc
.end
