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
They were first set by a schematic simulation run outside the repository.
The keeper testbench (section 4) now checks them on the extracted netlists
in every sign-off run.

3. ogbal_drread, dual-rail read buffer
======================================

3.1 Function
------------

RO_T = RI_T OR (Q_T AND RSEL) and RO_F = RI_F OR (Q_F AND RSEL). One read
buffer per bit and word forms a static read chain through the words of a
column. The chain returns to null as soon as RSEL falls, and it has no
three-state node.

3.2 Ports
---------

The ports of ogbal_drread_1, ogbal_drread_2 and ogbal_drread_4 are listed
below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - Q_T, Q_F
     - input
     - stored value of the word's storage bit
   * - RSEL
     - input
     - read select, from the word line on Metal2 at y = 2.52
   * - RI_T, RI_F
     - input
     - read chain from the word before
   * - RO_T, RO_F
     - output
     - read chain to the word after
   * - VDD, VSS
     - supply
     - rails

3.3 Devices
-----------

The devices of rail T are sized as the table below gives. Rail F holds the
same devices with T and F exchanged, and RSEL drives both rails. Where three
values are given they belong to drives 1, 2 and 4.

.. list-table::
   :header-rows: 1

   * - Device
     - Group
     - Gate
     - W
     - L
     - Fingers
   * - MNQ_T, MNS_T
     - NMOS series pair, VSS to aoi_T
     - Q_T, RSEL
     - 0.64
     - 0.13
     - 1
   * - MNR_T
     - NMOS, VSS to aoi_T
     - RI_T
     - 0.64
     - 0.13
     - 1
   * - MPQ_T, MPS_T
     - PMOS parallel pair, VDD to up_T
     - Q_T, RSEL
     - 1.00
     - 0.13
     - 1
   * - MPR_T
     - PMOS, up_T to aoi_T
     - RI_T
     - 1.00
     - 0.13
     - 1
   * - MPO_T
     - output inverter
     - aoi_T
     - 1.12, 2.24, 4.48
     - 0.13
     - 1, 2, 4
   * - MNO_T
     - output inverter
     - aoi_T
     - 0.74, 1.48, 2.96
     - 0.13
     - 1, 2, 4

The AND-OR-invert and its output inverter take the device sizes of the kit's
sg13g2_a21o_1. RSEL, which rises last in a read, sits next to the output
node in the NMOS series pair, and RI_x, the chain input, next to it in the
PMOS path, as in the kit's cell. No net crosses the axis but RSEL and the
rails, so the cell needs no crossover.

4. Keeper testbench
===================

4.1 Method
----------

The keeper testbench, benches/keeper.sp, is the [[bench]] named keeper in
signoff/ogbal.toml. It instantiates every drawn C-element by name, so that
`signoff` runs it on the extracted netlists at tt and ss and at tt with 30
mismatch samples. It covers ogbal_celem2 at drives 1, 2 and 4. The storage
bit joins it once it is drawn.

Each run has three transient analyses, listed below.

.. list-table::
   :header-rows: 1

   * - Analysis
     - Stimulus
     - Result
   * - input capacitance
     - A rises and falls on a copy of each cell with B low
     - the charge of both edges over twice the supply, and a load of four
       times that on the cell's output
   * - edges
     - A and B in turn, each edge a linear ramp of 4.179 ns (2.5074 ns from
       20 to 80 %, the slowest transition of the kit's 7 by 7 delay
       tables), 10 ns of disagreement between them, steps of 20 ps or less
     - a rise and a fall of Q after B and after A
   * - holds
     - the same sequence with 20 us of disagreement, input edges of 50 ps
       and steps of up to 20 ns
     - the movement of Q while A and B disagree, with Q low and with Q high

An edge fails when Q stands more than 10 % of the supply away from its old
level as its last input starts, has not crossed 50 % of the supply 5 ns
after that input's 50 %, or has not reached 90 % of its final level 20 ns
after that input starts. A hold fails when Q starts more than 10 % of the
supply away from the held level, or moves by more than 10 % of the supply
from the disagreeing input's start to the end of the hold, that input's
own edge included. keeper.failures counts the failed edges and holds of
every cell. The testbench also prints
the input capacitance of A (CELL_cin_ff), the delay of each edge from the
input's 50 % to the output's 50 % (CELL_EDGE_ns, where rise_b is the rise
of Q after B), and the movement of Q in each hold (CELL_HOLD_mv, where
hold0_a holds Q low with A high).

