* det_transfer: detector reading at TEST against RFOUT amplitude
.param vdd=1.2 vdrain=0.8
.param amp=0.75 enable_level={vdd}
* kcal: k_a075 printed by this deck at tt, negative because VDET falls
* (signoff sim signoff/anaverra.toml det_transfer --corner tt)
.param kcal=-0.3513
.include ../circuit/detector.spice
.include ../circuit/test_mux.spice
* the product's K, for the floor read through the pa bench's formula
.include det_cal.inc

* 1.2 V rail
Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.5
Lsupply supply_l vdd12 0.5n

* RFOUT: 50 ohm source into 50 ohm, peak amp from 5 ns
Vrf rf_source 0 dc 0 sin(0 {2*amp} 2.44g 5n)
Rrf rf_source rfout 50
Rload rfout 0 50

* controls: VDET, VREP from 25 ns, VDET again from 40.1 ns
Venable det_en 0 pwl(0 {enable_level} 1n {enable_level} 1.2n {vdd})
Vtmon tm_on 0 {vdd}
Vtmsel tm_sel 0 pwl(0 {vdd} 25n {vdd} 25.2n 0 40.1n 0 40.3n {vdd})

Xdet rfout vdet vrep det_en vdd12 0 detector
Xmux vdet vrep test tm_on tm_sel vdd12 0 test_mux

* calibration constant as a node, for the control block
Vkcal kcal_node 0 {kcal}

* tester input
Rtester test 0 1meg
Ctester test 0 1p
* the run from the mux's TEST port to the pad, as pa_core estimates it (Cwire_test)
Cwire_test test 0 50f

.save v(test) v(vrep) i(vsupply) v(supply) v(kcal_node)
.control
set num_threads=1

* start-up from DET_EN, no RF
alterparam amp = 0
alterparam enable_level = 0
reset
tran 2p 40n 0 2p
meas tran vrep_final avg v(vrep) from=35n to=40n
let level = vrep_final - 1m
meas tran vrep_at when v(vrep)=level cross=last
let start_ns = (vrep_at - 1.1n)*1e9
set start = "$&start_ns"

* floor: VDET - VREP with no RF at the test pin, Vsg(I0) - Vsg(3 I0)
meas tran vdet_floor avg v(test) from=20n to=24.918n
meas tran vrep_floor avg v(test) from=35.1n to=40n
let floor_v = vdet_floor - vrep_floor
set floor = "$&floor_v"

* transfer, one run per amplitude
* Reads: 12 whole cycles from 15 ns after the RF starts and from 10 ns
* after each mux edge. settle_mv compares the first and last two cycles
* of each read after a mux edge.
alterparam enable_level = {vdd}
set settle = 0
set power = 0
foreach a 0.55 0.75 0.95
  alterparam amp = $a
  reset
  tran 2p 55.2n 0 2p
  meas tran vdet_first avg v(test) from=20n to=24.918n
  meas tran vrep_read avg v(test) from=35.1n to=40.018n
  meas tran vrep_head avg v(test) from=35.1n to=35.92n
  meas tran vrep_tail avg v(test) from=39.198n to=40.018n
  meas tran vdet_second avg v(test) from=50.2n to=55.118n
  meas tran vdet_head avg v(test) from=50.2n to=51.02n
  meas tran vdet_tail avg v(test) from=54.298n to=55.118n
  meas tran isupply avg i(vsupply) from=20n to=24.918n
  meas tran vsupply avg v(supply) from=20n to=24.918n
  let vdiff = (vdet_first + vdet_second)/2 - vrep_read
  let settle_now = 1e3*max(abs(vrep_head - vrep_tail), abs(vdet_head - vdet_tail))
  let settle_now = max(settle_now, $settle)
  set settle = "$&settle_now"
  let drift_now = 1e3*abs(vdet_second - vdet_first)
  let power_now = -isupply*vsupply*1e3
  if $a = 0.55
    set vdiff055 = "$&vdiff"
    set drift055 = "$&drift_now"
  end
  if $a = 0.75
    set vdiff075 = "$&vdiff"
    set drift075 = "$&drift_now"
    set power = "$&power_now"
  end
  if $a = 0.95
    set vdiff095 = "$&vdiff"
    set drift095 = "$&drift_now"
  end
end

* figures
meas tran kcal avg v(kcal_node) from=0 to=1n
let vdiff_a055 = $vdiff055
let vdiff_a075 = $vdiff075
let vdiff_a095 = $vdiff095
let k_a075 = vdiff_a075/0.75
let err_a055 = 20*log10(vdiff_a055/(kcal*0.55))
let err_a075 = 20*log10(vdiff_a075/(kcal*0.75))
let err_a095 = 20*log10(vdiff_a095/(kcal*0.95))
let err_db_max = max(abs(err_a055), max(abs(err_a075), abs(err_a095)))
let vdet_drift_mv = max($drift055, max($drift075, $drift095))
let settle_mv = $settle
let det_pdc_mw = $power
let start_ns = $start
let floor_mv = $floor*1e3
let floor_dbm = 10*log10((($floor/kdet)^2/100)/1e-3)
print vdiff_a055 vdiff_a075 vdiff_a095 k_a075
print err_a055 err_a075 err_a095 err_db_max
print vdet_drift_mv settle_mv det_pdc_mw start_ns floor_mv floor_dbm
.endc
.end
