* regroup_grid_flat.spice  hand-written flat netlist: the PCell's three 5.33 um fingers
.subckt thirds D G S
X0 D G S S sg13_lv_pmos ad=0.91p pd=5.67u as=1.0p ps=11.0u w=5.33u l=0.13u pre_layout=0
X1 S G D S sg13_lv_pmos ad=0.91p pd=5.67u as=0.9p ps=5.67u w=5.33u l=0.13u pre_layout=0
X2 D G S S sg13_lv_pmos ad=0.91p pd=5.67u as=0.9p ps=5.67u w=5.33u l=0.13u pre_layout=0
C0 D G 0.02p
.ends thirds
