* ---------------------------------------------------------------------------
* load_coils.spice  coils of the Class-E load network and the trap's return
* ---------------------------------------------------------------------------
* The generated coil models (circuit/coils) between the terminals that
* load_caps' pins face; load_net joins the two.
.subckt load_coils DRAIN SERIES MATCH OUT TRAP VDRAIN VSS

* feed coil, 3.9 nH (4.5 nH effective): part of the drain's resonance (q 0.7
* with the 2 pF on the extracted drain); 30 um track keeps the DC drop near 40 mV
XL1 VDRAIN DRAIN VSS coil_feed

* series branch: L2 1.85 nH with C2 15.1 pF (load_caps) leave about +16 ohm of
* excess reactance at 2.44 GHz, chosen in simulation for efficiency against the
* extracted drain capacitance (doc/failures.md, the network retune)
XL2 DRAIN SERIES VSS coil_series

* low-pass pi from 50 ohm down to about 18 ohm less the coils' loss:
* Cp at MATCH, Lm, and the shunt arm at OUT. Cp and Lm take H3 and H5 to
* under -38 dBc (the arm alone is inductive above 2f and passed them)
XLm MATCH OUT VSS coil_match

* shunt arm, series resonant near 4.9 GHz (Cm with Lt and 50 pH of return
* path), the middle of the second-harmonic band; at 2.44 GHz it is the pi's
* output capacitance
XLt TRAP TRAP_RETURN VSS coil_trap
* return path from Lt to the ground plane, estimate: 50 um of wide TopMetal2 and its via stack
Lret TRAP_RETURN VSS 50p
.ends load_coils
