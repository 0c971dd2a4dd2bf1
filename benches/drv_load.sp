* drv_load: drv_last alone, edges into its real load
* ---------------------------------------------------------------------------
* drv_load.sp  drv_last block bench
* ---------------------------------------------------------------------------
* The last two driver stages driven by an ideal 2.44 GHz source with 50 ps
* ramps (slower than drv_front's own edges at ss_hot), loaded as in the macro:
* the coupling capacitor Cc (three 63 um cmim, as in gate_bias), its bottom
* plate (540 fF estimate), the switch's gate, and the gate held at the
* replica's bias (0.77 V) through the 50 ohm series resistor. Only drv_last
* and the switch are cells here, so the bench runs wholly on drawn blocks.
* Figures: edge_ps (the slower of the 20-80% rise and fall at OUT, the row),
* rise_ps, fall_ps, swing_v (OUT's low-to-high swing) and p12_mw.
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

* input, 50 ps ramps
Vin   in 0 pulse(0 {vdd} 0 50p 50p {per/2-50p} {per})

* the block and its load
Xlast in drv vdd12 0 drv_last
XCc1  gate drv cap_cmim w=63u l=63u
XCc2  gate drv cap_cmim w=63u l=63u
XCc3  gate drv cap_cmim w=63u l=63u
Cbot  drv 0 540f
Rb    gate vb 50
Vb    vb 0 0.77
Xsw   drain gate 0 switch

.save v(drv) i(Vdd)
.tran 2p {30*per} 0 2p

.control
set num_threads=1
run

* window of six cycles after the gate's mean has settled (50 ohm x 20 pF, 1 ns)
let t0 = 24*per
let t1 = 30*per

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
let swing_v = dhi - dlo

meas tran i12 avg i(Vdd) from=$&t0 to=$&t1
let p12_mw = -vdd*i12*1e3

print edge_ps rise_ps fall_ps swing_v p12_mw
.endc
.end
