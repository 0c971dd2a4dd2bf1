* ---------------------------------------------------------------------------
* pa_core_vswr_stub.spice  stand-in for pa_core with known segment figures
* ---------------------------------------------------------------------------
* Test input of the vswr bench's measurements only; never part of the product.
* Reads the deck's segment ends (tend0 .. tend7) and step segments (tdn, tup, toff).
* Phase segment k: a drain peak pk_k over the switch's source, a drain-rail current of
* ma_k mA; a spike of kick V over the segment-3 peak in its third cycle, before the
* measured cycles. Step segments: drain peaks pkdn (from tdn), pkup (from tup) and
* pkoff (from toff), the drain current staying at ma7.
* Gates: slice 0's at 0.3 V, slice K's at 0.3 V + ofsK, and slice K's lower by dnK
* through the step-down segment and by upK through the step-up segment.
.param pk0=2.0 pk1=2.1 pk2=2.2 pk3=2.3 pk4=2.4 pk5=2.5 pk6=2.6 pk7=2.7 kick=0.6
.param pkdn=2.55 pkup=2.45 pkoff=2.35
.param ma0=10 ma1=11 ma2=12 ma3=13 ma4=14 ma5=15 ma6=16 ma7=17 fstub=2.44e9 amp1=0.8
.param ofs1=0 ofs2=0 ofs3=0 dn1=0 dn2=0 dn3=0 up1=0 up2=0 up3=0
.func seg(a0, a1, a2, a3, a4, a5, a6, a7) {time < tend0 ? a0 : time < tend1 ? a1 :
+ time < tend2 ? a2 : time < tend3 ? a3 : time < tend4 ? a4 : time < tend5 ? a5 : time < tend6 ? a6 : a7}
.func step(a7, adn, aup, aoff) {time < tdn ? a7 : time < tup ? adn : time < toff ? aup : aoff}
.subckt pa_core RFIN RFOUT TEST VDRAIN VDD12 VSS DRV_EN0 DRV_EN1 DRV_EN2 DRV_EN3
+ BIAS_EN0 BIAS_EN1 BIAS_EN2 BIAS_EN3 DET_EN TM_ON TM_SEL

* RFOUT: a sine at fstub, whatever the load draws
Vfund RFOUT VSS sin(0 {amp1} {fstub})

* rails: the drain draws its segment's current, the 1.2 V rail nothing
Bdrain VDRAIN VSS i = seg(ma0, ma1, ma2, ma3, ma4, ma5, ma6, ma7)*1e-3
R12 VDD12 VSS 1meg

* switch: the source 0.05 V over VSS, the drain a sine from 0 to the segment's peak
Vsource switch_s VSS 0.05
Bdrain_v switch_d switch_s v = step(seg(pk0, pk1, pk2, pk3, pk4, pk5, pk6, pk7), pkdn, pkup, pkoff)
+ *(0.5 + 0.5*sin(6.28318530717959*fstub*time))
+ + ((time > tend2 + 2/fstub) && (time < tend2 + 3/fstub) ? kick : 0)
Vgate gate0 VSS 0.3
Bgate1 gate1 VSS v = 0.3 + ofs1 - step(0, dn1, up1, 0)
Bgate2 gate2 VSS v = 0.3 + ofs2 - step(0, dn2, up2, 0)
Bgate3 gate3 VSS v = 0.3 + ofs3 - step(0, dn3, up3, 0)

Vtest TEST VSS 0
.ends pa_core
