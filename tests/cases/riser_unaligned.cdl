* ------------------------------------------------------------------------
* riser_unaligned.cdl   Twin cell whose drain nets never share a column
* ------------------------------------------------------------------------

* z_x is a drain of column a in the PMOS row and of column b in the NMOS
* row, and w_x the other way round, so neither net has one contact column
* in both rows.
.SUBCKT riser_unaligned a_T b_T a_F b_F z_T w_T z_F w_F VDD VSS
*.PININFO a_T:I b_T:I a_F:I b_F:I z_T:O w_T:O z_F:O w_F:O VDD:B VSS:B
MP1_T z_T a_T VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2_T w_T b_T VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1_T z_T b_T VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2_T w_T a_T VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1_F z_F a_F VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2_F w_F b_F VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1_F z_F b_F VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2_F w_F a_F VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