The stated times are given once, in the deck. 5 ns is half the 10 ns
period of a four-phase cycle. A hold of 20 us is long enough to show a
missing keeper: without its keeper, ogbal_celem2_1 holds the state node low
with A low and B high, but at ss and 125 C the node rises by 72 mV in the
first 1 us and by 159 mV in 2 us, and Q moves by 10 % of the supply after
7.6 us. That figure was made by hand with ngspice on the extracted netlist
of ogbal_celem2_1 with its two keeper devices taken out.

4.2 Checks of the method
------------------------

The input capacitance and the delay were each compared once with a second
measurement at tt on the extracted netlist of ogbal_celem2_1, by hand with
ngspice. The comparison is given in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Testbench
     - Second measurement
     - How
   * - input capacitance of A
     - 2.134 fF
     - 2.067 fF with A low, 1.872 fF with A high
     - the imaginary part of the input current in an AC analysis at 1 MHz
   * - rise of Q after B
     - 0.654 ns
     - 0.654 ns
     - a TRIG and TARG measure from B's 50 % to Q's 50 %
   * - fall of Q after A
     - 0.844 ns
     - 0.844 ns
     - the same, on the second falls of A and Q

The transient charge includes the current that flows into the stack's
middle node as it switches, which the small-signal figures leave out, so it
stands 3 to 14 % above them.

Two planted faults, listed as [[fault]] entries in signoff/ogbal.toml,
show that the testbench fails a cell whose keeper is wrong. Each patches
the schematic of ogbal_celem2_1 in a copy of the project, which then
draws and extracts that cell again. The results of the fault run are given
in the table below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - keeper.failures
   * - keeper_strong
     - keeper devices of 1.24/0.13 and 0.50/0.13, as one device of each
       stack
     - 6 at tt and at ss
   * - keeper_removed
     - both keeper devices taken out
     - 2 at ss, 0 at tt, where leakage is too low to move Q within 20 us

4.3 Results
-----------

The figures of ogbal_celem2 are given in the table below, at tt and ss and
as the range over the 30 mismatch samples at tt. They were made by
``signoff sim signoff/ogbal.toml keeper`` on the extracted netlists of the
build in the commit that added this table, and every sign-off run repeats
them with the same seeds. Delays are in ns, and holds give the largest of
the four movements of Q in mV.

.. list-table::
   :header-rows: 1

   * - Cell
     - Figure
     - tt
     - ss
     - tt, 30 samples
   * - ogbal_celem2_1
     - rise after B, after A
     - 0.654, 0.610
     - 0.913, 0.875
     - 0.562 to 0.781, 0.471 to 0.732
   * - ogbal_celem2_1
     - fall after B, after A
     - 1.047, 0.844
     - 1.132, 0.975
     - 0.992 to 1.115, 0.794 to 0.904
   * - ogbal_celem2_1
     - largest hold movement
     - 10.4
     - 13.5
     - 10.1 to 10.6
   * - ogbal_celem2_2
     - rise after B, after A
     - 0.716, 0.669
     - 0.989, 0.948
     - 0.633 to 0.799, 0.505 to 0.785
   * - ogbal_celem2_2
     - fall after B, after A
     - 1.066, 0.863
     - 1.160, 1.003
     - 1.007 to 1.111, 0.806 to 0.895
   * - ogbal_celem2_2
     - largest hold movement
     - 10.7
     - 12.7
     - 10.3 to 10.8
   * - ogbal_celem2_4
     - rise after B, after A
     - 0.822, 0.767
     - 1.116, 1.066
     - 0.730 to 0.961, 0.646 to 0.883
   * - ogbal_celem2_4
     - fall after B, after A
     - 1.133, 0.924
     - 1.247, 1.083
     - 1.088 to 1.200, 0.858 to 1.011
   * - ogbal_celem2_4
     - largest hold movement
     - 6.6
     - 8.2
     - 6.5 to 7.5

Every edge and hold passed, so keeper.failures is 0 at both corners and in
every sample. The largest movement, 13.5 mV at ss, is the coupling of the
50 ps input edge into Q, an eighth of the 108 mV limit there. The input
capacitance of A is 2.13 to 2.28 fF at tt and 2.04 to 2.18 fF at ss, so
each load is 8.2 to 9.1 fF.

5. Characterisation
===================

5.1 Method
----------

The Liberty files lib/ogbal_tt_1p20V_25C.lib and lib/ogbal_ss_1p08V_125C.lib
are written by the characteriser ``python -m ogbal.characterise``, which
``make`` runs after ``signoff extract``. It simulates build/extracted/NAME.spice,
the netlist that `signoff` judges, never the schematic, with the kit's model
sections of the corner: mos_tt and dio_tt at 1.20 V and 25 C, mos_ss and
dio_ss at 1.08 V and 125 C. ``make views`` copies the built files to lib/ and
writes the specify blocks of the Verilog models from the typical file.

