* load_net_ac: load network input impedance and transfer, 2.3 to 2.6 GHz, and its rejection at 2 f
* ---------------------------------------------------------------------------
* load_net_ac.sp  network AC bench for the Verilog-A model's fit
* ---------------------------------------------------------------------------
* DRAIN driven by a 1 V AC source; RFOUT loaded as in pa.sp (pad, wire,
* detector tap, 50 ohm); VDRAIN through the bench's bond wire.
* Writes load_net_ac.txt: f, Zin, V(MATCH), V(OUT), V(TRAP) (re, im); prints
* the feed coil's DC resistance (DRAIN held at 0 V by the source's DC value).
.param vdd=1.2 vdrain=0.8
.include ../circuit/load_net.spice
.include ../circuit/detector.spice

Xnet drain rfout vdrain 0 load_net
* pa_core's wire load on DRAIN
Cwire_drain drain 0 30f
Vdrain_ac drain 0 dc 0 ac 1

* drain rail through its bond wire
Vdrain_src vdrain_s 0 {vdrain}
Rdrain     vdrain_s vdrain_r 0.5
Ldrain     vdrain_r vdrain   0.5n

* RFOUT: pa_core's wire, the pad, the detector tap, 50 ohm
Cwire_out rfout 0 40f
Cpad      rfout 0 150f
Rload     rfout 0 50
Vdd12 vdd12 0 {vdd}
Xdet rfout vdet vrep vdd12 vdd12 0 detector

.control
set num_threads=1
op
let rfeed_ohm = v(vdrain)/i(vdrain_ac)
print rfeed_ohm
ac lin 31 2.3e9 2.6e9
let zin_re = real(-1/i(vdrain_ac))
let zin_im = imag(-1/i(vdrain_ac))
let out_re = real(v(rfout))
let out_im = imag(v(rfout))
let match_re = real(v(xnet.match))
let match_im = imag(v(xnet.match))
let trap_re = real(v(xnet.trap))
let trap_im = imag(v(xnet.trap))
set wr_singlescale
set wr_vecnames
wrdata load_net_ac.txt zin_re zin_im out_re out_im match_re match_im trap_re trap_im
let zin_mag = abs(-1/i(vdrain_ac))
meas ac zin_ohm find zin_mag at=2.44e9
print zin_ohm

* rejection of the second harmonic: the transfer from DRAIN to RFOUT at its weakest in
* the band (2.400 to 2.4835 GHz) over its strongest at twice the band (4.800 to 4.967 GHz)
ac lin 21 2.4e9 2.4835e9
let out_band = abs(v(rfout))
meas ac band_min min out_band
set bandplot = "$curplot"
ac lin 21 4.8e9 4.967e9
let out_h2 = abs(v(rfout))
meas ac h2_max max out_h2
let h2_rej_db = 20*log10({$bandplot}.band_min/h2_max)
print h2_rej_db
.endc
.end
