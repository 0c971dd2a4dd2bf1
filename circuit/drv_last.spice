* ---------------------------------------------------------------------------
* drv_last.spice  last two driver stages, in four slices
* ---------------------------------------------------------------------------
* Drawn in layout/drv_last.py: each device below is one multi-finger PCell.
* Every finger is 5 um wide; wider fingers of this model lose drive.
* One slice a switch slice: each is today's predriver and output stage scaled with its
* switch cells (7, 3, 6, 16 of 32), fingers rounded; together they are today's widths.
* The predriver is a NAND2 of IN and the slice's drive enable, so that an off slice's
* output rests low and does not toggle: its Cc and gate stay still under the pull-down.
.subckt drv_last IN EN0 EN1 EN2 EN3 OUT0 OUT1 OUT2 OUT3 VDD12 VSS

* slice 0, 7 cells
* predriver NAND2: P on IN as today's predriver scaled (15 fingers); N on IN 1.3x and N
* on EN 4.3x today's scaled N, so that the stack pulls down as today's single N; the EN
* gate is static, so its width loads only the logic's output. The P on EN only holds
* mid0 high while the slice is off.
XM01 mid0 IN  VDD12 VDD12 sg13_lv_pmos w=75u l=0.13u ng=15
XM02 mid0 EN0 VDD12 VDD12 sg13_lv_pmos w=10u l=0.13u ng=2
XM03 mid0 IN  nst0  VSS   sg13_lv_nmos w=35u l=0.13u ng=7
XM04 nst0  EN0 VSS   VSS   sg13_lv_nmos w=120u l=0.13u ng=24
* output stage, today's 1150/470 um scaled: about 0.66 pF load (the slice's Cc in
* series with its gate, plus Cc's bottom plate), for <= 65 ps edges at ss_hot
XM05 OUT0 mid0 VDD12 VDD12 sg13_lv_pmos w=250u l=0.13u ng=50
XM06 OUT0 mid0 VSS   VSS   sg13_lv_nmos w=100u l=0.13u ng=20

* slice 1, 3 cells
* predriver NAND2: P on IN as today's predriver scaled (7 fingers); N on IN 1.3x and N
* on EN 4.3x today's scaled N, so that the stack pulls down as today's single N; the EN
* gate is static, so its width loads only the logic's output. The P on EN only holds
* mid1 high while the slice is off.
XM11 mid1 IN  VDD12 VDD12 sg13_lv_pmos w=35u l=0.13u ng=7
XM12 mid1 EN1 VDD12 VDD12 sg13_lv_pmos w=5u l=0.13u ng=1
XM13 mid1 IN  nst1  VSS   sg13_lv_nmos w=15u l=0.13u ng=3
XM14 nst1  EN1 VSS   VSS   sg13_lv_nmos w=50u l=0.13u ng=10
* output stage, today's 1150/470 um scaled: about 0.28 pF load (the slice's Cc in
* series with its gate, plus Cc's bottom plate), for <= 65 ps edges at ss_hot
XM15 OUT1 mid1 VDD12 VDD12 sg13_lv_pmos w=110u l=0.13u ng=22
XM16 OUT1 mid1 VSS   VSS   sg13_lv_nmos w=45u l=0.13u ng=9

* slice 2, 6 cells
* predriver NAND2: P on IN as today's predriver scaled (13 fingers); N on IN 1.3x and N
* on EN 4.3x today's scaled N, so that the stack pulls down as today's single N; the EN
* gate is static, so its width loads only the logic's output. The P on EN only holds
* mid2 high while the slice is off.
XM21 mid2 IN  VDD12 VDD12 sg13_lv_pmos w=65u l=0.13u ng=13
XM22 mid2 EN2 VDD12 VDD12 sg13_lv_pmos w=10u l=0.13u ng=2
XM23 mid2 IN  nst2  VSS   sg13_lv_nmos w=30u l=0.13u ng=6
XM24 nst2  EN2 VSS   VSS   sg13_lv_nmos w=100u l=0.13u ng=20
* output stage, today's 1150/470 um scaled: about 0.56 pF load (the slice's Cc in
* series with its gate, plus Cc's bottom plate), for <= 65 ps edges at ss_hot
XM25 OUT2 mid2 VDD12 VDD12 sg13_lv_pmos w=215u l=0.13u ng=43
XM26 OUT2 mid2 VSS   VSS   sg13_lv_nmos w=90u l=0.13u ng=18

* slice 3, 16 cells
* predriver NAND2: P on IN as today's predriver scaled (34 fingers); N on IN 1.3x and N
* on EN 4.3x today's scaled N, so that the stack pulls down as today's single N; the EN
* gate is static, so its width loads only the logic's output. The P on EN only holds
* mid3 high while the slice is off.
XM31 mid3 IN  VDD12 VDD12 sg13_lv_pmos w=170u l=0.13u ng=34
XM32 mid3 EN3 VDD12 VDD12 sg13_lv_pmos w=20u l=0.13u ng=4
XM33 mid3 IN  nst3  VSS   sg13_lv_nmos w=80u l=0.13u ng=16
XM34 nst3  EN3 VSS   VSS   sg13_lv_nmos w=270u l=0.13u ng=54
* output stage, today's 1150/470 um scaled: about 1.5 pF load (the slice's Cc in
* series with its gate, plus Cc's bottom plate), for <= 65 ps edges at ss_hot
XM35 OUT3 mid3 VDD12 VDD12 sg13_lv_pmos w=575u l=0.13u ng=115
XM36 OUT3 mid3 VSS   VSS   sg13_lv_nmos w=235u l=0.13u ng=47

* local rail decoupling, 6 x 8.4 pF, shared by the slices
* The output stages draw about 2 pC in 40 ps at the full step, so the rail needs charge close by.
XC1 VDD12 VSS cap_cmim w=75u l=75u
XC2 VDD12 VSS cap_cmim w=75u l=75u
XC3 VDD12 VSS cap_cmim w=75u l=75u
XC4 VDD12 VSS cap_cmim w=75u l=75u
XC5 VDD12 VSS cap_cmim w=75u l=75u
XC6 VDD12 VSS cap_cmim w=75u l=75u
.ends drv_last
