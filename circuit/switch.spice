* ---------------------------------------------------------------------------
* switch.spice  Class-E switch, thick-oxide NMOS unit cells
* ---------------------------------------------------------------------------
.subckt switch D G S
* 24 unit cells of 10 fingers x 10 um, L 0.45 um (the hv device's shortest): W 2400 um,
* Ron about 1.6 ohm with a 1.27 V gate at tt and 2.3 ohm at ss_hot; Coss about 1 pF is
* the whole of C1 but 0.15 pF, with the low QL and the 5 nH feed.
* The cells are separate instances as drawn, because the model gives each instance a fixed
* 35 ohm gate resistance: one 240-finger instance would turn on about 100 ps late.
XM1 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM2 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM3 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM4 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM5 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM6 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM7 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM8 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM9 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM10 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM11 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM12 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM13 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM14 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM15 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM16 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM17 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM18 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM19 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM20 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM21 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM22 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM23 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
XM24 D G S S sg13_hv_nmos w=100u l=0.45u ng=10
.ends switch
