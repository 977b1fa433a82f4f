* ------------------------------------------------------------------------
* placement_pair.cdl   Dual-rail inverter pair and an enable inverter
* ------------------------------------------------------------------------

.SUBCKT placement_pair a_T a_F y_T y_F e z VDD VSS
MP_T y_F a_T VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MN_T y_F a_T VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_F y_T a_F VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MN_F y_T a_F VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPE z e VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MNE z e VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
