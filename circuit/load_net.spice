* ---------------------------------------------------------------------------
* load_net.spice  Class-E load network, pi match, H2 trap, decoupling
* ---------------------------------------------------------------------------
.subckt load_net DRAIN OUT VDRAIN VSS

* feed coil, 3.9 nH (4.5 nH effective): part of the drain's resonance (q 0.7
* with the 2 pF on the extracted drain); 30 um track keeps the DC drop near 40 mV
XL1 VDRAIN DRAIN VSS coil_feed

* C1: the extracted switch's 1.45 pF Coss, its 167 fF to the gate, the coils'
* ports and the drain run make about 2 pF; 0.49 pF more holds the drain under
* 3.0 V into a 3:1 load at ff_cold (3.20 V without it, 2.73 V with it) and
* gains a point of efficiency at ss_hot
XC1 DRAIN VSS cap_cmim w=18u l=18u

* series branch: L2 1.85 nH and C2 15.1 pF leave about +16 ohm of excess
* reactance at 2.44 GHz, chosen in simulation for efficiency against the
* extracted drain capacitance (doc/failures.md, the network retune)
XL2 DRAIN SERIES VSS coil_series
XC2a SERIES MATCH cap_cmim w=71u l=71u
XC2b SERIES MATCH cap_cmim w=71u l=71u
* C2 bottom plates on MATCH, estimated at 2% of C2
Cbot_c2 MATCH VSS 302f

* low-pass pi from 50 ohm down to about 18 ohm less the coils' loss:
* Cp at MATCH, Lm, and the shunt arm at OUT. Cp and Lm take H3 and H5 to
* under -38 dBc (the arm alone is inductive above 2f and passed them)
* Cp 1.94 pF; its bottom plate is on VSS
XCp MATCH VSS cap_cmim w=36u l=36u
XLm MATCH OUT VSS coil_match
* shunt arm, series resonant near 4.9 GHz (Cm with Lt and 50 pH of return
* path), the middle of the second-harmonic band; at 2.44 GHz it is the pi's
* output capacitance
XCm OUT TRAP cap_cmim w=21.5u l=21.5u
* Cm bottom plate on TRAP, estimated at 2% of Cm
Cbot_cm TRAP VSS 14f
XLt TRAP TRAP_RETURN VSS coil_trap
* return path from Lt to the ground plane, estimate: 50 um of wide TopMetal2 and its via stack
Lret TRAP_RETURN VSS 50p

* drain rail decoupling, 4 x 5.4 pF
XCdec1 VDRAIN VSS cap_cmim w=60u l=60u
XCdec2 VDRAIN VSS cap_cmim w=60u l=60u
XCdec3 VDRAIN VSS cap_cmim w=60u l=60u
XCdec4 VDRAIN VSS cap_cmim w=60u l=60u
.ends load_net
