* ---------------------------------------------------------------------------
* gate_bias.spice  coupling capacitor, replica bias, drive-loss pull-down
* ---------------------------------------------------------------------------
.subckt gate_bias DRV GATE BIAS_EN VDD12 VSS

* coupling capacitor, 3 x 5.95 pF, about 8x the switch gate
* MINUS is the bottom plate (Metal5): it goes on DRV, the driven side
XC1 GATE DRV cap_cmim w=63u l=63u
XC2 GATE DRV cap_cmim w=63u l=63u
XC5 GATE DRV cap_cmim w=63u l=63u
* bottom plate to substrate, estimate (3% of Cc)
Cbottom DRV VSS 540f

* gate bias from a diode-connected replica of the switch: Vb = Vth + 0.25 V,
* about 0.8 V, so the gate's low level tracks the switch's own threshold
* and Vb does not fall with the 1.2 V rail at the slow corners
* The top switch follows BIAS_EN and the drive detector together, so the
* pull-down never fights the bias after a loss of drive.
XM1 top  off VDD12 VDD12 sg13_lv_pmos w=180u l=0.13u ng=36
* 2.7 mA: 150 ohm with the switch on, so Cc charges in a few ns at start-up
XR1 top  vbias VSS rppd w=8u l=4.3u
* replica, 450 um at L 0.45 um: 1/gm about 45 ohm
XM11 vbias vbias VSS VSS sg13_hv_nmos w=450u l=0.45u ng=45
* 2 pF holds vbias against the gate's RF through the series resistor
XC6 vbias VSS cap_cmim w=36.5u l=36.5u
* series resistor, about 50 ohm: Rth(Cc+Cg) about 2 ns settled, 4 ns at start-up
XR2 vbias GATE VSS rppd w=8u l=1.5u

* drive detector: a switched-capacitor charge pump into a leaky hold node
* While DRV is high the bucket charges to VDD12; while DRV is low it shares its
* charge with the hold node. Both phases are needed, so the hold node falls when
* the drive stops high or low. The pump's current, Cb VDD12 f, does not depend
* on DRV's swing, which is only 0.9 V at ss_cold start-up while the pull-downs
* hold the gate; the hold level is VDD12 Cb f R / (1 + Cb f R), 0.8 V at 1.08 V.
XM2 drvb DRV VDD12 VDD12 sg13_lv_pmos w=3u l=0.13u ng=1
XM3 drvb DRV VSS   VSS   sg13_lv_nmos w=3u l=0.13u ng=1
* bucket, 50 fF
XC3 bucket VSS cap_cmim w=5.8u l=5.8u
XM4 bucket drvb VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1
XM5 hold   DRV  bucket VDD12 sg13_lv_pmos w=2u l=0.13u ng=1

* hold 50 fF, 25 kohm: 1.25 ns when the drive stops high, 2.5 ns with the
* bucket when it stops low
XC4 hold VSS cap_cmim w=5.8u l=5.8u
XR3 hold VSS VSS rppd w=0.5u l=48u

* off = NAND(hold, BIAS_EN), buffered; threshold about 0.5 V
XM6 off_n hold    VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1
XM7 off_n BIAS_EN VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1
XM8 off_n hold    nmid  VSS   sg13_lv_nmos w=8u l=0.13u ng=2
XM9 nmid  BIAS_EN VSS   VSS   sg13_lv_nmos w=8u l=0.13u ng=2
* two inverters: a sharp edge into the 0.75 pF of the pull-down and top-switch gates
XM15 off_b off_n VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1
XM16 off_b off_n VSS   VSS   sg13_lv_nmos w=2u l=0.13u ng=1
XM17 off   off_b VDD12 VDD12 sg13_lv_pmos w=16u l=0.13u ng=4
XM18 off   off_b VSS   VSS   sg13_lv_nmos w=8u l=0.13u ng=2

* gate pull-down, hv: GATE swings -0.2..1.5 V
* 3 x 80 um: Cc and the bias capacitor discharge with about 2.5 ns at ss_hot
XM10 GATE off VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8
XM12 GATE off VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8
XM13 GATE off VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8
* vbias pull-down: empties the 2 pF bias capacitor at once, so that the gate
* pull-downs do not fight the replica through the series resistor
XM14 vbias off VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
.ends gate_bias
