* ---------------------------------------------------------------------------
* pa_core_vswr_stub.spice  stand-in for pa_core with known segment figures
* ---------------------------------------------------------------------------
* Test input of the vswr bench's measurements only; never part of the product.
* Reads the deck's segment ends (tend0 .. tend7). Segment k: a drain peak pk_k over
* the switch's source, a drain-rail current of ma_k mA; a spike of kick V over the
* segment-3 peak in its third cycle, before the measured cycles.
.param pk0=2.0 pk1=2.1 pk2=2.2 pk3=2.3 pk4=2.4 pk5=2.5 pk6=2.6 pk7=2.7 kick=0.6
.param ma0=10 ma1=11 ma2=12 ma3=13 ma4=14 ma5=15 ma6=16 ma7=17 fstub=2.44e9 amp1=0.8
.func seg(a0, a1, a2, a3, a4, a5, a6, a7) {time < tend0 ? a0 : time < tend1 ? a1 :
+ time < tend2 ? a2 : time < tend3 ? a3 : time < tend4 ? a4 : time < tend5 ? a5 : time < tend6 ? a6 : a7}
.subckt pa_core RFIN RFOUT TEST VDRAIN VDD12 VSS DRV_EN BIAS_EN DET_EN TM_ON TM_SEL

* RFOUT: a sine at fstub, whatever the load draws
Vfund RFOUT VSS sin(0 {amp1} {fstub})

* rails: the drain draws its segment's current, the 1.2 V rail nothing
Bdrain VDRAIN VSS i = seg(ma0, ma1, ma2, ma3, ma4, ma5, ma6, ma7)*1e-3
R12 VDD12 VSS 1meg

* switch: the source 0.05 V over VSS, the drain a sine from 0 to the segment's peak,
* the gate still at 0.3 V
Vsource switch_s VSS 0.05
Bdrain_v switch_d switch_s v = seg(pk0, pk1, pk2, pk3, pk4, pk5, pk6, pk7)*(0.5 + 0.5*sin(6.28318530717959*fstub*time))
+ + ((time > tend2 + 2/fstub) && (time < tend2 + 3/fstub) ? kick : 0)
Vgate gate VSS 0.3

Vtest TEST VSS 0
.ends pa_core
