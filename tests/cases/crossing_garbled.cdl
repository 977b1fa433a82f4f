* ------------------------------------------------------------------------
* crossing_garbled.cdl   Crossing net named without its twin
* ------------------------------------------------------------------------

.SUBCKT crossing_garbled y_T y_F VDD VSS
*.CROSSING y_T
MP_T y_T y_F VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_T y_T y_F VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_F y_F y_T VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_F y_F y_T VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
