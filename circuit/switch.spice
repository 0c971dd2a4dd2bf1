* ---------------------------------------------------------------------------
* switch.spice  Class-E switch, thick-oxide NMOS unit cells, four thermometer slices
* ---------------------------------------------------------------------------
.subckt switch D G0 G1 G2 G3 S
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
*
* Power steps: four slices, each on its own gate net, added as a thermometer code.
* Cumulative cells 7 / 10 / 16 / 32 (slices of 7, 3, 6 and 16): with the drive and the
* gate bias scaled with the cells, pa at tt gave 3.3 / 5.8 / 8.3 / 10.4 dBm, steps of
* 2.1 to 2.5 dB and a span of 7.0 dB (extracted core, one slice's cells driven; the
* steps fall faster than Ron alone says, since a small slice's Ron rises steeply).
* An off slice's cells stay on the drain: Coss, and so the network's tuning, does not
* change with the step.
* slice 0, 7 cells: always on while the PA is on (carries the drive detector)
XM1 D G0 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM2 D G0 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM3 D G0 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM4 D G0 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM5 D G0 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM6 D G0 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM7 D G0 S S sg13_hv_nmos w=90u l=0.45u ng=10
* slice 1, 3 cells
XM8 D G1 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM9 D G1 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM10 D G1 S S sg13_hv_nmos w=90u l=0.45u ng=10
* slice 2, 6 cells
XM11 D G2 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM12 D G2 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM13 D G2 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM14 D G2 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM15 D G2 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM16 D G2 S S sg13_hv_nmos w=90u l=0.45u ng=10
* slice 3, 16 cells
XM17 D G3 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM18 D G3 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM19 D G3 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM20 D G3 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM21 D G3 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM22 D G3 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM23 D G3 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM24 D G3 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM25 D G3 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM26 D G3 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM27 D G3 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM28 D G3 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM29 D G3 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM30 D G3 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM31 D G3 S S sg13_hv_nmos w=90u l=0.45u ng=10
XM32 D G3 S S sg13_hv_nmos w=90u l=0.45u ng=10
.ends switch