Every timing table is 7 by 7 over the index values of the kit's
TIMING_DELAY_7x7ds1 template, input transition 0.0186 to 2.5074 ns and
output load 0.001 to 0.3 pF, so that each table compares with the kit's own
cells point for point. Thresholds are those of the kit's Liberty: delays
from 50 % of the input to 50 % of the output, transitions from 20 to 80 %
with a derate of 1. An input edge is a straight ramp whose 20 to 80 % time
is the index value, so it runs from rail to rail in the index value over 0.6.

One ngspice run covers a whole table for one arc, one side state and one
output edge. It steps the transition and the load with alterparam and
reset, with a time step of at most 10 ps. Every point starts from an
operating point with the side inputs at their levels, and the related
input moves 50 ps later. A C-element's held output is steered to its old
level by .nodeset on Q and on its inner node. Each run has its own folder
under build/characterise and one thread, and the runs share a pool of as
many workers as ``make`` has jobs.

The window of an edge lasts the input ramp, plus 0.6 ns, plus the load
times 18 kohm at tt or 24 kohm at ss divided by the drive. The output must
stand within 1 % of the supply of its old rail when the window opens and
of its new rail when it closes, or the characteriser stops and names the
cell, corner, arc and table point. A failed or missing measurement, an
ngspice error or warning, and a missing netlist stop it in the same way.

The other figures are taken as the table below gives.

.. list-table::
   :header-rows: 1

   * - Figure
     - Taken as
   * - delay, transition
     - at every table point, the greatest over the side states that the
       arc's `when` and the cell's legal inputs allow
   * - internal energy
     - energy drawn from VDD over the edge's window, less the load's CV2
       for an output rise, averaged over the side states; rise_power and
       fall_power of the arc's related pin. Leakage over a window comes to
       at most about 0.04 fJ, at ss, and is not taken off
   * - pin capacitance
     - charge drawn from the input's source over the window divided by the
       supply, the median over every point and side state of the pin's arcs,
       for each input edge
   * - leakage
     - an operating point in every legal static state, counting the power
       of every source (VDD and the input drivers); a state held by a
       C-element is steered by .nodeset on Q, and every output is checked
       against its expected level

5.2 Arcs
--------

The arcs of each family are listed below. Every arc is positive unate.

.. list-table::
   :header-rows: 1

   * - Family
     - Arc
     - When
     - Side states
   * - ogbal_celem2
     - A to Q, B to Q
     - none
     - one for each edge: the other input already at the new level, Q held
       at the old one
   * - ogbal_drread
     - RI_T to RO_T
     - !(Q_T*RSEL)
     - five
   * - ogbal_drread
     - Q_T to RO_T
     - RSEL*!RI_T
     - two (RI_F low or high)
   * - ogbal_drread
     - RSEL to RO_T
     - Q_T*!RI_T
     - two (RI_F low or high)

Rail F has the same arcs with T and F exchanged. A dual-rail pair is never
high on both rails, and signoff/ogbal.toml states that with `legal` for
each read buffer, so no side state or leakage state sets both. The
C-element is described by a statetable with the internal node IQ, and the
read buffer by plain functions. ogbal_tap_1 is in both files with its area
alone, marked dont_use.

An input edge that moves no output, such as A of a C-element while B
disagrees, carries no internal power group, so the Liberty holds no energy
for it (design review E34).

5.3 Results
-----------

The characterisation run that wrote the committed files took 684 s at ss
and 693 s at tt, 1377 s in all with 2 workers, each a single ngspice
thread. It made 129 runs at each corner: 36 tables for each read buffer,
four for each C-element, and one leakage run for each read buffer and two
for each C-element. The budget is 25 minutes for both corners. In the
clean-clone CI run of commit 8b288b1, pinned to 2 cores, the same
characterisation took 732 s at ss and 653 s at tt, 1385 s in all.

A sign-off run limited to liberty, arcs, logic and rebuilt on those files
passed every item: 80 of liberty, 296 of arcs, 37 of logic and 15 of
rebuilt. In the arcs items, table delays and transitions that differ from
the fresh ngspice run by more than 2 ps differ by at most 1.0 %, and the
rest by at most 0.9 ps. Energies came within 4.3 % and leakage within
0.1 %. The delay, transition and energy of each cell at tt beside the
nearest kit cell are given in the README, section 5. Each rail of
ogbal_drread_1 has the device sizes of sg13g2_a21o_1, and its arcs come
within 5 % of the kit's own tables in delay and transition and within 7 %
in energy, which serves as a second check of the method against a
characterisation made elsewhere.
