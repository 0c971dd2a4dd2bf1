* ---------------------------------------------------------------------------
* pa_core_stub.spice  ideal stand-in for pa_core with known figures
* ---------------------------------------------------------------------------
* Test input of the pa bench's measurements only; never part of the product.
.param amp1=0.8 amp2=0.016 step=0.0 pdrain_r=32 p12_r=48 vdet=0.30 vrep=0.60
.subckt pa_core RFIN RFOUT TEST VDRAIN VDD12 VSS DRV_EN BIAS_EN DET_EN TM_ON TM_SEL

* RFOUT: fundamental, an in-phase step at the start of window B, second harmonic
Vfund RFOUT n1 sin(0 {amp1} 2.44g)
Vstep n1 n2 sin(0 {step} 2.44g 37.19672n 0 273.6)
Vsecond n2 VSS sin(0 {amp2} 4.88g)

* rails: resistive loads
Rdrain VDRAIN VSS {pdrain_r}
R12 VDD12 VSS {p12_r}

* drain and gate: peak 2.5 V, gate 0.3..1.3 V, drain 0.1 V at the gate's rise
Vdrain drain VSS pulse(0.1 2.5 205p 100p 100p 1p 409.836p)
Vgate gate VSS pulse(0.3 1.3 0 40p 40p 164.836p 409.836p)

* test pin: VDET until the mux turns, then VREP
Vtest TEST VSS pwl(0 {vdet} 45.6n {vdet} 45.7n {vrep})
.ends pa_core
