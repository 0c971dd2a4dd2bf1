* vswr: anaverra whole circuit into a 3:1 load whose phase steps through eight values, then step changes
* ---------------------------------------------------------------------------
* vswr.sp  switch stress against load phase at one corner
* ---------------------------------------------------------------------------
* Every slice on (the full step) through the eight load phases; then, with the load held at
* the last phase (315 degrees, where every corner's drain peaks), a PWR step down (slice 3's
* drive and bias enables fall on one edge), a step up (both rise again) and an EN fall in
* pa_ctrl's order at a 50 MHz control clock (every bias enable and slices 1..3's drive
* enables fall together, DRV_EN0 and DET_EN one clock, 20 ns, later).
* Figures (one print, so that a figure that fails to measure leaves every figure unprinted):
*   vds_max_v: V(D,S) over the whole run; vgdK_max_v: V(D) - V(GATEK) over the whole run;
*   vgd_max_v: the worst of the four; worst_phase_deg and idrain_worst_ma: the phase whose
*   measured cycles peak highest and its drain current; load_err: the worst distance of the
*   load's reflection as run from the one asked for; vds_phP_v, idrain_phP_ma: each phase's
*   measured cycles; vds_dn_v, vgd_dn_v, vds_up_v, vgd_up_v, vds_off_v, vgd_off_v: the
*   step down's, the step up's and the EN fall's own segment peaks (vgd: the worst slice)
* ---------------------------------------------------------------------------
.param vdd=1.2 vdrain=0.88
.param fin=2.44e9
.csparam fin={fin}
* load: reflection magnitude against 50 ohm (VSWR 3:1), realised at f0
.param gmag=0.5 f0=2.44e9
* radians a degree; one turn (ngspice has no pi in netlist expressions)
.param rad=0.0174532925199433 turn=6.28318530717959
.csparam gmag={gmag}
* segments in RF cycles: the first holds the start-up and the gate bias's settling
* (BIAS_EN at 5 ns, about 20 ns), each later one the ring after the load switches;
* the last ncyc_meas cycles of each are measured
.param ncyc_first=76 ncyc_seg=28 ncyc_meas=15
.csparam ncyc_first={ncyc_first}
.csparam ncyc_seg={ncyc_seg}
.csparam ncyc_meas={ncyc_meas}
* segment boundaries: segment k (phase 45k degrees) ends at tend_k, the load crossfades over tsw
.param per={1/fin} tsw=200p
.param tend0={ncyc_first*per}
.param tend1={tend0 + ncyc_seg*per} tend2={tend0 + 2*ncyc_seg*per} tend3={tend0 + 3*ncyc_seg*per}
.param tend4={tend0 + 4*ncyc_seg*per} tend5={tend0 + 5*ncyc_seg*per} tend6={tend0 + 6*ncyc_seg*per}
.param tend7={tend0 + 7*ncyc_seg*per}
* the step segments at 315 degrees: slice 3 out at tdn, in again at tup; every bias enable
* and slices 1..3's drive enables fall at toff, DRV_EN0 and DET_EN at toff + 20 ns
.param tdn={tend7} tup={tdn + 20n} toff={tup + 25n} tdrv_off={toff + 20n} tstop={tdrv_off + 15n}
.csparam tdn={tdn}
.csparam tup={tup}
.csparam toff={toff}
.csparam tstop={tstop}
.include ../circuit/pa_core.spice

* slices 1..3: one net a slice for its drive and bias enables, so that both move on one edge
Xpa rfin rfout test vdrain vdd12 0 drv_en0 en1 en2 en3 bias_en0 en1 en2 en3
+ det_en tm_on tm_sel pa_core

* rails through their bond wires
Vdd12_src vdd12_s 0 {vdd}
Rdd12     vdd12_s vdd12_r 0.5
Ldd12     vdd12_r vdd12   0.5n
Vdrain_src vdrain_s 0 {vdrain}
Rdrain     vdrain_s vdrain_r 0.5
Ldrain     vdrain_r vdrain   0.5n

* RF input: 50 ohm source at fin, 40 ps edges, 50% duty at mid-swing
Vrf rf_s 0 pulse(0 {vdd} 0 40p 40p {0.5/fin-40p} {1/fin})
Rrf rf_s rfin 50

