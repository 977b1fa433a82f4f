* ------------------------------------------------------------------------
* ogbal_tap_1.cdl   End-of-slice tap cell, ntap1 and ptap1 ties
* ------------------------------------------------------------------------

.SUBCKT ogbal_tap_1 VDD VSS
*.PININFO VDD:B VSS:B

* no devices: the ntap1 and ptap1 ties are wires to the rails in LVS
.ENDS
