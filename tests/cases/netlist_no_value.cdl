* ------------------------------------------------------------------------
* netlist_no_value.cdl   Width with nothing after it
* ------------------------------------------------------------------------

.SUBCKT inv A Y VDD VSS
MP Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MN Y A VSS VSS sg13_lv_nmos w= l=0.13u
.ENDS
