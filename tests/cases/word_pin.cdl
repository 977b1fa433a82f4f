* ------------------------------------------------------------------------
* word_pin.cdl   NAND2 with a word-line input, driving an inverter
* ------------------------------------------------------------------------

.SUBCKT word_pin A RSEL Z VDD VSS
*.PININFO A:I RSEL:I Z:O VDD:B VSS:B
MPA y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MPB y RSEL VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MNA y A mid VSS sg13_lv_nmos w=0.8u l=0.13u
MNB mid RSEL VSS VSS sg13_lv_nmos w=0.8u l=0.13u
MPI Z y VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MNI Z y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
