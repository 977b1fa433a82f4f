* ------------------------------------------------------------------------
* nand2_inv.cdl   NAND2 driving an inverter
* ------------------------------------------------------------------------

.SUBCKT nand2_inv a b z VDD VSS
MPA y a VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MPB y b VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MNA y a mid VSS sg13_lv_nmos w=0.8u l=0.13u
MNB mid b VSS VSS sg13_lv_nmos w=0.8u l=0.13u
MPI z y VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MNI z y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
