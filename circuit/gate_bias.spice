* ---------------------------------------------------------------------------
* gate_bias.spice  coupling capacitors, replica bias, bias switches, pull-downs
* ---------------------------------------------------------------------------
* One slice a switch slice (7, 3, 6 and 16 of the switch's 32 cells): each has its own
* Cc and hv pull-down, scaled with its cells from today's 3 x 5.95 pF and 240 um, and its
* own bias branch, so that every slice's gate has today's levels and time constants.
* The drive detector is shared; it runs from slice 0's drive, which is on whenever the
* PA is.
* Drawn in layout/gate_bias.py: each device below is one kit PCell, the replicas XM11_k
* as sized here with the switch cells' length and vertical fingers, each rppd one straight
* bar; the macro simulates the block's extraction (make extract).
.subckt gate_bias DRV0 DRV1 DRV2 DRV3 GATE0 GATE1 GATE2 GATE3 BIAS_EN0 BIAS_EN1 BIAS_EN2 BIAS_EN3 VDD12 VSS

* coupling capacitors, about 8x each slice's gate; 372 um2 of MIM a switch cell
* MINUS is the bottom plate (Metal5): it goes on DRV, the driven side
* slice 0, 7 cells: 3.9 pF
XC01 GATE0 DRV0 cap_cmim w=51u l=51u
* slice 1, 3 cells: 1.7 pF
XC11 GATE1 DRV1 cap_cmim w=33.4u l=33.4u
* slice 2, 6 cells: 3.3 pF
XC21 GATE2 DRV2 cap_cmim w=47.2u l=47.2u
* slice 3, 16 cells: 8.9 pF
XC31 GATE3 DRV3 cap_cmim w=54.6u l=54.6u
XC32 GATE3 DRV3 cap_cmim w=54.6u l=54.6u
* (the bottom plates' capacitance to the substrate, and every wire's, comes from the
* drawn block's extraction, layout/gate_bias.py)

* gate bias from a diode-connected replica of the switch: Vb = Vth + 0.25 V,
* about 0.8 V, so the gate's low level tracks the switch's own threshold
* and Vb does not fall with the 1.2 V rail at the slow corners.
* One branch a slice, each today's branch (180 um top switch, 150 ohm, 450 um replica,
* 2 pF, 50 ohm) scaled by its replica's share of 450 um (100, 40, 80 and 230 um), so that
* every slice's vbias sits at today's current density and its gate settles with today's
* time constant. Each top switch follows its slice's bias enable and the drive detector
* together, so the pull-downs never fight a bias after a loss of drive, and an off
* slice's branch draws nothing. Not one branch shared through a switch a slice: the hv
* PMOS that such a switch must be (an hv NMOS with a 1.2 V gate passes no 0.8 V) is
* barely on at 0.8 V, rectified the gate's RF (gate means 0.2 V low) and, with a far
* capacitor against that, left slice 3's gate at 0.58 V 11 ns after its enable
* (design failures, entry 32).
* slice 0: 2.7 mA x 100/450 = 0.6 mA
XM1_0 top0 off0 VDD12 VDD12 sg13_lv_pmos w=40u l=0.13u ng=8
XR1_0 top0 vbias0 VSS rppd w=1.78u l=4.3u
XM11_0 vbias0 vbias0 VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
XC6_0 vbias0 VSS cap_cmim w=17.2u l=17.2u
XR2_0 vbias0 GATE0 VSS rppd w=1.78u l=1.5u
XM14_0 vbias0 off0 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
* slice 1: 0.24 mA
XM1_1 top1 off1 VDD12 VDD12 sg13_lv_pmos w=16u l=0.13u ng=3
XR1_1 top1 vbias1 VSS rppd w=0.71u l=4.3u
XM11_1 vbias1 vbias1 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4
XC6_1 vbias1 VSS cap_cmim w=10.9u l=10.9u
XR2_1 vbias1 GATE1 VSS rppd w=0.71u l=1.5u
XM14_1 vbias1 off1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* slice 2: 0.48 mA
XM1_2 top2 off2 VDD12 VDD12 sg13_lv_pmos w=32u l=0.13u ng=6
XR1_2 top2 vbias2 VSS rppd w=1.42u l=4.3u
XM11_2 vbias2 vbias2 VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8
XC6_2 vbias2 VSS cap_cmim w=15.4u l=15.4u
XR2_2 vbias2 GATE2 VSS rppd w=1.42u l=1.5u
XM14_2 vbias2 off2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
* slice 3: 1.38 mA
XM1_3 top3 off3 VDD12 VDD12 sg13_lv_pmos w=92u l=0.13u ng=18
XR1_3 top3 vbias3 VSS rppd w=4.09u l=4.3u
XM11_3 vbias3 vbias3 VSS VSS sg13_hv_nmos w=230u l=0.45u ng=23
XC6_3 vbias3 VSS cap_cmim w=26.1u l=26.1u
XR2_3 vbias3 GATE3 VSS rppd w=4.09u l=1.5u
XM14_3 vbias3 off3 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
* (each XM14 empties its bias capacitor at once, so that the gate pull-down does not
* fight the replica through the series resistor; 2 pF x the slice's share)

* drive detector: a switched-capacitor charge pump into a leaky hold node
* While DRV0 is high the bucket charges to VDD12; while DRV0 is low it shares its
* charge with the hold node. Both phases are needed, so the hold node falls when
* the drive stops high or low. The pump's current, Cb VDD12 f, does not depend
* on DRV0's swing, which is only 0.9 V at ss_cold start-up while the pull-downs
* hold the gate; the hold level is VDD12 Cb f R / (1 + Cb f R), 0.8 V at 1.08 V.
XM2 drvb DRV0 VDD12 VDD12 sg13_lv_pmos w=3u l=0.13u ng=1
XM3 drvb DRV0 VSS   VSS   sg13_lv_nmos w=3u l=0.13u ng=1
* bucket, 50 fF
XC3 bucket VSS cap_cmim w=5.8u l=5.8u
XM4 bucket drvb VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1
XM5 hold   DRV0 bucket VDD12 sg13_lv_pmos w=2u l=0.13u ng=1

* hold 50 fF, 25 kohm: 1.25 ns when the drive stops high, 2.5 ns with the
* bucket when it stops low
XC4 hold VSS cap_cmim w=5.8u l=5.8u
XR3 hold VSS VSS rppd w=0.5u l=48u

* off_k = NAND(hold, BIAS_EN_k), buffered; threshold about 0.5 V; one a slice
* two inverters each: a sharp edge into the pull-down's and the switch's gates
* (slice 0: 0.75 pF with the top switch and the vbias pull-down; slice 3 about as much)
XM60 offn0 hold     VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1
XM70 offn0 BIAS_EN0 VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1
XM80 offn0 hold     nmid0 VSS   sg13_lv_nmos w=8u l=0.13u ng=2
XM90 nmid0 BIAS_EN0 VSS   VSS   sg13_lv_nmos w=8u l=0.13u ng=2
XM150 offb0 offn0 VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1
XM160 offb0 offn0 VSS   VSS   sg13_lv_nmos w=2u l=0.13u ng=1
XM170 off0  offb0 VDD12 VDD12 sg13_lv_pmos w=16u l=0.13u ng=4
XM180 off0  offb0 VSS   VSS   sg13_lv_nmos w=8u l=0.13u ng=2
XM61 offn1 hold     VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1
XM71 offn1 BIAS_EN1 VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1
XM81 offn1 hold     nmid1 VSS   sg13_lv_nmos w=8u l=0.13u ng=2
XM91 nmid1 BIAS_EN1 VSS   VSS   sg13_lv_nmos w=8u l=0.13u ng=2
XM151 offb1 offn1 VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1
XM161 offb1 offn1 VSS   VSS   sg13_lv_nmos w=2u l=0.13u ng=1
XM171 off1  offb1 VDD12 VDD12 sg13_lv_pmos w=16u l=0.13u ng=4
XM181 off1  offb1 VSS   VSS   sg13_lv_nmos w=8u l=0.13u ng=2
XM62 offn2 hold     VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1
XM72 offn2 BIAS_EN2 VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1
XM82 offn2 hold     nmid2 VSS   sg13_lv_nmos w=8u l=0.13u ng=2
XM92 nmid2 BIAS_EN2 VSS   VSS   sg13_lv_nmos w=8u l=0.13u ng=2
XM152 offb2 offn2 VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1
XM162 offb2 offn2 VSS   VSS   sg13_lv_nmos w=2u l=0.13u ng=1
XM172 off2  offb2 VDD12 VDD12 sg13_lv_pmos w=16u l=0.13u ng=4
XM182 off2  offb2 VSS   VSS   sg13_lv_nmos w=8u l=0.13u ng=2
XM63 offn3 hold     VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1
XM73 offn3 BIAS_EN3 VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1
XM83 offn3 hold     nmid3 VSS   sg13_lv_nmos w=8u l=0.13u ng=2
XM93 nmid3 BIAS_EN3 VSS   VSS   sg13_lv_nmos w=8u l=0.13u ng=2
XM153 offb3 offn3 VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1
XM163 offb3 offn3 VSS   VSS   sg13_lv_nmos w=2u l=0.13u ng=1
XM173 off3  offb3 VDD12 VDD12 sg13_lv_pmos w=16u l=0.13u ng=4
XM183 off3  offb3 VSS   VSS   sg13_lv_nmos w=8u l=0.13u ng=2

* gate pull-downs, hv: a gate swings -0.5..1.5 V; today's 240 um scaled, 10 um fingers:
* Cc and the bias resistor's end discharge with about 2.5 ns at ss_hot, and an off
* slice's gate stays under the switch's threshold against the drain's Cgd kick
XM100 GATE0 off0 VSS VSS sg13_hv_nmos w=60u l=0.45u ng=6
XM101 GATE1 off1 VSS VSS sg13_hv_nmos w=30u l=0.45u ng=3
XM102 GATE2 off2 VSS VSS sg13_hv_nmos w=50u l=0.45u ng=5
XM103 GATE3 off3 VSS VSS sg13_hv_nmos w=120u l=0.45u ng=12
.ends gate_bias
