* ---------------------------------------------------------------------------
* load_net.spice  Class-E load network, H2 trap and rail decoupling
* ---------------------------------------------------------------------------
.subckt load_net DRAIN OUT VDRAIN VSS

* feed coil, 5 nH (6.2 nH effective): 30 um track keeps the DC drop near 60 mV
XL1 VDRAIN DRAIN VSS coil_feed

* C1: the switch's 1 pF Coss and the feed coil's end make the rest
XC1 DRAIN VSS cap_cmim w=10u l=10u

* series resonator, QL 1.5 at RL 12.5 ohm; C2 at 0.65 of the calculator's
* 15 pF (9.75 pF), retuned in simulation for power at ss_hot and a flat band
XL2 DRAIN SERIES VSS coil_series
XC2a SERIES MATCH cap_cmim w=57u l=57u
XC2b SERIES MATCH cap_cmim w=57u l=57u
* C2 bottom plates on MATCH, estimated at 2% of C2
Cbot_c2 MATCH VSS 195f

* L-network from 50 ohm down to RL less the coils' loss, shunt arm
* resonant near 4.88 GHz (Cm with Lt), the middle of the second-harmonic band:
* Cm 1.66 pF sets 4.90 GHz at typical caps with the TRAP node's parasitics
* (the coil's port, Cm's bottom plate) and 50 pH of return path; cmim's
* +-10% moves it to 4.74 and 5.15 GHz
XLm MATCH OUT VSS coil_match
XCm OUT TRAP cap_cmim w=33.3u l=33.3u
* Cm bottom plate on TRAP, estimated at 2% of Cm
Cbot_cm TRAP VSS 33f
XLt TRAP TRAP_RETURN VSS coil_trap
* return path from Lt to the ground plane, estimate: 50 um of wide TopMetal2 and its via stack
Lret TRAP_RETURN VSS 50p

* drain rail decoupling, 4 x 5.4 pF
XCdec1 VDRAIN VSS cap_cmim w=60u l=60u
XCdec2 VDRAIN VSS cap_cmim w=60u l=60u
XCdec3 VDRAIN VSS cap_cmim w=60u l=60u
XCdec4 VDRAIN VSS cap_cmim w=60u l=60u
.ends load_net
