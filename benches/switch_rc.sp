* switch_rc: on-resistance, output capacitance and off-state current of the switch
* ---------------------------------------------------------------------------
* switch_rc.sp  Class-E switch block bench
* ---------------------------------------------------------------------------
.param vdd=1.2 vdrain=0.8
* gate levels: the high level at tt, and the worst low level (ff_cold) plus a 0.1 V Cgd kick
.param vgon=1.25 vgoff=0.35
* drain voltage of the on-resistance run (the model's fit also reads it at 0.2 V)
.param vdon=0.05
.csparam vdon={vdon}
.include ../circuit/switch.spice

* on-resistance, vdon across
* every slice's gate together: the whole switch
Xon don gon gon gon gon 0 switch
Vgon gon 0 {vgon}
Vdon don 0 {vdon}

* output capacitance at the drain rail, gate held off
Xcap dcap 0 0 0 0 0 switch
Vdcap dcap 0 dc {vdrain} ac 1

* off-state current at the gate's low level and 3.0 V on the drain
Xoff doff goff goff goff goff 0 switch
Vgoff goff 0 {vgoff}
Vdoff doff 0 3.0

.control
op
let ron_ohm = -vdon/i(vdon)
let ioff_ma = -i(vdoff)*1e3
print ron_ohm ioff_ma
ac lin 1 2.44e9 2.44e9
let coss_pf = -imag(i(vdcap))/(2*pi*2.44e9)*1e12
print coss_pf
.endc
.end
