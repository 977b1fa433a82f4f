* ------------------------------------------------------------------------
* twin_latch_sel.cdl   Cross-coupled pair with a SEL foot, no RACK
* ------------------------------------------------------------------------

.SUBCKT twin_latch_sel y_T y_F SEL VDD VSS
*.PININFO y_T:B y_F:B SEL:I VDD:B VSS:B
*.CROSSING y_T y_F
MP_T y_T y_F VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_T y_T y_F n_T VSS sg13_lv_nmos w=0.74u l=0.13u
MS_T n_T SEL VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_F y_F y_T VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_F y_F y_T n_F VSS sg13_lv_nmos w=0.74u l=0.13u
MS_F n_F SEL VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
