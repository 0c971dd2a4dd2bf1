* ---------------------------------------------------------------------------
* det_core_stub.spice  ideal detector with a set gain error at each step
* ---------------------------------------------------------------------------
* Test input of the det_core bench's measurements only; never part of the product.
* VDET - VREP is kgain times the step's amplitude times its gain factor; the step
* times t1..t4 are the bench's own parameters.
.param kgain=-0.35 g055=1.0 g065=1.0 g075=1.0 g085=1.0 g095=1.0
.subckt detector RFOUT VDET VREP DET_EN VDD12 VSS
Bvrep VREP VSS v = 0.6
Bvdet VDET VSS v = 0.6 + kgain*(time < t1 ? 0.55*g055 : time < t2 ? 0.65*g065 : time < t3 ? 0.75*g075 : time < t4 ? 0.85*g085 : 0.95*g095)
.ends detector
