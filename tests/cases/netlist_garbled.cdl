* ------------------------------------------------------------------------
* netlist_garbled.cdl   Device line with its name lost
* ------------------------------------------------------------------------

.SUBCKT inv A Y VDD VSS
MP Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
