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

* inverter, 4.5x the NAND, so that it drives the four slices' predrivers (505 um on
* IN: 345 um of P and 160 um of N) within a fanout of 5.5; at a fanout of 6.6 DRV swung
* only 0.84 V at ss_cold start-up
* XM5: 5.17 um fingers (62.04 um): 62/12 um is off the layout's 5 nm grid, the next finger up
XM5 OUT nand VDD12 VDD12 sg13_lv_pmos w=62.04u l=0.13u ng=12
XM6 OUT nand VSS   VSS   sg13_lv_nmos w=30u l=0.13u ng=6
.ends drv_front