* enables in pa_ctrl's order, no logic: DRV_EN0 and DET_EN at 1 ns, BIAS_EN0 4 ns later
* with slices 1..3's drive and bias enables; then the step segments; test mode off
Vdrv_en0  drv_en0  0 pwl(0 0 1n 0 1.2n {vdd} {tdrv_off} {vdd} {tdrv_off+0.2n} 0)
Vdet_en   det_en   0 pwl(0 0 1n 0 1.2n {vdd} {tdrv_off} {vdd} {tdrv_off+0.2n} 0)
Vbias_en0 bias_en0 0 pwl(0 0 5n 0 5.2n {vdd} {toff} {vdd} {toff+0.2n} 0)
Ven1      en1      0 pwl(0 0 5n 0 5.2n {vdd} {toff} {vdd} {toff+0.2n} 0)
Ven2      en2      0 pwl(0 0 5n 0 5.2n {vdd} {toff} {vdd} {toff+0.2n} 0)
Ven3      en3      0 pwl(0 0 5n 0 5.2n {vdd} {tdn} {vdd} {tdn+0.2n} 0 {tup} 0 {tup+0.2n} {vdd}
+ {toff} {vdd} {toff+0.2n} 0)
Vtm_on   tm_on   0 0
Vtm_sel  tm_sel  0 0

* pad, then the load through a current sense
Cpad   rfout 0 150f
Vsense rfout load 0

* load at |gamma| = gmag, phase p (degrees): Z = 50 (1 + G)/(1 - G) = R + jX at f0, a series
* R with L (X > 0) or C (X < 0); at 3:1, 150 ohm at 0 degrees, 30 + j40 at 90, 16.7 at 180,
* 30 - j40 at 270. At the harmonics the R-L arms rise (n X), the R-C arms fall toward R
* (X / n), and the 0 and 180 degree arms stay resistive; Cpad shunts all of them.
.func zden(p) {1 + gmag*gmag - 2*gmag*cos(p*rad)}
.func zr(p) {50*(1 - gmag*gmag)/zden(p)}
.func zx(p) {100*gmag*sin(p*rad)/zden(p)}
R0   s0 0 {zr(0)}
R45  s45 l45 {zr(45)}
L45  l45 0 {zx(45)/(turn*f0)}
R90  s90 l90 {zr(90)}
L90  l90 0 {zx(90)/(turn*f0)}
R135 s135 l135 {zr(135)}
L135 l135 0 {zx(135)/(turn*f0)}
R180 s180 0 {zr(180)}
R225 s225 l225 {zr(225)}
C225 l225 0 {-1/(turn*f0*zx(225))}
R270 s270 l270 {zr(270)}
C270 l270 0 {-1/(turn*f0*zx(270))}
R315 s315 l315 {zr(315)}
C315 l315 0 {-1/(turn*f0*zx(315))}

* switches: a conductance of 1 mohm on, 1 Gohm off, crossfading over tsw so that the
* load is never open and no arm's current is cut at once
.param gon=1e3 goff=1e-9
B0   load s0   i = v(load,s0)*(gon*v(on0) + goff)
B45  load s45  i = v(load,s45)*(gon*v(on45) + goff)
B90  load s90  i = v(load,s90)*(gon*v(on90) + goff)
B135 load s135 i = v(load,s135)*(gon*v(on135) + goff)
B180 load s180 i = v(load,s180)*(gon*v(on180) + goff)
B225 load s225 i = v(load,s225)*(gon*v(on225) + goff)
B270 load s270 i = v(load,s270)*(gon*v(on270) + goff)
B315 load s315 i = v(load,s315)*(gon*v(on315) + goff)
Von0   on0   0 pwl(0 1 {tend0} 1 {tend0+tsw} 0)
Von45  on45  0 pwl(0 0 {tend0} 0 {tend0+tsw} 1 {tend1} 1 {tend1+tsw} 0)
Von90  on90  0 pwl(0 0 {tend1} 0 {tend1+tsw} 1 {tend2} 1 {tend2+tsw} 0)
Von135 on135 0 pwl(0 0 {tend2} 0 {tend2+tsw} 1 {tend3} 1 {tend3+tsw} 0)
Von180 on180 0 pwl(0 0 {tend3} 0 {tend3+tsw} 1 {tend4} 1 {tend4+tsw} 0)
Von225 on225 0 pwl(0 0 {tend4} 0 {tend4+tsw} 1 {tend5} 1 {tend5+tsw} 0)
Von270 on270 0 pwl(0 0 {tend5} 0 {tend5+tsw} 1 {tend6} 1 {tend6+tsw} 0)
* 315 degrees from tend6 to the end of the run, through the step segments
Von315 on315 0 pwl(0 0 {tend6} 0 {tend6+tsw} 1)

* tester input
Rtester test 0 1meg
Ctester test 0 1p

.save v(rfout) v(vdrain) v(xpa.switch_d) v(xpa.switch_s) v(xpa.gate0) v(xpa.gate1) v(xpa.gate2) v(xpa.gate3)
+ i(vdrain_src) i(vsense)

.control
set num_threads=1
tran 1p $&tstop 0 5p

