* regroup_flat.spice  hand-written flat netlist of two 10-finger hv cells
.subckt pair D G S
X0 D G S S sg13_hv_nmos ad=1.71p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X1 D G S S sg13_hv_nmos ad=1.72p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X2 D G S S sg13_hv_nmos ad=1.73p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X3 S G D S sg13_hv_nmos ad=2.50p pd=12.0u as=1.0p ps=5.0u w=9u l=0.45u pre_layout=0
X4 D G S S sg13_hv_nmos ad=1.75p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X5 D G S S sg13_hv_nmos ad=1.76p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X6 D G S S sg13_hv_nmos ad=1.77p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X7 D G S S sg13_hv_nmos ad=1.78p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X8 S G D S sg13_hv_nmos ad=2.50p pd=12.0u as=1.0p ps=5.0u w=9u l=0.45u pre_layout=0
X9 D G S S sg13_hv_nmos ad=1.80p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X10 D G S S sg13_hv_nmos ad=1.81p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X11 D G S S sg13_hv_nmos ad=1.82p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X12 D G S S sg13_hv_nmos ad=1.83p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X13 D G S S sg13_hv_nmos ad=1.84p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X14 S G D S sg13_hv_nmos ad=2.50p pd=12.0u as=1.0p ps=5.0u w=9u l=0.45u pre_layout=0
X15 D G S S sg13_hv_nmos ad=1.86p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X16 D G S S sg13_hv_nmos ad=1.87p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X17 D G S S sg13_hv_nmos ad=1.88p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X18 D G S S sg13_hv_nmos ad=1.89p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X19 D G S S sg13_hv_nmos ad=1.90p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
C0 D G 0.17p
C1 D S 0.26p
C2 G S 0.40p
.ends pair
