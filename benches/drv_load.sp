* drv_load: drv_last alone, edges of every slice into its real load
* ---------------------------------------------------------------------------
* drv_load.sp  drv_last block bench
* ---------------------------------------------------------------------------
* The last two driver stages driven by an ideal 2.44 GHz source with 50 ps
* ramps (faster than drv_front's own: its 20-80% edges into drv_last are 45 to
* 71 ps, front_load; drv_last's edges hardly depend on its input's, 51.7, 51.3 and
* 50.5 ps at ss_hot for 50, 100 and 150 ps ramps), every slice enabled (the
* full step), each slice's output loaded as in the macro: its coupling capacitor
* Cc (gate_bias's sizes), Cc's bottom plate (gate_bias's extraction), its series
* bias resistor (gate_bias's rppd) to the replica's bias (0.77 V), and the drawn
* switch's gate of that slice. Only drv_last and the switch are cells here, so the
* bench runs wholly on drawn blocks.
* Figures (one print, so that a figure that fails to measure leaves every figure
* unprinted): riseK_ps, fallK_ps (20-80% at slice K's OUT), edgeK_ps (the slower of
* the two), swingK_v (OUT's low-to-high swing); edge_ps, rise_ps, fall_ps: the worst
* over the slices (edge_ps is the row); swing_v: the least; p12_mw.
* ---------------------------------------------------------------------------
.param vdd=1.2 vdrain=0.8
.param per={1/2.44e9}
.csparam vdd={vdd}
.csparam per={per}

.include ../circuit/drv_last.spice
.include ../circuit/switch.spice

* rails
Vdd   vsupply 0 {vdd}
Rdd   vsupply vrail 0.5
Ldd   vrail   vdd12 0.5n
Vdr   dsupply 0 {vdrain}
Rdr   dsupply drain 0.5

* input, 50 ps ramps; every slice's enable high
Vin   in 0 pulse(0 {vdd} 0 50p 50p {per/2-50p} {per})
Ven   en 0 {vdd}

* the block and its loads, slice by slice (7, 3, 6 and 16 switch cells); each bottom
* plate is DRVk to VSS in gate_bias's extraction (make extract on layout/gate_bias.py at
* commit e239d19; tests/cases/gate_bias_bottom_plates.csv)
Xlast in en en en en drv0 drv1 drv2 drv3 vdd12 0 drv_last
Vb    vb 0 0.77
* slice 0: Cc 3.9 pF, bottom plate 29.4 fF, 1.78 um x 1.5 um rppd
XCc0  gate0 drv0 cap_cmim w=51u l=51u
Cbot0 drv0 0 29.4f
XRb0  vb gate0 0 rppd w=1.78u l=1.5u
* slice 1: Cc 1.7 pF, 12.0 fF, 0.71 um
XCc1  gate1 drv1 cap_cmim w=33.4u l=33.4u
Cbot1 drv1 0 12.0f
XRb1  vb gate1 0 rppd w=0.71u l=1.5u
* slice 2: Cc 3.3 pF, 21.4 fF, 1.42 um
XCc2  gate2 drv2 cap_cmim w=47.2u l=47.2u
Cbot2 drv2 0 21.4f
XRb2  vb gate2 0 rppd w=1.42u l=1.5u
* slice 3: Cc 8.9 pF (two plates), 54.2 fF, 4.09 um
XCc3a gate3 drv3 cap_cmim w=54.6u l=54.6u
XCc3b gate3 drv3 cap_cmim w=54.6u l=54.6u
Cbot3 drv3 0 54.2f
XRb3  vb gate3 0 rppd w=4.09u l=1.5u
Xsw   drain gate0 gate1 gate2 gate3 0 switch

.save v(drv0) v(drv1) v(drv2) v(drv3) i(Vdd)
.tran 2p {30*per} 0 2p

.control
set num_threads=1
run

* window of six cycles after the gates' means have settled (each slice's bias resistor
* times its Cc and gate, about 1 ns)
let t0 = 24*per
let t1 = 30*per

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
  let swing{$&k}_v = dhi{$&k} - dlo{$&k}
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
let swing_v = swing0_v
let k = 1
while k < 4
  let r = rise{$&k}_ps
  let f = fall{$&k}_ps
  let s = swing{$&k}_v
  if r > rise_ps
    let rise_ps = r
  end
  if f > fall_ps
    let fall_ps = f
  end
  if s < swing_v
    let swing_v = s
  end
  let k = k + 1
end
let edge_ps = rise_ps
if fall_ps > rise_ps
  let edge_ps = fall_ps
end

meas tran i12 avg i(Vdd) from=$&t0 to=$&t1
let p12_mw = -vdd*i12*1e3

* one print: a figure that failed to measure leaves every figure unprinted
print edge_ps rise_ps fall_ps swing_v p12_mw
+ edge0_ps edge1_ps edge2_ps edge3_ps rise0_ps rise1_ps rise2_ps rise3_ps fall0_ps fall1_ps fall2_ps fall3_ps
+ swing0_v swing1_v swing2_v swing3_v
.endc
.end
