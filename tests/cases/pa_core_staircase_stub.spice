* ---------------------------------------------------------------------------
* pa_core_staircase_stub.spice  stand-in for pa_core with an output set by its slice enables
* ---------------------------------------------------------------------------
* Test input of the staircase bench's measurements only; never part of the product.
* RFOUT is a sine at fstub whose amplitude is the sum of ampK times slice K's drive enable
* (over venf, the enables' high level), each term through its own first-order lag tauK, so
* that a change of slice K settles with tauK. A dip: the amplitude times (1 - ddipA) for two
* RF cycles from tdipA, and the same for B. From tgain on, the amplitude is gain times as large.
* Rails: each enabled slice draws gdK siemens from the drain rail and g12K from the 1.2 V rail.
* Switch: the source 0.05 V over VSS, the drain pulsing to 2.5 V with a kick of kick V at
* tkick; slice 0's gate at 0.3 V, slice K's at 0.3 V + ofsK.
* Each slice's bias node vbiasK (in Xbias, as in pa_core) rests at vbK, with one dip to lowK
* at tlowK and one peak to highK at thighK, 1 ns each.
* Detector: VREP at vrep0; VDET is vrep0 plus kstub times the lagged amplitude (no dips, no
* gain) times 10^(derrK/20) while step K runs (K = the count of DRV_EN1..3 high), so that a
* reading with kstub equal to the bench's K estimates step K derrK dB over its output.
* TEST: VDET while TM_ON and TM_SEL are high, VREP while TM_ON is high and TM_SEL low, 0
* while TM_ON is low (swap = 1 gives VREP and VDET the other way round), through a
* first-order lag tmuxs.
.param fstub=2.44e9 venf=1.2 amp0=0.2 amp1=0.1 amp2=0.2 amp3=0.5
+ tau0=1n tau1=1n tau2=1n tau3=1n ddipA=0 tdipA=75n ddipB=0 tdipB=155n gain=1 tgain=183.5n
+ gd0=0.004 gd1=0.002 gd2=0.004 gd3=0.01 g120=0.001 g121=0.0005 g122=0.001 g123=0.002
+ kick=0 tkick=150n ofs1=0 ofs2=0 ofs3=0
+ vb1=0.8 low1=-0.2 tlow1=100n high1=1.0 thigh1=110n
+ vb2=0.8 low2=-0.3 tlow2=160n high2=1.1 thigh2=170n
+ vb3=0.8 low3=-0.4 tlow3=220n high3=1.2 thigh3=230n
+ vrep0=0.55 kstub=-0.35 derr0=0 derr1=0 derr2=0 derr3=0 tmuxs=2n swap=0
.subckt pa_core RFIN RFOUT TEST VDRAIN VDD12 VSS DRV_EN0 DRV_EN1 DRV_EN2 DRV_EN3
+ BIAS_EN0 BIAS_EN1 BIAS_EN2 BIAS_EN3 DET_EN TM_ON TM_SEL

* each slice's share of the amplitude, lagged by its own RC (1 kohm, tauK / 1 kohm)
Bt0 t0 VSS v = amp0*v(DRV_EN0)/venf
Bt1 t1 VSS v = amp1*v(DRV_EN1)/venf
Bt2 t2 VSS v = amp2*v(DRV_EN2)/venf
Bt3 t3 VSS v = amp3*v(DRV_EN3)/venf
R0 t0 e0 1k
C0 e0 VSS {tau0/1k}
R1 t1 e1 1k
C1 e1 VSS {tau1/1k}
R2 t2 e2 1k
C2 e2 VSS {tau2/1k}
R3 t3 e3 1k
C3 e3 VSS {tau3/1k}
Bdip dip VSS v = 1 - ((time > tdipA) && (time < tdipA + 2/fstub) ? ddipA : 0)
+ - ((time > tdipB) && (time < tdipB + 2/fstub) ? ddipB : 0)
Bout RFOUT VSS v = (v(e0) + v(e1) + v(e2) + v(e3))*v(dip)*(time < tgain ? 1 : gain)
+ *sin(6.28318530717959*fstub*time)

* rails: conductances switched by the drive enables
Bdrain VDRAIN VSS i = v(VDRAIN)*(gd0*v(DRV_EN0) + gd1*v(DRV_EN1) + gd2*v(DRV_EN2) + gd3*v(DRV_EN3))/venf
B12 VDD12 VSS i = v(VDD12)*(g120*v(DRV_EN0) + g121*v(DRV_EN1) + g122*v(DRV_EN2) + g123*v(DRV_EN3))/venf

* switch: drain and gates
Vsource switch_s VSS 0.05
Bdrain_v switch_d switch_s v = 1.25*(1 - cos(6.28318530717959*fstub*time))
+ + ((time > tkick) && (time < tkick + 1/fstub) ? kick : 0)
Vgate0 gate0 VSS 0.3
Vgate1 gate1 VSS {0.3 + ofs1}
Vgate2 gate2 VSS {0.3 + ofs2}
Vgate3 gate3 VSS {0.3 + ofs3}

Xbias VSS pa_stub_bias

* detector and test mux
Bdet vdet VSS v = vrep0 + kstub*(v(e0) + v(e1) + v(e2) + v(e3))
+ *pow(10, (v(DRV_EN3) > venf/2 ? derr3 : v(DRV_EN2) > venf/2 ? derr2 : v(DRV_EN1) > venf/2 ? derr1 : derr0)/20)
Bsel sel VSS v = swap > 0.5 ? (v(TM_SEL) > venf/2 ? 0 : 1) : (v(TM_SEL) > venf/2 ? 1 : 0)
Bmux mux VSS v = v(TM_ON) > venf/2 ? (v(sel) > 0.5 ? v(vdet) : vrep0) : 0
Rmux mux mux_lag 1k
Cmux mux_lag VSS {tmuxs/1k}
Btest TEST VSS v = v(mux_lag)
.ends pa_core

* the bias nodes, named as in gate_bias
.subckt pa_stub_bias VSS
Vb1 vbias1 VSS pwl(0 {vb1} {tlow1} {vb1} {tlow1+0.1n} {low1} {tlow1+1n} {low1} {tlow1+1.1n} {vb1}
+ {thigh1} {vb1} {thigh1+0.1n} {high1} {thigh1+1n} {high1} {thigh1+1.1n} {vb1})
Vb2 vbias2 VSS pwl(0 {vb2} {tlow2} {vb2} {tlow2+0.1n} {low2} {tlow2+1n} {low2} {tlow2+1.1n} {vb2}
+ {thigh2} {vb2} {thigh2+0.1n} {high2} {thigh2+1n} {high2} {thigh2+1.1n} {vb2})
Vb3 vbias3 VSS pwl(0 {vb3} {tlow3} {vb3} {tlow3+0.1n} {low3} {tlow3+1n} {low3} {tlow3+1.1n} {vb3}
+ {thigh3} {vb3} {thigh3+0.1n} {high3} {thigh3+1n} {high3} {thigh3+1.1n} {vb3})
.ends pa_stub_bias
