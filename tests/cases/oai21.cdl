* ------------------------------------------------------------------------
* oai21.cdl   OR-AND-invert, two-input OR term
* ------------------------------------------------------------------------

.SUBCKT oai21 A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
MPA1 up A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPA2 Y A2 up VDD sg13_lv_pmos w=1.12u l=0.13u
MPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MNA1 down A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNA2 down A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNB Y B down VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
