.. ----------------------------------------------------------------------
.. cells.rst   Datasheet of the Ogbal cells
.. ----------------------------------------------------------------------

====================
Ogbal cell datasheet
====================

Every cell is a hand-written CDL schematic in cells/NAME/NAME.cdl, drawn by
the layout engine on the slice template, with a Verilog model beside it in
cells/NAME/NAME.v. Devices are sg13_lv_pmos and sg13_lv_nmos of IHP SG13G2.
Widths and lengths are in micrometres, and a width is the total over all
fingers of the device.

1. ogbal_drbit, dual-rail storage bit
=====================================

1.1 Function
------------

Each rail is a 3-input Muller C-element with a weak keeper, Q_T = C(D_T,
SEL, RACK) and Q_F = C(D_F, SEL, RACK), and LACK = NOR(Q_T, Q_F). A word
holds its value while SEL is low and RACK is high, whatever the shared write
bit lines carry.

1.2 Ports
---------

The ports of ogbal_drbit_1, ogbal_drbit_2 and ogbal_drbit_4 are listed
below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - D_T, D_F
     - input
     - write data, dual rail, from the write bit lines WD_T and WD_F
   * - SEL
     - input
     - word select
   * - RACK
     - input
     - acknowledge from the next stage, low to clear both rails
   * - Q_T, Q_F
     - output
     - stored value, dual rail
   * - LACK
     - output
     - completion, high when both rails are low
   * - VDD, VSS
     - supply
     - rails

1.3 Devices
-----------

The devices of rail T are sized as the table below gives. Rail F holds the
same devices with T and F exchanged, so that MPN2_F has its gate on Q_T. The
drive only sets the output inverters, and where three values are given they
belong to drives 1, 2 and 4.

.. list-table::
   :header-rows: 1

   * - Device
     - Group
     - Gate
     - W
     - L
     - Fingers
   * - MP1_T, MP2_T, MP3_T
     - PMOS stack, VDD to state_T
     - D_T, SEL, RACK
     - 1.24
     - 0.13
     - 1
   * - MN1_T, MN2_T, MN3_T
     - NMOS stack, VSS to state_T
     - D_T, SEL, RACK
     - 0.50
     - 0.13
     - 1
   * - MPK_T
     - keeper
     - Q_T
     - 0.30
     - 0.80
     - 1
   * - MNK_T
     - keeper
     - Q_T
     - 0.30
     - 0.80
     - 1
   * - MPI_T
     - output inverter
     - state_T
     - 1.12, 2.24, 4.48
     - 0.13
     - 1, 2, 4
   * - MNI_T
     - output inverter
     - state_T
     - 0.74, 1.48, 2.96
     - 0.13
     - 1, 2, 4
   * - MPN1_T
     - NOR pull-up, VDD side
     - Q_T
     - 0.56
     - 0.13
     - 1
   * - MPN2_T
     - NOR pull-up, LACK side
     - Q_F
     - 0.56
     - 0.13
     - 1
   * - MNN_T
     - NOR pull-down
     - Q_F
     - 0.74
     - 0.13
     - 1

The stacks and the keeper are those of ogbal_celem2 with a third device in
each stack. The data input sits next to the rail in both stacks. The NOR
pull-up is split into two stacks of half the PMOS width of the kit's
sg13g2_nor2_1 (1.12), in opposite order, and each pull-down takes the kit's
NMOS width. Each pull-down takes the gate of the LACK-side pull-up in its own
half (MNN_T and MPN2_T both on Q_F), so the two share one poly line and LACK
has one contact column in both rows. Every device then has a twin, and Q_T and
Q_F carry the same gate load: one pull-down and two half pull-ups each. Q_T and Q_F are the two nets that cross the cell's axis, and the CDL
names them on its ``*.CROSSING`` line.

1.4 Sizing
----------

The stacks and the keeper were checked by ngspice on the schematic. Q_T and
Q_F are forced to their old value, which opens the loop, and the keeper
then holds the old state at full strength while the stack pulls the state
node the other way. The state node must pass the trip point of the output inverter
(where its input equals its output) by 100 mV or more, both when it is
pulled up with every input low and when it is pulled down with every input
high. The figures are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pulled up (V)
     - Pulled down (V)
     - Trip point (V)
     - Margin up (mV)
     - Margin down (mV)
   * - tt, 1.20 V, 25 C
     - 0.933
     - 0.059
     - 0.606
     - 327
     - 546
   * - ss, 1.08 V, 125 C
     - 0.893
     - 0.051
     - 0.545
     - 348
     - 494

Both rails and all three drives gave the same figures, because the drives
keep the finger width and ratio of the output inverter. Every margin is well
above 100 mV, and the sizes of ogbal_celem2 were kept. The figures were made
with ngspice-45 by ``python3 benches/drbit_sizing.py``, which turns the three
CDL files into ngspice netlists and runs benches/drbit_sizing.sp at both
corners in a run folder under /tmp. The script fails when a margin falls short
of that.

Outside the signed-off corners, the second round of the design review found
the falling margin down to 27 to 68 mV at fs (1.08 V, -40 C). The ff
corner must check it again.

2. ogbal_celem2, Muller C-element
=================================

2.1 Function
------------

Q = C(A, B). Q follows A and B when they agree and holds while they
disagree, with a weak keeper on the state node.

2.2 Ports
---------

The ports of ogbal_celem2_1, ogbal_celem2_2 and ogbal_celem2_4 are listed
below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A, B
     - input
     - C-element inputs
   * - Q
     - output
     - C-element output
   * - VDD, VSS
     - supply
     - rails

2.3 Devices
-----------

The devices are sized as the table below gives. Where three values are
given, they belong to drives 1, 2 and 4.

.. list-table::
   :header-rows: 1

   * - Device
     - Group
     - Gate
     - W
     - L
     - Fingers
   * - MPA, MPB
     - PMOS stack, VDD to state
     - A, B
     - 1.24
     - 0.13
     - 1
   * - MNA, MNB
     - NMOS stack, VSS to state
     - A, B
     - 0.50
     - 0.13
     - 1
   * - MPK
     - keeper
     - Q
     - 0.30
     - 0.80
     - 1
   * - MNK
     - keeper
     - Q
     - 0.30
     - 0.80
     - 1
   * - MPI
     - output inverter
     - state
     - 1.12, 2.24, 4.48
     - 0.13
     - 1, 2, 4
   * - MNI
     - output inverter
     - state
     - 0.74, 1.48, 2.96
     - 0.13
     - 1, 2, 4

The PMOS stack width and the keeper length come from design review case E2.
They were set by a schematic simulation run outside the repository, and the
keeper testbench that will check them in sign-off does not exist yet.
