* regroup_caps_flat.spice  hand-written extraction of the capacitor block
.subckt caps A B VSS
X0 A mid cap_cmim l=20u w=20u
X1 mid B cap_cmim l=20u w=20u
X2 B VSS cap_cmim l=10u w=10u
Cw0 A VSS 3.1e-15
Cw1 mid VSS 4.2e-15
Cw2 B VSS 1.05e-15
.ends caps
