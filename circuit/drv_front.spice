* ---------------------------------------------------------------------------
* drv_front.spice  driver input gate and first inverter
* ---------------------------------------------------------------------------
.subckt drv_front IN EN OUT VDD12 VSS

* input NAND2, OUT low while EN is low
* About 30 fF on IN. P/N ratios of this and the next three stages are set
* apart from the edge-balanced 2.4 to centre the gate duty at 50%.
XM1 nand IN  VDD12 VDD12 sg13_lv_pmos w=17u l=0.13u ng=4
XM2 nand EN  VDD12 VDD12 sg13_lv_pmos w=17u l=0.13u ng=4
XM3 nand IN  mid   VSS   sg13_lv_nmos w=12u l=0.13u ng=3
XM4 mid  EN  VSS   VSS   sg13_lv_nmos w=12u l=0.13u ng=3

* inverter, 3.5x the NAND
XM5 OUT nand VDD12 VDD12 sg13_lv_pmos w=48u l=0.13u ng=12
XM6 OUT nand VSS   VSS   sg13_lv_nmos w=23u l=0.13u ng=5
.ends drv_front
