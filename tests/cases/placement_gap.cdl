* ------------------------------------------------------------------------
* placement_gap.cdl   Two pull-downs with no net in common
* ------------------------------------------------------------------------

.SUBCKT placement_gap a b y1 y2 s1 s2 VSS
MN1 y1 a s1 VSS sg13_lv_nmos w=0.5u l=0.13u
MN2 y2 b s2 VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
