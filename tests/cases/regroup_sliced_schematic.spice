* regroup_sliced_schematic.spice  three drawn 4-finger hv cells in two slices, gates G0 and G1
.subckt sliced D G0 G1 S
XA D G0 S S sg13_hv_nmos w=36u l=0.45u ng=4
XB D G0 S S sg13_hv_nmos w=36u l=0.45u ng=4
XC D G1 S S sg13_hv_nmos w=36u l=0.45u ng=4
.ends sliced
