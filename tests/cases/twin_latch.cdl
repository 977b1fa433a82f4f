* ------------------------------------------------------------------------
* twin_latch.cdl   Cross-coupled inverter pair, one twin pair crossing
* ------------------------------------------------------------------------

.SUBCKT twin_latch y_T y_F VDD VSS
*.PININFO y_T:B y_F:B VDD:B VSS:B
*.CROSSING y_T y_F
MP_T y_T y_F VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_T y_T y_F VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_F y_F y_T VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_F y_F y_T VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
