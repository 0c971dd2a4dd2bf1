* regroup_grid_schematic.spice  a 3-finger pmos whose w/ng is off the kit's 5 nm grid
.subckt thirds D G S
XP D G S S sg13_lv_pmos w=16u l=0.13u ng=3
.ends thirds
