* ------------------------------------------------------------------------
* twins_bit.cdl   Twin-net fixture for the twins bench
* ------------------------------------------------------------------------

.SUBCKT twins_bit A_T A_F B_T B_F x1_Q_T x1_Q_F x1_R_T x1_R_F SEL VDD VSS
*.PININFO A_T:I A_F:I B_T:I B_F:I x1_Q_T:O x1_Q_F:O x1_R_T:O x1_R_F:O SEL:I VDD:B VSS:B

MN1_T A_T    SEL  B_T    VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN1_F A_F    SEL  B_F    VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2_T x1_Q_T A_T  VSS    VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2_F x1_Q_F A_F  VSS    VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP3_T x1_R_T B_T  VDD    VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP3_F x1_R_F B_F  VDD    VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
.ENDS
