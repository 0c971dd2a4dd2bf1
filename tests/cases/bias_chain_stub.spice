* ---------------------------------------------------------------------------
* bias_chain_stub.spice  ideal drv_front, drv_last, gate_bias and switch with known bias figures
* ---------------------------------------------------------------------------
* Test input of the bias_check bench's measurements only; never part of the product.
* Enables are read against 0.6 V (the bench's 1.2 V rail's mid-rail).
* drv_front and drv_last pass the RF input to every enabled slice's output.
* gate_bias: slice 0's bias node vbias0 rests at vb0, lower by drop while slice 0's bias is
* on and slice 1's is off (the least step); slice K's gate takes its bias (vbias0 for slice
* 0, lower still by gdrop at the least step; vbK for K = 1..3) while BIAS_ENK is high and
* until tstop + tpdK, through a first-order lag tauK, plus a zero-mean ripple of rip V p-p
* from DRVK while the RF runs.
.param vb0=0.77 vb1=0.76 vb2=0.75 vb3=0.74 drop=0 gdrop=0 rip=0.2
+ tau0=2n tau1=2n tau2=2n tau3=2n tpd0=2n tpd1=2n tpd2=2n tpd3=2n

.subckt drv_front IN EN OUT VDD12 VSS
B1 OUT VSS v = v(EN) > 0.6 ? v(IN) : 0
.ends drv_front

.subckt drv_last IN EN0 EN1 EN2 EN3 OUT0 OUT1 OUT2 OUT3 VDD12 VSS
B0 OUT0 VSS v = v(EN0) > 0.6 ? v(IN) : 0
B1 OUT1 VSS v = v(EN1) > 0.6 ? v(IN) : 0
B2 OUT2 VSS v = v(EN2) > 0.6 ? v(IN) : 0
B3 OUT3 VSS v = v(EN3) > 0.6 ? v(IN) : 0
.ends drv_last

.subckt gate_bias DRV0 DRV1 DRV2 DRV3 GATE0 GATE1 GATE2 GATE3 BIAS_EN0 BIAS_EN1 BIAS_EN2 BIAS_EN3 VDD12 VSS
Bvb0 vbias0 VSS v = vb0 - ((v(BIAS_EN0) > 0.6) && (v(BIAS_EN1) < 0.6) ? drop : 0)
Bt0 t0 VSS v = (v(BIAS_EN0) > 0.6) && (time < tstop + tpd0) ?
+ v(vbias0) - ((v(BIAS_EN1) < 0.6) ? gdrop : 0) : 0
Bt1 t1 VSS v = (v(BIAS_EN1) > 0.6) && (time < tstop + tpd1) ? vb1 : 0
Bt2 t2 VSS v = (v(BIAS_EN2) > 0.6) && (time < tstop + tpd2) ? vb2 : 0
Bt3 t3 VSS v = (v(BIAS_EN3) > 0.6) && (time < tstop + tpd3) ? vb3 : 0
R0 t0 l0 1k
C0 l0 VSS {tau0/1k}
R1 t1 l1 1k
C1 l1 VSS {tau1/1k}
R2 t2 l2 1k
C2 l2 VSS {tau2/1k}
R3 t3 l3 1k
C3 l3 VSS {tau3/1k}
Bg0 GATE0 VSS v = v(l0) + (time < tstop ? rip*(v(DRV0)/1.2 - 0.5) : 0)
Bg1 GATE1 VSS v = v(l1) + (time < tstop ? rip*(v(DRV1)/1.2 - 0.5) : 0)
Bg2 GATE2 VSS v = v(l2) + (time < tstop ? rip*(v(DRV2)/1.2 - 0.5) : 0)
Bg3 GATE3 VSS v = v(l3) + (time < tstop ? rip*(v(DRV3)/1.2 - 0.5) : 0)
.ends gate_bias

.subckt switch D G0 G1 G2 G3 S
Rds D S 100
.ends switch
