* ---------------------------------------------------------------------------
* detector_stub.spice  ideal detector and mux with a set gain error
* ---------------------------------------------------------------------------
* Test input of the det_transfer bench's measurements only; never part of the product.
* The gain is kgain times (g055, g075, g095) at the bench's three amplitudes;
* offset is VDET - VREP with no RF (the floor).
.param kgain=-0.3513 g055=1.0 g075=1.0 g095=1.0 offset=0
.param gsel={amp < 0.6 ? g055 : (amp < 0.8 ? g075 : g095)}
.subckt detector RFOUT VDET VREP DET_EN VDD12 VSS
Bvrep VREP VSS v = 0.6*v(DET_EN)/1.2
Bvdet VDET VSS v = v(VREP) + {kgain*gsel*amp + offset}
.ends detector
.subckt test_mux VDET VREP TEST TM_ON TM_SEL VDD12 VSS
Bmux TEST VSS v = v(TM_SEL) > 0.6 ? v(VDET) : v(VREP)
.ends test_mux
