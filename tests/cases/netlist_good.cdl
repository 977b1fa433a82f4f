* ------------------------------------------------------------------------
* netlist_good.cdl   NAND2 with a four-finger pull-down
* ------------------------------------------------------------------------

.SUBCKT nand2_wide A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MPA Y A VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MPB Y B VDD VDD sg13_lv_pmos m=2 w=0.62u l=0.13u ng=1
MNA Y A mid VSS sg13_lv_nmos m=1 w=2.96u l=0.13u ng=4
MNB mid B VSS VSS sg13_lv_nmos m=1
+ w=2.96u l=0.13u ng=4
.ENDS
