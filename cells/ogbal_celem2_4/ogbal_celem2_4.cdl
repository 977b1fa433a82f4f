* ------------------------------------------------------------------------
* ogbal_celem2_4.cdl   Muller C-element, weak keeper, drive 4
* ------------------------------------------------------------------------

.SUBCKT ogbal_celem2_4 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B

* input stacks
MPA mid_p A VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MPB state B mid_p VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MNA mid_n A VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNB state B mid_n VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1

* weak keeper
MPK state Q VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.80u ng=1
MNK state Q VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.80u ng=1

* output inverter
MPI Q state VDD VDD sg13_lv_pmos m=1 w=4.48u l=0.13u ng=4
MNI Q state VSS VSS sg13_lv_nmos m=1 w=2.96u l=0.13u ng=4
.ENDS
