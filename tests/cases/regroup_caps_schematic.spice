* regroup_caps_schematic.spice  a block of MIM capacitors alone, no MOS
.subckt caps A B VSS
* two MIMs in series, A to B through the middle node
XC1 A mid cap_cmim w=20u l=20u
XC2 mid B cap_cmim w=20u l=20u
XC3 B VSS cap_cmim w=10u l=10u
.ends caps
