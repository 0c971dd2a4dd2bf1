* ---------------------------------------------------------------------------
* drv_load_stub.spice  ideal drv_last with set edges, and stand-ins for its loads
* ---------------------------------------------------------------------------
* Test input of the drv_load bench's measurements only; never part of the product.
* Slice K's OUT is a 0 to swK V pulse at 2.44 GHz with linear ramps trK and tfK, so its
* 20-80% edges are 0.6 trK and 0.6 tfK; R12 draws a known 1.2 V rail current. The switch's
* gates are capacitors; the MIM capacitor and the bias resistor are ideal.
.param tr0=50p tf0=30p tr1=50p tf1=30p tr2=50p tf2=30p tr3=50p tf3=30p
+ sw0=1.2 sw1=1.2 sw2=1.2 sw3=1.2 r12=48
.subckt drv_last IN EN0 EN1 EN2 EN3 OUT0 OUT1 OUT2 OUT3 VDD12 VSS
V0 OUT0 VSS pulse(0 {sw0} 0 {tr0} {tf0} {204.918p - tr0} 409.836p)
V1 OUT1 VSS pulse(0 {sw1} 0 {tr1} {tf1} {204.918p - tr1} 409.836p)
V2 OUT2 VSS pulse(0 {sw2} 0 {tr2} {tf2} {204.918p - tr2} 409.836p)
V3 OUT3 VSS pulse(0 {sw3} 0 {tr3} {tf3} {204.918p - tr3} 409.836p)
R12 VDD12 VSS {r12}
.ends drv_last
.subckt switch D G0 G1 G2 G3 S
Cgate0 G0 S 0.9p
Cgate1 G1 S 0.4p
Cgate2 G2 S 0.75p
Cgate3 G3 S 2p
.ends switch
* the kit's MIM capacitor at its nominal 1.5 fF/um2, for the bench's Cc
.subckt cap_cmim PLUS MINUS w=1u l=1u
C1 PLUS MINUS {1.5e-3*w*l}
.ends cap_cmim
* the kit's poly resistor at a nominal 260 ohm a square, for the bench's bias resistors
.subckt rppd PLUS MINUS BN w=1u l=1u
R1 PLUS MINUS {260*l/w}
.ends rppd
