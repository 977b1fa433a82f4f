* ------------------------------------------------------------------------
* pininfo_garbled.cdl   Pin direction that is not I, O or B
* ------------------------------------------------------------------------

.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:Q VDD:B VSS:B
MP Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
