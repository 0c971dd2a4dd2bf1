* front_load: drv_front alone, its edges into the drawn drv_last's input
* ---------------------------------------------------------------------------
* front_load.sp  drv_front block bench
* ---------------------------------------------------------------------------
* drv_front driven by an ideal 2.44 GHz source with 50 ps ramps (the ramps that
* drv_load drives drv_last with), EN high, into its real load: the drawn drv_last's IN
* (its four predrivers, 345 um of P and 160 um of N gate, and the IN lane), every slice
* enabled. drv_last's outputs carry their slices' loads as lumped capacitors, as
* layout/drv_last.py states them (0.66, 0.28 and 0.56 pF; slice 3 at 16/7 of slice
* 0's, 1.5 pF): they only set drv_last's rail current here.
* Figures (one print, so that a figure that fails to measure leaves every figure
* unprinted): rise_ps, fall_ps (20-80% of OUT's own swing), edge_ps (the slower of the
* two: the row), swing_v (OUT's low-to-high swing), delay_ps (IN's 50% to OUT's 50%, the
* mean of both edges), p12_mw (drv_front's share of the 1.2 V rail).
* ---------------------------------------------------------------------------
.param vdd=1.2 vdrain=0.8
.param per={1/2.44e9}
.csparam vdd={vdd}
.csparam per={per}

.include ../circuit/drv_front.spice
.include ../circuit/drv_last.spice

* rails: drv_front's own source, so that its power is read apart from drv_last's
Vdd   vsupply 0 {vdd}
Rdd   vsupply vrail 0.5
Ldd   vrail   vdd12 0.5n
Vddl  lsupply 0 {vdd}
Rddl  lsupply lrail 0.5
Lddl  lrail   vdd12l 0.5n

* input, 50 ps ramps; enables high
Vin   in 0 pulse(0 {vdd} 0 50p 50p {per/2-50p} {per})
Ven   en 0 {vdd}

Xfront in en front vdd12 0 drv_front
Xlast  front en en en en drv0 drv1 drv2 drv3 vdd12l 0 drv_last
Cl0   drv0 0 0.66p
Cl1   drv1 0 0.28p
Cl2   drv2 0 0.56p
Cl3   drv3 0 1.5p

.save v(in) v(front) i(Vdd)
.tran 1p {8*per} 0 1p

.control
set num_threads=1
run

* window of two cycles after four
let t0 = 4*per
let t1 = 6*per
meas tran flo min v(front) from=$&t0 to=$&t1
meas tran fhi max v(front) from=$&t0 to=$&t1
let v20 = flo + 0.2*(fhi - flo)
let v50 = flo + 0.5*(fhi - flo)
let v80 = flo + 0.8*(fhi - flo)
meas tran rise20 when v(front)=$&v20 rise=1 td=$&t0
meas tran rise80 when v(front)=$&v80 rise=1 td=$&t0
meas tran fall80 when v(front)=$&v80 fall=1 td=$&t0
meas tran fall20 when v(front)=$&v20 fall=1 td=$&t0
meas tran rise50 when v(front)=$&v50 rise=1 td=$&t0
meas tran fall50 when v(front)=$&v50 fall=1 td=$&t0
let vin50 = vdd/2
meas tran in_rise50 when v(in)=$&vin50 rise=1 td=$&t0
meas tran in_fall50 when v(in)=$&vin50 fall=1 td=$&t0
let rise_ps = (rise80 - rise20)*1e12
let fall_ps = (fall20 - fall80)*1e12
let edge_ps = rise_ps
if fall_ps > rise_ps
  let edge_ps = fall_ps
end
let swing_v = fhi - flo
let delay_ps = ((rise50 - in_rise50) + (fall50 - in_fall50))/2*1e12
meas tran i12 avg i(Vdd) from=$&t0 to=$&t1
let p12_mw = -vdd*i12*1e3

print edge_ps rise_ps fall_ps swing_v delay_ps p12_mw
.endc
.end
