* drv_edge: driver chain edges, gate duty and levels, 1.2 V rail power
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

* controls, 200 ps edges
Ven   ensource   0 pwl(0 0 0.2n 0 0.4n {vdd})
Ren   ensource   en 200
Vbias biassource 0 pwl(0 0 0.2n 0 0.4n {vdd})
Rbias biassource bias_en 200

* chain
Xfront rfin en front vdd12 0 drv_front
Xlast  front drv vdd12 0 drv_last
Xbias  drv gate bias_en vdd12 0 gate_bias
Xsw    drain gate 0 switch

.save v(drv) v(gate) i(Vdd)
.tran 2p {67*per} 0 2p

.control
set num_threads=1
run

* window of six cycles after settling
let t0 = 60*per
let t1 = 66*per

* drv_last OUT edges, 20-80% of its own swing
meas tran dlo min v(drv) from=$&t0 to=$&t1
meas tran dhi max v(drv) from=$&t0 to=$&t1
let v20 = dlo + 0.2*(dhi - dlo)
let v80 = dlo + 0.8*(dhi - dlo)
meas tran rise20 when v(drv)=$&v20 rise=1 td=$&t0
meas tran rise80 when v(drv)=$&v80 rise=1 from=$&rise20
meas tran fall80 when v(drv)=$&v80 fall=1 td=$&t0
meas tran fall20 when v(drv)=$&v20 fall=1 from=$&fall80
let rise_ps = (rise80 - rise20)*1e12
let fall_ps = (fall20 - fall80)*1e12
let edge_ps = rise_ps
if fall_ps > rise_ps
  let edge_ps = fall_ps
end

* gate duty at its mean level, three cycles
meas tran gmean avg v(gate) from=$&t0 to=$&t1
meas tran r1 when v(gate)=$&gmean rise=1 td=$&t0
meas tran r2 when v(gate)=$&gmean rise=2 td=$&t0
meas tran r3 when v(gate)=$&gmean rise=3 td=$&t0
meas tran r4 when v(gate)=$&gmean rise=4 td=$&t0
meas tran f1 when v(gate)=$&gmean fall=1 from=$&r1
meas tran f2 when v(gate)=$&gmean fall=1 from=$&r2
meas tran f3 when v(gate)=$&gmean fall=1 from=$&r3
let duty_pct = 100*((f1 - r1) + (f2 - r2) + (f3 - r3))/(r4 - r1)

* gate levels
meas tran vgate_lo_v min v(gate) from=$&t0 to=$&t1
meas tran vgate_hi_v max v(gate) from=$&t0 to=$&t1

* 1.2 V rail power
meas tran i12 avg i(Vdd) from=$&t0 to=$&t1
let p12_mw = -vdd*i12*1e3

print edge_ps rise_ps fall_ps duty_pct
print vgate_lo_v vgate_hi_v p12_mw


.endc
.end
