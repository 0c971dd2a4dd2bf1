* bias_check: gate bias settling after BIAS_EN and pull-down after loss of drive
.param vdd=1.2 vdrain=0.8
.param per={1/2.44e9}
.param tbias=3n
.param tstop={88.75*per}
.param tend=50n
.csparam vdd={vdd}
.csparam per={per}
.csparam tstop={tstop}
.csparam tend={tend}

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

* controls, 200 ps edges
Ven   ensource   0 pwl(0 0 0.2n 0 0.4n {vdd})
Ren   ensource   en 200
Vbias biassource 0 pwl(0 0 {tbias} 0 {tbias+0.2n} {vdd})
Rbias biassource bias_en 200

* chain
Xfront rfin en front vdd12 0 drv_front
Xlast  front drv vdd12 0 drv_last
Xbias  drv gate bias_en vdd12 0 gate_bias
Xsw    drain gate 0 switch

.save v(drv) v(gate) v(bias_en)
.tran 2p {tend} 0 2p

.control
set num_threads=1
run
* uniform 2 ps grid for the cycle means below
linearize

let vh = vdd/2
meas tran tbias_on when v(bias_en)=$&vh rise=1
meas tran tlast when v(drv)=$&vh fall=last
meas tran tlow when v(gate)=0.2 fall=last
meas tran vgate_idle_v find v(gate) at=$&tend

* mean of each cycle
let n = floor(per/2e-12 + 0.5)
let kstop = floor(tstop/per)
let kfirst = floor(tbias_on/per)
let gate = v(gate)
let a = (kstop - 7)*n
let b = (kstop - 2)*n - 1
let vb_v = mean(gate[a,b])
let k = kfirst
let tsettled = tbias_on
while k < kstop - 2
  let a = k*n
  let b = (k + 1)*n - 1
  let cycle = mean(gate[a,b])
  if abs(cycle - vb_v) > 0.01*vb_v
    let tsettled = (k + 1)*per
  end
  let k = k + 1
end

let settle_ns = (tsettled - tbias_on)*1e9
let pulldown_ns = (tlow - tlast)*1e9
print settle_ns vb_v pulldown_ns vgate_idle_v
.endc
.end
