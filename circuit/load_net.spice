* ---------------------------------------------------------------------------
* load_net.spice  Class-E load network, H2 trap and rail decoupling
* ---------------------------------------------------------------------------
.subckt load_net DRAIN OUT VDRAIN VSS

* feed coil, 5 nH (6.2 nH effective): 30 um track keeps the DC drop near 60 mV
XL1 VDRAIN DRAIN VSS coil_feed

* C1: the switch's 1 pF Coss and the feed coil's end make the rest
XC1 DRAIN VSS cap_cmim w=10u l=10u

* series resonator, QL 1.5 at RL 15 ohm; C2 at 0.75 of the calculator's
* value, retuned in simulation for efficiency at tt and ss_hot
XL2 DRAIN SERIES VSS coil_series
XC2a SERIES MATCH cap_cmim w=55.9u l=55.9u
XC2b SERIES MATCH cap_cmim w=55.9u l=55.9u
* C2 bottom plates on MATCH, estimated at 2% of C2
Cbot_c2 MATCH VSS 188f

* L-network from 50 ohm down to RL less the coils' loss, shunt arm
* resonant at 4.88 GHz (Cm with Lt) to short the second harmonic
XLm MATCH OUT VSS coil_match
XCm OUT TRAP cap_cmim w=33u l=33u
* Cm bottom plate on TRAP, estimated at 2% of Cm
Cbot_cm TRAP VSS 33f
XLt TRAP VSS VSS coil_trap

* drain rail decoupling, 4 x 5.4 pF
XCdec1 VDRAIN VSS cap_cmim w=60u l=60u
XCdec2 VDRAIN VSS cap_cmim w=60u l=60u
XCdec3 VDRAIN VSS cap_cmim w=60u l=60u
XCdec4 VDRAIN VSS cap_cmim w=60u l=60u
.ends load_net
