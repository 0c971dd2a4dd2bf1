* ---------------------------------------------------------------------------
* load_net.spice  Class-E load network, pi match, H2 trap, decoupling
* ---------------------------------------------------------------------------
* The coils (load_coils, generated models) and every capacitor (load_caps,
* drawn by layout/load_caps.py), joined at the coils' terminals. Not a cell of
* its own: signoff reaches load_caps through this file and simulates it from
* its extraction, which it does not do for a cell inside another cell.
.include load_coils.spice
.include load_caps.spice

.subckt load_net DRAIN OUT VDRAIN VSS
* L1 VDRAIN-DRAIN, L2 DRAIN-SERIES, Lm MATCH-OUT, Lt TRAP to VSS through its return
Xcoils DRAIN SERIES MATCH OUT TRAP VDRAIN VSS load_coils
* C1 DRAIN, C2 SERIES-MATCH, Cp MATCH, Cm OUT-TRAP, the decoupling on VDRAIN
Xcaps  DRAIN SERIES MATCH OUT TRAP VDRAIN VSS load_caps
.ends load_net
