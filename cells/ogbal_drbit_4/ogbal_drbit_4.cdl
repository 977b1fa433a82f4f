* ------------------------------------------------------------------------
* ogbal_drbit_4.cdl   WCHB dual-rail storage bit, drive 4
* ------------------------------------------------------------------------

.SUBCKT ogbal_drbit_4 D_T D_F SEL RACK Q_T Q_F LACK VDD VSS
*.PININFO D_T:I D_F:I SEL:I RACK:I Q_T:O Q_F:O LACK:O VDD:B VSS:B
*.CROSSING Q_T Q_F

* input stacks, data next to the rails
MP1_T  p1_T    D_T     VDD   VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP2_T  p2_T    SEL     p1_T  VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP3_T  state_T RACK    p2_T  VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MN3_T  state_T RACK    n2_T  VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2_T  n2_T    SEL     n1_T  VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1_T  n1_T    D_T     VSS   VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1

MP1_F  p1_F    D_F     VDD   VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP2_F  p2_F    SEL     p1_F  VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP3_F  state_F RACK    p2_F  VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MN3_F  state_F RACK    n2_F  VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2_F  n2_F    SEL     n1_F  VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1_F  n1_F    D_F     VSS   VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1

* weak keeper
MPK_T  state_T Q_T     VDD   VDD sg13_lv_pmos m=1 w=0.30u l=0.80u ng=1
MNK_T  state_T Q_T     VSS   VSS sg13_lv_nmos m=1 w=0.30u l=0.80u ng=1

MPK_F  state_F Q_F     VDD   VDD sg13_lv_pmos m=1 w=0.30u l=0.80u ng=1
MNK_F  state_F Q_F     VSS   VSS sg13_lv_nmos m=1 w=0.30u l=0.80u ng=1

* output inverter
MPI_T  Q_T     state_T VDD   VDD sg13_lv_pmos m=1 w=4.48u l=0.13u ng=4
MNI_T  Q_T     state_T VSS   VSS sg13_lv_nmos m=1 w=2.96u l=0.13u ng=4

MPI_F  Q_F     state_F VDD   VDD sg13_lv_pmos m=1 w=4.48u l=0.13u ng=4
MNI_F  Q_F     state_F VSS   VSS sg13_lv_nmos m=1 w=2.96u l=0.13u ng=4

* completion NOR
* The pull-up is split into two half-width stacks in opposite order, so
* that every NOR device has a twin and Q_T and Q_F see equal loads. Each
* pull-down takes the gate of the LACK-side pull-up of its own stack, so
* the two share a poly line and LACK one contact column in both rows.
MPN1_T nor_T   Q_T     VDD   VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MPN2_T LACK    Q_F     nor_T VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MNN_T  LACK    Q_F     VSS   VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1

MPN1_F nor_F   Q_F     VDD   VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MPN2_F LACK    Q_T     nor_F VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1
MNN_F  LACK    Q_T     VSS   VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
