* ---------------------------------------------------------------------------
* pa_core_stub.spice  ideal stand-in for pa_core with known figures
* ---------------------------------------------------------------------------
* Test input of the pa bench's measurements only; never part of the product.
.param fstub=2.44e9 amp1=0.8 amp2=0.016 amp3=0.04 amp5=0.008 step=0.0 pdrain_r=32 p12_r=48 vdet=0.30 vrep=0.60
.subckt pa_core RFIN RFOUT TEST VDRAIN VDD12 VSS DRV_EN BIAS_EN DET_EN TM_ON TM_SEL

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

* switch drain and gate: peak 2.5 V, gate 0.3..1.3 V, drain 0.1 V at the gate's rise;
* the switch's source sits 0.05 V over VSS, so that stress is read across the switch
Vsource switch_s VSS 0.05
Vdrain switch_d switch_s pulse(0.1 2.5 205p 100p 100p 1p 409.836p)
Vgate gate VSS pulse(0.3 1.3 0 40p 40p 164.836p 409.836p)

* test pin: VDET until the mux turns, then VREP
Vtest TEST VSS pwl(0 {vdet} 56.1n {vdet} 56.2n {vrep})
.ends pa_core
