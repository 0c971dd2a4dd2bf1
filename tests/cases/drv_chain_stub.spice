* ---------------------------------------------------------------------------
* drv_chain_stub.spice  ideal drv_front, drv_last, gate_bias and switch with set edges
* ---------------------------------------------------------------------------
* Test input of the drv_edge bench's measurements only; never part of the product.
* Slice K's drv_last output is a 0 to 1.2 V pulse at 2.44 GHz with linear ramps trK and tfK,
* high for pwK between them, so its 20-80% edges are 0.6 trK and 0.6 tfK; R12 draws a known
* 1.2 V rail current. Slice 0's gate follows its drive, 0.3 V low and 1.3 V high.
.param tr0=50p tf0=50p tr1=50p tf1=50p tr2=50p tf2=50p tr3=50p tf3=50p
+ pw0=154.918p pw1=154.918p pw2=154.918p pw3=154.918p r12=48

.subckt drv_front IN EN OUT VDD12 VSS
B1 OUT VSS v = v(EN) > 0.6 ? v(IN) : 0
.ends drv_front

.subckt drv_last IN EN0 EN1 EN2 EN3 OUT0 OUT1 OUT2 OUT3 VDD12 VSS
V0 OUT0 VSS pulse(0 1.2 0 {tr0} {tf0} {pw0} 409.836p)
V1 OUT1 VSS pulse(0 1.2 0 {tr1} {tf1} {pw1} 409.836p)
V2 OUT2 VSS pulse(0 1.2 0 {tr2} {tf2} {pw2} 409.836p)
V3 OUT3 VSS pulse(0 1.2 0 {tr3} {tf3} {pw3} 409.836p)
R12 VDD12 VSS {r12}
.ends drv_last

.subckt gate_bias DRV0 DRV1 DRV2 DRV3 GATE0 GATE1 GATE2 GATE3 BIAS_EN0 BIAS_EN1 BIAS_EN2 BIAS_EN3 VDD12 VSS
Bg0 GATE0 VSS v = 0.3 + v(DRV0)/1.2
Rg1 GATE1 VSS 1k
Rg2 GATE2 VSS 1k
Rg3 GATE3 VSS 1k
.ends gate_bias

.subckt switch D G0 G1 G2 G3 S
Rds D S 100
.ends switch
