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

* strap = 1 keeps the estimated metal resistance below; a bench may take it out with a small value
.param strap=1

.subckt pa_core RFIN RFOUT TEST VDRAIN VDD12 VSS DRV_EN BIAS_EN DET_EN TM_ON TM_SEL

* drive chain
Xfront  RFIN DRV_EN FRONT VDD12 VSS drv_front
Xlast   FRONT DRV_OUT VDD12 VSS drv_last
Xbias   DRV GATE BIAS_EN VDD12 VSS gate_bias

* power stage
Xswitch SWITCH_D GATE SWITCH_S switch
Xnet    DRAIN RFOUT VDRAIN VSS load_net

* estimated metal resistance (the drawn blocks are extracted for capacitance only):
* sheet resistance times squares, 27 C (TopMetal1 18, TopMetal2 11 mohm/sq)
* drv_last OUT to Cc: 0.34 ohm = the block's Metal3 output, 12.8 um x 4.5 um, 0.35 sq at
* 88 mohm/sq (0.031); the run to Cc, TopMetal1 20 um x 100 um, 5 sq at 18 mohm/sq (0.09); and the
* mean of the output stage's own drain straps, 0.36 ohm on the P side and 0.08 on the N side
* (layout/drv_last.py's estimate: current collected along the 117 um strap)
Rrun_drv    DRV_OUT  DRV       {0.34*strap}
* switch drain straps and the cells' Metal1 strips, from layout/switch.py's own estimate
Rstrap_d    SWITCH_D DRAIN_RUN {0.04*strap}
* switch source straps and the cells' Metal1 strips, the same
Rstrap_s    SWITCH_S VSS       {0.04*strap}
* drain run from the switch's D port to C1, L1 and L2: TopMetal2, 20 um wide, 100 um long, 5 sq
Rrun_drain  DRAIN_RUN DRAIN    {0.055*strap}

* test mode
Xdet    RFOUT VDET VREP DET_EN VDD12 VSS detector
Xmux    VDET VREP TEST TM_ON TM_SEL VDD12 VSS test_mux

* estimated wire loads of the runs between blocks (inside a drawn block the extraction has them)
* GATE: 100 um of Metal3 from Cc to the switch's gate port
Cwire_gate  GATE  VSS 20f
* DRAIN: the TopMetal2 run from the switch's D port to C1 and the coils
Cwire_drain DRAIN VSS 30f
* RFOUT: run from the network to the pad (the pad itself is in the bench)
Cwire_out   RFOUT VSS 40f
.ends pa_core
