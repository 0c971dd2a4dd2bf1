* mux_check: test mux levels, off state and settling
.param vdd=1.2 vdrain=0.8
.param on_level={vdd}
.include ../circuit/test_mux.spice

* 1.2 V rail
Vsupply supply 0 {vdd}
Rsupply supply supply_l 0.5
Lsupply supply_l vdd12 0.5n

* detector outputs: DC levels through 1 kohm, about the followers' output resistance
Vdetector detector_source 0 0.6
Rdetector detector_source vdet 1k
Vreplica replica_source 0 0.3
Rreplica replica_source vrep 1k

* controls: VDET, VREP from 20 ns, VDET from 40 ns
Vtmon tm_on 0 {on_level}
Vtmsel tm_sel 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 40n 0 40.2n {vdd})

Xmux vdet vrep test tm_on tm_sel vdd12 0 test_mux

* tester input, returned to 0.45 V so that a floating TEST reads 0.45 V
Vtester tester_return 0 0.45
Rtester test tester_return 1meg
Ctester test 0 1p
* the run from the mux's TEST port to the pad, as pa_core estimates it (Cwire_test)
Cwire_test test 0 50f

.save v(test)
.control
set num_threads=1

* selected levels and settling
tran 2p 60n 0 2p
meas tran sel0_v avg v(test) from=38n to=40n
meas tran sel1_v avg v(test) from=58n to=60n
let level0 = sel0_v + 1m
let level1 = sel1_v - 1m
meas tran fall_at when v(test)=level0 cross=last from=20n to=40n
meas tran rise_at when v(test)=level1 cross=last from=40n to=60n
let settle_value = max(fall_at - 20.1n, rise_at - 40.1n)*1e9
set sel0 = "$&sel0_v"
set sel1 = "$&sel1_v"
set settle = "$&settle_value"

* TM_ON low: both gates off, TEST held only by the tester
alterparam on_level = 0
reset
op
let off_v = v(test)
let sel1_v = $sel1
let sel0_v = $sel0
let settle_ns = $settle
print sel1_v sel0_v off_v settle_ns
.endc
.end
