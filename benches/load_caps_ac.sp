* load_caps_ac: the load network's capacitors alone, each pin's capacitance beyond its MIMs at 2.44 GHz
* ---------------------------------------------------------------------------
* load_caps_ac.sp  parasitic capacitance of the drawn load_caps block
* ---------------------------------------------------------------------------
* One instance of the block for each pin measured: that pin driven by a 1 V AC
* source, every other pin at ground. A pin's capacitance is Im(Y)/w at
* 2.44 GHz; the kit's cap_cmim instances of the same sizes, alone at the same
* corner, are measured the same way and taken off, so that what is left is the
* extraction's bottom plates, wires and couplings (zero on the schematic).
* Figures, fF: match_par_ff (MATCH: C2's bottom plates, Cp's top plate and the
* wires; the row), drain_par_ff, series_par_ff, out_par_ff, trap_par_ff and
* vdrain_par_ff; match_c_pf, MATCH's whole capacitance, for reference.
* ---------------------------------------------------------------------------
.param vdd=1.2 vdrain=0.8
.include ../circuit/load_caps.spice

* the block, one pin driven in each instance (pins DRAIN SERIES MATCH OUT TRAP VDRAIN VSS)
Xmatch  0     0      match 0   0    0      0 load_caps
Xdrain  drain 0      0     0   0    0      0 load_caps
Xseries 0     series 0     0   0    0      0 load_caps
Xout    0     0      0     out 0    0      0 load_caps
Xtrap   0     0      0     0   trap 0      0 load_caps
Xvdrain 0     0      0     0   0    vdrain 0 load_caps
Vmatch  match  0 dc 0 ac 1
Vdrain  drain  0 dc 0 ac 1
Vseries series 0 dc 0 ac 1
Vout    out    0 dc 0 ac 1
Vtrap   trap   0 dc 0 ac 1
Vvdrain vdrain 0 dc 0 ac 1

* the MIMs of each pin alone, the block's sizes
XrC2a   r_c2   0 cap_cmim w=71u l=71u
XrC2b   r_c2   0 cap_cmim w=71u l=71u
XrCp    r_cp   0 cap_cmim w=37.8u l=37.8u
XrC1    r_c1   0 cap_cmim w=18u l=18u
XrCm    r_cm   0 cap_cmim w=21.5u l=21.5u
XrCdec1 r_cdec 0 cap_cmim w=60u l=60u
XrCdec2 r_cdec 0 cap_cmim w=60u l=60u
XrCdec3 r_cdec 0 cap_cmim w=60u l=60u
XrCdec4 r_cdec 0 cap_cmim w=60u l=60u
Vr_c2   r_c2   0 dc 0 ac 1
Vr_cp   r_cp   0 dc 0 ac 1
Vr_c1   r_c1   0 dc 0 ac 1
Vr_cm   r_cm   0 dc 0 ac 1
Vr_cdec r_cdec 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
* capacitance of a source's node, in fF: Im(-I)/w
let w = 2*pi*real(frequency)
let c_match  = imag(-i(vmatch))/w*1e15
let c_drain  = imag(-i(vdrain))/w*1e15
let c_series = imag(-i(vseries))/w*1e15
let c_out    = imag(-i(vout))/w*1e15
let c_trap   = imag(-i(vtrap))/w*1e15
let c_vdrain = imag(-i(vvdrain))/w*1e15
let c_c2     = imag(-i(vr_c2))/w*1e15
let c_cp     = imag(-i(vr_cp))/w*1e15
let c_c1     = imag(-i(vr_c1))/w*1e15
let c_cm     = imag(-i(vr_cm))/w*1e15
let c_cdec   = imag(-i(vr_cdec))/w*1e15
* MATCH: C2 (both halves) and Cp; DRAIN: C1; SERIES: C2; OUT and TRAP: Cm; VDRAIN: the decoupling
let p_match  = c_match - c_c2 - c_cp
let p_drain  = c_drain - c_c1
let p_series = c_series - c_c2
let p_out    = c_out - c_cm
let p_trap   = c_trap - c_cm
let p_vdrain = c_vdrain - c_cdec
let p_cmatch = c_match/1000
let match_par_ff = real(p_match)
let drain_par_ff = real(p_drain)
let series_par_ff = real(p_series)
let out_par_ff = real(p_out)
let trap_par_ff = real(p_trap)
let vdrain_par_ff = real(p_vdrain)
let match_c_pf = real(p_cmatch)
print match_par_ff
print drain_par_ff
print series_par_ff
print out_par_ff
print trap_par_ff
print vdrain_par_ff
print match_c_pf
.endc
.end
