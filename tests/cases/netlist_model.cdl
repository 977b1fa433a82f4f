* ------------------------------------------------------------------------
* netlist_model.cdl   Device on a model of no kit
* ------------------------------------------------------------------------

.SUBCKT inv A Y VDD VSS
MP Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MN Y A VSS VSS nokit_nmos w=0.5u l=0.13u
.ENDS