let per = 1/fin
let w1 = 2*pi*fin
let tw = ncyc_meas*per
* ph() answers in degrees or radians as the session's units say: scaled by the phase of j
let deg_scale = 90/ph(j(1))

* switch stress over the whole run, load and step changes included, at the switch's own pins
let vds = v(xpa.switch_d) - v(xpa.switch_s)
meas tran vds_max_v max vds from=0 to=$&tstop
let vgd0 = v(xpa.switch_d) - v(xpa.gate0)
let vgd1 = v(xpa.switch_d) - v(xpa.gate1)
let vgd2 = v(xpa.switch_d) - v(xpa.gate2)
let vgd3 = v(xpa.switch_d) - v(xpa.gate3)
meas tran vgd0_max_v max vgd0 from=0 to=$&tstop
meas tran vgd1_max_v max vgd1 from=0 to=$&tstop
meas tran vgd2_max_v max vgd2 from=0 to=$&tstop
meas tran vgd3_max_v max vgd3 from=0 to=$&tstop
let vgd_max_v = vgd0_max_v
if vgd1_max_v > vgd_max_v
  let vgd_max_v = vgd1_max_v
end
if vgd2_max_v > vgd_max_v
  let vgd_max_v = vgd2_max_v
end
if vgd3_max_v > vgd_max_v
  let vgd_max_v = vgd3_max_v
end

* the step segments' own peaks: V(D,S), and V(D,G) on the worst slice's gate
let vgdw = vgd0
let vgdw = vgdw + (vgd1 - vgdw)*(vgd1 gt vgdw)
let vgdw = vgdw + (vgd2 - vgdw)*(vgd2 gt vgdw)
let vgdw = vgdw + (vgd3 - vgdw)*(vgd3 gt vgdw)
meas tran vds_dn_v max vds from=$&tdn to=$&tup
meas tran vgd_dn_v max vgdw from=$&tdn to=$&tup
meas tran vds_up_v max vds from=$&tup to=$&toff
meas tran vgd_up_v max vgdw from=$&tup to=$&toff
meas tran vds_off_v max vds from=$&toff to=$&tstop
meas tran vgd_off_v max vgdw from=$&toff to=$&tstop

* fundamentals of the load's voltage and current, for its reflection as run
let vc = v(rfout)*cos(w1*time)
let vs = v(rfout)*sin(w1*time)
let ic = i(vsense)*cos(w1*time)
let is = i(vsense)*sin(w1*time)

* each segment's last ncyc_meas cycles: vds peak, drain current, load reflection
let idrain = -i(vdrain_src)
let seg = 0
let worst_v = 0
let load_err = 0
while seg < 8
  let deg = 45*seg
  let t1 = ncyc_first*per + seg*ncyc_seg*per
  let t0 = t1 - tw
  meas tran vds_ph{$&deg}_v max vds from=$&t0 to=$&t1
  meas tran ia_ph{$&deg} avg idrain from=$&t0 to=$&t1
  let idrain_ph{$&deg}_ma = ia_ph{$&deg}*1e3
  meas tran vc_ph{$&deg} integ vc from=$&t0 to=$&t1
  meas tran vs_ph{$&deg} integ vs from=$&t0 to=$&t1
  meas tran ic_ph{$&deg} integ ic from=$&t0 to=$&t1
  meas tran is_ph{$&deg} integ is from=$&t0 to=$&t1
  let zl = (vc_ph{$&deg} - j(vs_ph{$&deg}))/(ic_ph{$&deg} - j(is_ph{$&deg}))
  let gl = (zl - 50)/(zl + 50)
  let gamma_ph{$&deg} = mag(gl)
  let gerr = mag(gl - gmag*(cos(deg*pi/180) + j(sin(deg*pi/180))))
  if gerr > load_err
    let load_err = gerr
  end
  * (if takes no substituted names)
  let vseg = vds_ph{$&deg}_v
  let iseg = idrain_ph{$&deg}_ma
  if vseg > worst_v
    let worst_v = vseg
    let worst_phase_deg = deg
    let idrain_worst_ma = iseg
  end
  let seg = seg + 1
end

* one print: a figure that failed to measure leaves every figure unprinted
print vds_max_v vgd_max_v worst_phase_deg idrain_worst_ma load_err
+ vgd0_max_v vgd1_max_v vgd2_max_v vgd3_max_v
+ vds_dn_v vgd_dn_v vds_up_v vgd_up_v vds_off_v vgd_off_v
+ vds_ph0_v vds_ph45_v vds_ph90_v vds_ph135_v vds_ph180_v vds_ph225_v vds_ph270_v vds_ph315_v
+ idrain_ph0_ma idrain_ph45_ma idrain_ph90_ma idrain_ph135_ma idrain_ph180_ma idrain_ph225_ma
+ idrain_ph270_ma idrain_ph315_ma
.endc
.end
