* ------------------------------------------------------------------------
* aoi21.cdl   AND-OR-invert, two-input AND term
* ------------------------------------------------------------------------

.SUBCKT aoi21 A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
MPA1 up A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPA2 up A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPB Y B up VDD sg13_lv_pmos w=1.12u l=0.13u
MNA1 Y A1 down VSS sg13_lv_nmos w=0.74u l=0.13u
MNA2 down A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNB Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
