* ---------------------------------------------------------------------------
* switch.spice  Class-E switch, thick-oxide NMOS unit cells
* ---------------------------------------------------------------------------
.subckt switch D G S
* 32 unit cells of 10 fingers x 9 um, L 0.45 um (the hv device's shortest): W 2880 um.
* W: Ron 1.5 ohm with a 1.25 V gate at tt (switch_rc), under an eighth of the network's
* RL 12.5 ohm, for 6 dBm at ss_hot where Ron is 2.3 ohm. Its Coss (1.17 pF at 0.8 V,
* 1.46 pF as drawn with its wiring, extracted) is most of C1, so W is bounded by the
* shunt capacitance that the network at RL 12.5 ohm takes.
* 9 um fingers: the cell is 8.6 x 9 um, so 32 cells tile as 4 rows of 8 under the drain
* and source straps on the thick metals (layout/switch.py, UNIT_W_UM).
* 32 instances, not one: the model gives each instance a fixed gate resistance of about
* 35 ohm, so the count of instances sets the gate delay (one 320-finger instance turns on
* about 110 ps late). Bulk is S: the drawn guard ring and substrate ties are on S.
XM1 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM2 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM3 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM4 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM5 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM6 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM7 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM8 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM9 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM10 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM11 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM12 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM13 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM14 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM15 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM16 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM17 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM18 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM19 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM20 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM21 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM22 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM23 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM24 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM25 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM26 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM27 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM28 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM29 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM30 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM31 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
XM32 D G S S sg13_hv_nmos w=90u l=0.45u ng=10
.ends switch
