* ------------------------------------------------------------------------
* celem_broken.spice   C-element netlist with a device of no model
* ------------------------------------------------------------------------

.subckt ogbal_celem2_1 A B Q VDD VSS
X0 Q A VSS VSS nokit_nmos w=0.5u l=0.13u
.ends
