* ------------------------------------------------------------------------
* netlist_floating.cdl   Source node that joins nothing
* ------------------------------------------------------------------------

.SUBCKT inv A Y VDD VSS
MP Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MN Y A stray VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
