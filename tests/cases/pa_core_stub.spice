* ---------------------------------------------------------------------------
* pa_core_stub.spice  ideal stand-in for pa_core with known figures
* ---------------------------------------------------------------------------
* Test input of the pa bench's measurements only; never part of the product.
.param fstub=2.44e9 amp1=0.8 amp2=0.016 amp3=0.04 amp5=0.008 step=0.0 pdrain_r=32 p12_r=48 vdet=0.30 vrep=0.60
+ ofs1=0 ofs2=0 ofs3=0
.subckt pa_core RFIN RFOUT TEST VDRAIN VDD12 VSS DRV_EN0 DRV_EN1 DRV_EN2 DRV_EN3
+ BIAS_EN0 BIAS_EN1 BIAS_EN2 BIAS_EN3 DET_EN TM_ON TM_SEL

* RFOUT at fstub: fundamental, an in-phase step at the start of window B
* (39.1 ns and 20 cycles), second, third and fifth harmonics
Vfund RFOUT n1 sin(0 {amp1} {fstub})
Vstep n1 n2 sin(0 {step} {fstub} {39.1n + 20/fstub} 0 {360*fstub*(39.1n + 20/fstub)})
Vsecond n2 n3 sin(0 {amp2} {2*fstub})
Vthird n3 n5 sin(0 {amp3} {3*fstub})
Vfifth n5 VSS sin(0 {amp5} {5*fstub})

* rails: resistive loads
Rdrain VDRAIN VSS {pdrain_r}
R12 VDD12 VSS {p12_r}

* switch drain and gates: peak 2.5 V, slice 0's gate 0.3..1.3 V, drain 0.1 V at its rise;
* slices 1 to 3's gates are slice 0's moved by ofs1..ofs3;
* the switch's source sits 0.05 V over VSS, so that stress is read across the switch
Vsource switch_s VSS 0.05
Vdrain switch_d switch_s pulse(0.1 2.5 205p 100p 100p 1p 409.836p)
Vgate gate0 VSS pulse(0.3 1.3 0 40p 40p 164.836p 409.836p)
Vofs1 gate1 gate0 {ofs1}
Vofs2 gate2 gate0 {ofs2}
Vofs3 gate3 gate0 {ofs3}

* test pin: VDET until the mux turns, then VREP
Vtest TEST VSS pwl(0 {vdet} 56.1n {vdet} 56.2n {vrep})
.ends pa_core
