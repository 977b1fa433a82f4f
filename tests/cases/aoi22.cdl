* ------------------------------------------------------------------------
* aoi22.cdl   AND-OR-invert, two two-input AND terms
* ------------------------------------------------------------------------

.SUBCKT aoi22 A1 A2 B1 B2 Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
MPA1 up A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPA2 up A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPB1 Y B1 up VDD sg13_lv_pmos w=1.12u l=0.13u
MPB2 Y B2 up VDD sg13_lv_pmos w=1.12u l=0.13u
MNA1 Y A1 down_a VSS sg13_lv_nmos w=0.74u l=0.13u
MNA2 down_a A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNB1 Y B1 down_b VSS sg13_lv_nmos w=0.74u l=0.13u
MNB2 down_b B2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
