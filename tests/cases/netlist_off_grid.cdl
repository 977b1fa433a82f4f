* ------------------------------------------------------------------------
* netlist_off_grid.cdl   Width off the 5 nm grid
* ------------------------------------------------------------------------

.SUBCKT inv A Y VDD VSS
MP Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MN Y A VSS VSS sg13_lv_nmos w=0.503u l=0.13u
.ENDS
