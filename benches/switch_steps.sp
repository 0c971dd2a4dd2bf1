* switch_steps: the switch's channel at each power step, for the model's fit
* ---------------------------------------------------------------------------
* switch_steps.sp  switch I-V with each step's slices driven, and its Coss
* ---------------------------------------------------------------------------
* One switch a step, the slices of that step at the gate's high level (vgon) and the
* others at ground; the full step also 0.1 V under it. The drain is stepped through
* 0.05, 0.2, 0.5 and 1.0 V, from the linear region into saturation.
* Figures: iK_M (mA), step K's drain current at M mV; ilow_M, the full step's at
* vgon - 0.1 V; coss_pf, the drain's capacitance at the drain rail, gate off.
* ---------------------------------------------------------------------------
.param vdd=1.2 vdrain=0.8
.param vgon=1.25
.include ../circuit/switch.spice

* one switch a step; vgon at the gates of its slices
Xs0 d0 gon 0   0   0   0 switch
Xs1 d1 gon gon 0   0   0 switch
Xs2 d2 gon gon gon 0   0 switch
Xs3 d3 gon gon gon gon 0 switch
Xlow dlow glow glow glow glow 0 switch
Vgon gon 0 {vgon}
Vglow glow 0 {vgon - 0.1}
Vd0 d0 0 0.05
Vd1 d1 0 0.05
Vd2 d2 0 0.05
Vd3 d3 0 0.05
Vdlow dlow 0 0.05

* output capacitance at the drain rail, gate held off
Xcap dcap 0 0 0 0 0 switch
Vdcap dcap 0 dc {vdrain} ac 1

.control
set num_threads=1
foreach mv 50 200 500 1000
  let volts = $mv/1000
  alter Vd0 dc = $&volts
  alter Vd1 dc = $&volts
  alter Vd2 dc = $&volts
  alter Vd3 dc = $&volts
  alter Vdlow dc = $&volts
  op
  let i0_$mv = -i(Vd0)*1e3
  let i1_$mv = -i(Vd1)*1e3
  let i2_$mv = -i(Vd2)*1e3
  let i3_$mv = -i(Vd3)*1e3
  let ilow_$mv = -i(Vdlow)*1e3
  print i0_$mv i1_$mv i2_$mv i3_$mv ilow_$mv
end
ac lin 1 2.44e9 2.44e9
let coss_pf = -imag(i(vdcap))/(2*pi*2.44e9)*1e12
print coss_pf
.endc
.end
