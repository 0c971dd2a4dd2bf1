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

.subckt pa_core RFIN RFOUT TEST VDRAIN VDD12 VSS DRV_EN0 DRV_EN1 DRV_EN2 DRV_EN3
+ BIAS_EN0 BIAS_EN1 BIAS_EN2 BIAS_EN3 DET_EN TM_ON TM_SEL

* drive chain: drv_front is shared and runs with slice 0's drive enable; drv_last and
* gate_bias have one slice a switch slice (7, 3, 6 and 16 cells)
Xfront  RFIN DRV_EN0 FRONT VDD12 VSS drv_front
Xlast   FRONT DRV_EN0 DRV_EN1 DRV_EN2 DRV_EN3 DRV_OUT0 DRV_OUT1 DRV_OUT2 DRV_OUT3 VDD12 VSS drv_last
Xbias   DRV0 DRV1 DRV2 DRV3 GATE0 GATE1 GATE2 GATE3 BIAS_EN0 BIAS_EN1 BIAS_EN2 BIAS_EN3 VDD12 VSS gate_bias

* power stage
Xswitch SWITCH_D GATE0 GATE1 GATE2 GATE3 SWITCH_S switch
Xnet    DRAIN RFOUT VDRAIN VSS load_net

* estimated metal resistance (the drawn blocks are extracted for capacitance only):
* sheet resistance times squares, 27 C (TopMetal1 18, TopMetal2 11 mohm/sq)
* drv_last OUT_k to its Cc: the block's own output path (layout/drv_last.py's estimate: the
* mean of the output stage's drain straps, its risers and the TopMetal2 track to the block's
* edge: 0.38, 0.66, 0.33 and 0.087 ohm for slices 0 to 3) and the run to Cc, TopMetal1 20 um x
* 100 um for the whole driver (0.09 ohm), each slice's at its share of the width
* (0.09 x 32/cells)
Rrun_drv0   DRV_OUT0 DRV0      {0.79*strap}
Rrun_drv1   DRV_OUT1 DRV1      {1.62*strap}
Rrun_drv2   DRV_OUT2 DRV2      {0.81*strap}
Rrun_drv3   DRV_OUT3 DRV3      {0.27*strap}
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
* GATE0..3: 100 um of Metal3 from each Cc to the switch's gate port, about 20 fF each
Cwire_gate0 GATE0 VSS 20f
Cwire_gate1 GATE1 VSS 20f
Cwire_gate2 GATE2 VSS 20f
Cwire_gate3 GATE3 VSS 20f
* DRAIN: the TopMetal2 run from the switch's D port to C1 and the coils
Cwire_drain DRAIN VSS 30f
* RFOUT: run from the network to the pad (the pad itself is in the bench)
Cwire_out   RFOUT VSS 40f
* TEST: run from the test mux's TEST port to the pad (the tester itself is in the bench)
Cwire_test  TEST VSS 50f
.ends pa_core
