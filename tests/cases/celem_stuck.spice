* ------------------------------------------------------------------------
* celem_stuck.spice   C-element netlist whose output never moves
* ------------------------------------------------------------------------

.subckt ogbal_celem2_1 A B Q VDD VSS
R0 Q VSS 1k
R1 state VSS 1k
C0 A VSS 1f
C1 B VSS 1f
.ends
