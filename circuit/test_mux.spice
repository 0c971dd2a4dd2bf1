* ---------------------------------------------------------------------------
* test_mux.spice  two-way analog test mux onto TEST
* ---------------------------------------------------------------------------
.subckt test_mux VDET VREP TEST TM_ON TM_SEL VDD12 VSS

* select inverter
XM1 select_b TM_SEL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2 select_b TM_SEL VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1

* detector path enable, active low: nand(TM_ON, TM_SEL)
XM3 detector_on_b TM_ON stack_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM4 stack_1 TM_SEL VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM5 detector_on_b TM_ON VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1
XM6 detector_on_b TM_SEL VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1
XM7 detector_on detector_on_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM8 detector_on detector_on_b VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1

* replica path enable, active low: nand(TM_ON, not TM_SEL)
XM9 replica_on_b TM_ON stack_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM10 stack_2 select_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM11 replica_on_b TM_ON VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1
XM12 replica_on_b select_b VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1
XM13 replica_on replica_on_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM14 replica_on replica_on_b VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1

* transmission gates
* Wide for the mid-rail weak zone of a 1.08 V rail at ss_cold.
XM15 TEST detector_on VDET VSS sg13_lv_nmos w=40u l=0.13u ng=8
XM16 TEST detector_on_b VDET VDD12 sg13_lv_pmos w=80u l=0.13u ng=16
XM17 TEST replica_on VREP VSS sg13_lv_nmos w=40u l=0.13u ng=8
XM18 TEST replica_on_b VREP VDD12 sg13_lv_pmos w=80u l=0.13u ng=16
.ends test_mux
