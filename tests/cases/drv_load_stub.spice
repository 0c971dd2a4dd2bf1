* ---------------------------------------------------------------------------
* drv_load_stub.spice  ideal drv_last with set edges, and a capacitor for the switch
* ---------------------------------------------------------------------------
* Test input of the drv_load bench's measurements only; never part of the product.
* OUT is a 0 to 1.2 V pulse at 2.44 GHz with linear ramps of tr and tf, so its
* 20-80% edges are 0.6 tr and 0.6 tf; R12 draws a known 1.2 V rail current.
.param tr=50p tf=30p r12=48
.subckt drv_last IN OUT VDD12 VSS
Vout OUT VSS pulse(0 1.2 0 {tr} {tf} {204.918p - tr} 409.836p)
R12 VDD12 VSS {r12}
.ends drv_last
.subckt switch D G S
Cgate G S 4p
.ends switch
* the kit's MIM capacitor at its nominal 1.5 fF/um2, for the bench's Cc
.subckt cap_cmim PLUS MINUS w=1u l=1u
C1 PLUS MINUS {1.5e-3*w*l}
.ends cap_cmim
