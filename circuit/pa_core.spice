* ---------------------------------------------------------------------------
* pa_core.spice  anaverra analog top: driver, switch, network, detector
* ---------------------------------------------------------------------------
.include drv_front.spice
.include drv_last.spice
.include gate_bias.spice
.include switch.spice
.include load_net.spice
.include detector.spice
.include test_mux.spice

.subckt pa_core RFIN RFOUT TEST VDRAIN VDD12 VSS DRV_EN BIAS_EN DET_EN TM_ON TM_SEL

* drive chain
Xfront  RFIN DRV_EN FRONT VDD12 VSS drv_front
Xlast   FRONT DRV VDD12 VSS drv_last
Xbias   DRV GATE BIAS_EN VDD12 VSS gate_bias

* power stage
Xswitch DRAIN GATE VSS switch
Xnet    DRAIN RFOUT VDRAIN VSS load_net

* test mode
Xdet    RFOUT VDET VREP DET_EN VDD12 VSS detector
Xmux    VDET VREP TEST TM_ON TM_SEL VDD12 VSS test_mux

* estimated wire loads
* GATE: 250 um of Metal3 strap from Cc to the switch fingers
Cwire_gate  GATE  VSS 40f
* DRAIN: TopMetal strap over the switch and the run to C1 and the coils
Cwire_drain DRAIN VSS 60f
* RFOUT: run from the network to the pad (the pad itself is in the bench)
Cwire_out   RFOUT VSS 40f
.ends pa_core
