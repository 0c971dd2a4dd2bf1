* ---------------------------------------------------------------------------
* load_caps.spice  capacitors of the Class-E load network (drawn: layout/load_caps.py)
* ---------------------------------------------------------------------------
* Every MIM capacitor of load_net, one pin for each coil terminal and the rails.
* Top plate first (TopMetal1), bottom plate (Metal5) second. The bottom plates'
* and wires' capacitance comes from the extraction, not from estimates here.
.subckt load_caps DRAIN SERIES MATCH OUT TRAP VDRAIN VSS

* C1: the extracted switch's 1.45 pF Coss, its 167 fF to the gate, the coils'
* ports and the drain run make about 2 pF; 0.49 pF more holds the drain under
* 3.0 V into a 3:1 load at ff_cold (3.20 V without it, 2.73 V with it) and
* gains a point of efficiency at ss_hot
XC1 DRAIN VSS cap_cmim w=18u l=18u

* C2 15.1 pF with L2 1.85 nH leaves about +16 ohm of excess reactance at
* 2.44 GHz, chosen in simulation for efficiency against the extracted drain
* capacitance (doc/failures.md, the network retune); two halves under the
* kit's 5625 um2 limit for one MIM; bottom plates on MATCH, the 18 ohm side,
* so that SERIES, the high-swing node, sees only its top plates' wiring
XC2a SERIES MATCH cap_cmim w=71u l=71u
XC2b SERIES MATCH cap_cmim w=71u l=71u

* Cp, the pi's input capacitor at MATCH (low-pass pi from 50 ohm down to about
* 18 ohm less the coils' loss); with Lm it takes H3 and H5 under -38 dBc. The
* network was tuned with 2.25 pF on MATCH (Cp 1.95 pF, 36 um, and 302 fF
* estimated for C2's bottom plates); the drawn block has 105 fF there, so Cp
* is 37.8 um, 2.15 pF (without it the trap's rejection at ff_cold falls from
* 23.1 to 21.0 dB); its bottom plate is on VSS
XCp MATCH VSS cap_cmim w=37.8u l=37.8u

* Cm 0.69 pF, the shunt arm's capacitor: series resonant near 4.9 GHz with Lt
* and 50 pH of return path, the middle of the second-harmonic band; at
* 2.44 GHz it is the pi's output capacitance; bottom plate on TRAP
XCm OUT TRAP cap_cmim w=21.5u l=21.5u

* drain rail decoupling, 4 x 5.4 pF
XCdec1 VDRAIN VSS cap_cmim w=60u l=60u
XCdec2 VDRAIN VSS cap_cmim w=60u l=60u
XCdec3 VDRAIN VSS cap_cmim w=60u l=60u
XCdec4 VDRAIN VSS cap_cmim w=60u l=60u
.ends load_caps
