* ---------------------------------------------------------------------------
* detector.spice  output peak detector with replica follower
* ---------------------------------------------------------------------------
.subckt detector RFOUT VDET VREP DET_EN VDD12 VSS

* enable inverter
XM1 enable_b DET_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2 enable_b DET_EN VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1

* gate reference, about vdd/24 (50 mV at 1.2 V)
* Kept low so that VDET stays below the mux's mid-rail weak zone at ss_cold.
* The top switch lets the reference fall to VSS when disabled, so start-up
* moves the gates by 50 mV only.
XM3 divider_top enable_b VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1
* R1 drawn as ten straight 23 um bars in series (no bends: the kit's LVS
* reads a bent rppd long)
XR1A divider_top r1_1 VSS rppd w=0.5u l=23u
XR1B r1_1 r1_2 VSS rppd w=0.5u l=23u
XR1C r1_2 r1_3 VSS rppd w=0.5u l=23u
XR1D r1_3 r1_4 VSS rppd w=0.5u l=23u
XR1E r1_4 r1_5 VSS rppd w=0.5u l=23u
XR1F r1_5 r1_6 VSS rppd w=0.5u l=23u
XR1G r1_6 r1_7 VSS rppd w=0.5u l=23u
XR1H r1_7 r1_8 VSS rppd w=0.5u l=23u
XR1I r1_8 r1_9 VSS rppd w=0.5u l=23u
XR1J r1_9 reference VSS rppd w=0.5u l=23u
XR2 reference VSS VSS rppd w=1u l=19u
XC1 reference VSS cap_cmim w=10u l=20u

* capacitive tap, 1/2 of the cmim pair; the follower's gate brings K to about 0.35
* Load on RFOUT under 100 fF. Bottom plate of the tap on RFOUT, so its
* substrate capacitance loads the 50 ohm side and not the divider.
XC2 gate RFOUT cap_cmim w=10u l=10u
XC3 gate VSS cap_cmim w=10u l=9u
* 10 kohm: 46x the tap reactance, 3 ns with the tap capacitance
* drawn as two 19 um bars in series
XR3A reference r3_1 VSS rppd w=1u l=19u
XR3B r3_1 gate VSS rppd w=1u l=19u

* replica gate, filtered again from the reference
XR4 reference replica_gate VSS rppd w=1u l=19u
XC4 replica_gate VSS cap_cmim w=10u l=10u

* follower and replica: equal pmos, each bulk in its own n-well on its source
* A pmos is used so that the body tie gives unity gain, free of the slope
* factor, which an nmos on the common substrate would put into K.
* 5 um fingers: wider fingers of this model lose drive.
* Each is drawn as two halves of 4 fingers, common centroid (XM4A XM5A XM5B
* XM4B), each half in its own n-well with a shorted dummy finger at each end.
XM4A VSS gate VDET VDET sg13_lv_pmos w=20u l=0.13u ng=4
XM4B VSS gate VDET VDET sg13_lv_pmos w=20u l=0.13u ng=4
XM5A VSS replica_gate VREP VREP sg13_lv_pmos w=20u l=0.13u ng=4
XM5B VSS replica_gate VREP VREP sg13_lv_pmos w=20u l=0.13u ng=4

* hold capacitors, 0.75 pF: small beside the tester's 1 pF for fast settling
XC5 VDET VSS cap_cmim w=20u l=25u
XC6 VREP VSS cap_cmim w=20u l=25u

* current reference, about 50 uA a unit at 1.2 V
* XM6 and the twelve units below are equal and drawn in one interdigitated
* row, one n-well on VDD12: R F R R R R XM6 F R R F R R (F: follower unit,
* R: replica unit; F and R share the diode's centroid), a shorted dummy
* finger at each end.
XM6 mirror mirror VDD12 VDD12 sg13_lv_pmos w=20u l=0.5u ng=4
* drawn as two 25 um bars in series
XR5A mirror r5_1 VSS rppd w=1u l=25u
XR5B r5_1 reference_sink VSS rppd w=1u l=25u
XM7 reference_sink DET_EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
* mirror held off when disabled
XM8 mirror DET_EN VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1

* follower current I0: three units, 150 uA, set by the mux settling time
XM9 VDET mirror VDD12 VDD12 sg13_lv_pmos w=20u l=0.5u ng=4
XM10 VDET mirror VDD12 VDD12 sg13_lv_pmos w=20u l=0.5u ng=4
XM11 VDET mirror VDD12 VDD12 sg13_lv_pmos w=20u l=0.5u ng=4

* replica current N*I0: nine units
* N = 3, not 4: the follower conducts at its tips in moderate inversion,
* where N = 4 overcompensates the deficit and N = 3 keeps K flat over A.
XM12 VREP mirror VDD12 VDD12 sg13_lv_pmos w=20u l=0.5u ng=4
XM13 VREP mirror VDD12 VDD12 sg13_lv_pmos w=20u l=0.5u ng=4
XM14 VREP mirror VDD12 VDD12 sg13_lv_pmos w=20u l=0.5u ng=4
XM15 VREP mirror VDD12 VDD12 sg13_lv_pmos w=20u l=0.5u ng=4
XM16 VREP mirror VDD12 VDD12 sg13_lv_pmos w=20u l=0.5u ng=4
XM17 VREP mirror VDD12 VDD12 sg13_lv_pmos w=20u l=0.5u ng=4
XM18 VREP mirror VDD12 VDD12 sg13_lv_pmos w=20u l=0.5u ng=4
XM19 VREP mirror VDD12 VDD12 sg13_lv_pmos w=20u l=0.5u ng=4
XM20 VREP mirror VDD12 VDD12 sg13_lv_pmos w=20u l=0.5u ng=4

* wiring and bottom plates: drawn (layout/detector.py); extraction brings them
.ends detector
