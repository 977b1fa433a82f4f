* ------------------------------------------------------------------------
* ogbal_drread_1.cdl   Dual-rail read buffer, drive 1
* ------------------------------------------------------------------------

.SUBCKT ogbal_drread_1 Q_T Q_F RSEL RI_T RI_F RO_T RO_F VDD VSS
*.PININFO Q_T:I Q_F:I RSEL:I RI_T:I RI_F:I RO_T:O RO_F:O VDD:B VSS:B

* AND-OR-invert, RSEL next to the output node
MNQ_T  mid_T   Q_T     VSS   VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MNS_T  aoi_T   RSEL    mid_T VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MNR_T  aoi_T   RI_T    VSS   VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPQ_T  up_T    Q_T     VDD   VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MPS_T  up_T    RSEL    VDD   VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MPR_T  aoi_T   RI_T    up_T  VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1

MNQ_F  mid_F   Q_F     VSS   VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MNS_F  aoi_F   RSEL    mid_F VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MNR_F  aoi_F   RI_F    VSS   VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPQ_F  up_F    Q_F     VDD   VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MPS_F  up_F    RSEL    VDD   VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MPR_F  aoi_F   RI_F    up_F  VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1

* output inverter
MPO_T  RO_T    aoi_T   VDD   VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNO_T  RO_T    aoi_T   VSS   VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1

MPO_F  RO_F    aoi_F   VDD   VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNO_F  RO_F    aoi_F   VSS   VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
