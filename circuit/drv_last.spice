* ---------------------------------------------------------------------------
* drv_last.spice  last two driver inverters
* ---------------------------------------------------------------------------
* Drawn in layout/drv_last.py: each device below is one multi-finger PCell.
* Every finger is 5 um wide; wider fingers of this model lose drive.
.subckt drv_last IN OUT VDD12 VSS

* predriver, 1.2x with the switch: 5.5x the front inverter, a third of the output
* stage; P strong for duty
XM1 mid IN VDD12 VDD12 sg13_lv_pmos w=345u l=0.13u ng=69
XM2 mid IN VSS   VSS   sg13_lv_nmos w=125u l=0.13u ng=25

* output stage, about 3 pF load (Cc in series with the switch gate, plus
* Cc's bottom plate); 1.2x with the switch, for <= 65 ps edges at ss_hot
XM3 OUT mid VDD12 VDD12 sg13_lv_pmos w=1150u l=0.13u ng=230
XM4 OUT mid VSS   VSS   sg13_lv_nmos w=470u l=0.13u ng=94

* local rail decoupling, 6 x 8.4 pF
* The output stage draws about 2 pC in 40 ps, so the rail needs charge close by.
XC1 VDD12 VSS cap_cmim w=75u l=75u
XC2 VDD12 VSS cap_cmim w=75u l=75u
XC3 VDD12 VSS cap_cmim w=75u l=75u
XC4 VDD12 VSS cap_cmim w=75u l=75u
XC5 VDD12 VSS cap_cmim w=75u l=75u
XC6 VDD12 VSS cap_cmim w=75u l=75u
.ends drv_last
