* regroup_schematic.spice  two drawn 10-finger hv cells
.subckt pair D G S
XA D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XB D G S S sg13_hv_nmos w=90u l=0.45u ng=10
.ends pair
