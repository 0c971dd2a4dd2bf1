* regroup_sliced_flat.spice  hand-written flat netlist of the sliced cells: the two slices'
* fingers interleaved, X6 (G1) drawn reversed
.subckt sliced D G0 G1 S
X0 D G0 S S sg13_hv_nmos ad=1.70p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X1 D G1 S S sg13_hv_nmos ad=1.71p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X2 D G0 S S sg13_hv_nmos ad=1.72p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X3 D G0 S S sg13_hv_nmos ad=1.73p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X4 D G1 S S sg13_hv_nmos ad=1.74p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X5 D G0 S S sg13_hv_nmos ad=1.75p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X6 S G1 D S sg13_hv_nmos ad=2.50p pd=12.0u as=1.00p ps=5.0u w=9u l=0.45u pre_layout=0
X7 D G0 S S sg13_hv_nmos ad=1.77p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X8 D G0 S S sg13_hv_nmos ad=1.78p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X9 D G1 S S sg13_hv_nmos ad=1.79p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X10 D G0 S S sg13_hv_nmos ad=1.80p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
X11 D G0 S S sg13_hv_nmos ad=1.81p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u pre_layout=0
C0 D G0 0.09p
C1 D G1 0.05p
C2 G0 G1 0.01p
C3 D S 0.13p
.ends sliced
