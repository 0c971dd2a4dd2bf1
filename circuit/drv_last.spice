* ---------------------------------------------------------------------------
* drv_last.spice  last two driver inverters
* ---------------------------------------------------------------------------
.subckt drv_last IN OUT VDD12 VSS

* predriver, 3.5x the front inverter, P strong for duty
XM1 mid IN VDD12 VDD12 sg13_lv_pmos w=288u l=0.13u ng=72
XM2 mid IN VSS   VSS   sg13_lv_nmos w=105u l=0.13u ng=21

* output stage, about 2.6 pF load
XM3 OUT mid VDD12 VDD12 sg13_lv_pmos w=960u l=0.13u ng=192
XM4 OUT mid VSS   VSS   sg13_lv_nmos w=390u l=0.13u ng=78

* local rail decoupling, 6 x 8.4 pF
* The output stage draws about 2 pC in 40 ps, so the rail needs charge close by.
XC1 VDD12 VSS cap_cmim w=75u l=75u
XC2 VDD12 VSS cap_cmim w=75u l=75u
XC3 VDD12 VSS cap_cmim w=75u l=75u
XC4 VDD12 VSS cap_cmim w=75u l=75u
XC5 VDD12 VSS cap_cmim w=75u l=75u
XC6 VDD12 VSS cap_cmim w=75u l=75u

* output wiring, estimate
Cwire OUT VSS 50f
.ends drv_last
