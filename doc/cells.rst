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
     - word select, the cell's Metal2 run on y = 0.84
   * - RACK
     - input
     - acknowledge from the next stage, low to clear both rails, the cell's
       Metal2 run on y = 2.52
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

1.5 Layout
----------

The cell is drawn by the layout engine from its CDL. The placement model
holds the True half and proves it optimal, and the False half is its mirror
image. The widths are given in the table below, from the solver report of
``make``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Width (um)
     - Area (um2)
     - Ratio to sg13g2_dlhq_1
     - Diffusion breaks
   * - ogbal_drbit_1
     - 21
     - 10.08
     - 38.1024
     - 1.235
     - 3
   * - ogbal_drbit_2
     - 23
     - 11.04
     - 41.7312
     - 1.353
     - 3
   * - ogbal_drbit_4
     - 27
     - 12.96
     - 48.9888
     - 1.588
     - 3

Each width is the least that the placement model allows, and no placement
was refused by the wiring under the router's pin rule. Q_T and Q_F cross
the axis once, by the fixed Metal2 motif on the tracks 1.26 and 2.10
(architecture document, section 4.3). SEL and RACK each cross the cell on a
straight Metal2 run on their word-line tracks, 0.84 and 2.52, and each half
lands on the run by a Via1 at mirrored places outside the crossover window.
A run reaches from its outermost landing, with the landing's enclosure, to
that landing's mirror image, so a pin beyond its ends can be left downwards.
The two runs map onto each other under the half turn about the pad track,
so the window holds the motif, the runs and Metal1 that is its own half
turn. In the LEF the runs and the cuts on them are the pins of SEL and
RACK, the bounding box of the motif's Metal2 is an obstruction, and every
other Via1 cut is given in its pin or as an obstruction. Every other signal
pin holds two Metal1 pads of a whole Via1 landing a Via1 pitch apart, whose
cut and upright Metal2 landing keep V1.b and M2.b from the cell's own cuts
and Metal2, both runs and the motif included (design review R27 and R29).
LACK's places stand outside the window, on 2.10 in drives 1 and 2 and on
2.52 beyond the ends of the RACK run in drive 4. OpenROAD reaches every pin
of every drive in the 14 placements of its pin access check.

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
     - read select, the cell's Metal2 run on y = 2.94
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
mismatch samples. It covers ogbal_celem2 and both latches of ogbal_drbit, at
drives 1, 2 and 4. Each storage bit is taken twice, once with the data on
D_T and D_F low and once the other way round, so that each latch sees the
same sequence and no dual-rail pair is ever high on both rails.

Each run has three transient analyses, listed below.

.. list-table::
   :header-rows: 1

   * - Analysis
     - Stimulus
     - Result
   * - input capacitance
     - A rises and falls on a copy of each C-element with B low
     - the charge of both edges over twice the supply, and a load of four
       times that on the output of the C-element and of both latches of
       the storage bit of the same drive
   * - edges
     - each edge a linear ramp of 4.179 ns (2.5074 ns from 20 to 80 %, the
       slowest transition of the kit's 7 by 7 delay tables), 10 ns of
       disagreement before each edge, steps of 100 ps or less
     - a rise and a fall of each output after each of its inputs
   * - holds
     - the same sequences with 20 us of disagreement, input edges of 50 ps
       and steps of up to 100 ns
     - the movement of each output while its inputs disagree, low and high

The C-element sees A and B in turn. The storage bit sees the sequence below,
in which two inputs move together into each hold, so that each hold has one
input against the other two, the states in which the leaking stack has a
single device off. Each input is then the last to rise and the last to fall
once.

.. list-table::
   :header-rows: 1

   * - Phase
     - Inputs that move
     - D, SEL, RACK after
     - Q
   * - 1
     - D and SEL rise
     - 1 1 0
     - held low
   * - 2
     - RACK rises
     - 1 1 1
     - rises
   * - 3
     - D and SEL fall
     - 0 0 1
     - held high
   * - 4
     - RACK falls
     - 0 0 0
     - falls
   * - 5
     - SEL and RACK rise
     - 0 1 1
     - held low
   * - 6
     - D rises
     - 1 1 1
     - rises
   * - 7
     - SEL and RACK fall
     - 1 0 0
     - held high
   * - 8
     - D falls
     - 0 0 0
     - falls
   * - 9
     - D and RACK rise
     - 1 0 1
     - held low
   * - 10
     - SEL rises
     - 1 1 1
     - rises
   * - 11
     - D and RACK fall
     - 0 1 0
     - held high
   * - 12
     - SEL falls
     - 0 0 0
     - falls

D_T has the stack devices of A, so each latch carries the load of the
C-element of its drive. Measured on the extracted netlists at ss, the input
capacitance of D_T was 2.09 fF against 2.04 fF for A at drive 1.

An edge fails when the output stands more than 10 % of the supply away from
its old level as its last input starts, has not crossed 50 % of the supply
5 ns after that input's 50 %, or has not reached 90 % of its final level
20 ns after that input starts. A hold fails when the output starts more than
10 % of the supply away from the held level, or moves by more than 10 % of
the supply from the start of the hold's input edges to the end of the hold,
those edges included. keeper.failures counts the failed edges and holds of
every cell. The testbench also prints the input capacitance of A
(celem2_N_cin_ff), the delay of each edge from the input's 50 % to the
output's 50 % and the movement of the output in each hold. For the
C-element these are celem2_N_EDGE_ns, where rise_b is the rise of Q after B,
and celem2_N_HOLD_mv, where hold0_a holds Q low with A high. For the storage
bit they are drbit_N_RAIL_EDGE_ns, where rise_rack is the rise of the
latch's Q after RACK, and drbit_N_RAIL_HOLD_mv, where hold0_110 holds Q low
with D and SEL high and RACK low.

Every input starts low, so every output starts low and the middle node of
every NMOS stack floats. Both are given a nodeset of 0 V for the first
operating point (design review E39).

The stated times are given once, in the deck. 5 ns is half the 10 ns
period of a four-phase cycle. A hold of 20 us is long enough to show a
missing keeper: without its keeper, ogbal_celem2_1 holds the state node low
with A low and B high, but at ss and 125 C the node rises by 72 mV in the
first 1 us and by 159 mV in 2 us, and Q moves by 10 % of the supply after
7.6 us. That figure was made by hand with ngspice on the extracted netlist
of ogbal_celem2_1 with its two keeper devices taken out.

4.2 Checks of the method
------------------------

The input capacitance and four delays were each compared once with a second
measurement at tt on the extracted netlists, by hand with ngspice. The
input capacitance was compared on ogbal_celem2_1 when the testbench was
written, and its figure has not moved since. The delays were compared on a
copy of the present deck with TRIG and TARG measures added to the edge run.
The comparison is given in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Testbench
     - Second measurement
     - How
   * - input capacitance of A, ogbal_celem2_1
     - 2.134 fF
     - 2.067 fF with A low, 1.872 fF with A high
     - the imaginary part of the input current in an AC analysis at 1 MHz
   * - rise of Q after B, ogbal_celem2_1
     - 0.640 ns
     - 0.640 ns
     - a TRIG and TARG measure from B's 50 % to Q's 50 %
   * - fall of Q after A, ogbal_celem2_1
     - 0.823 ns
     - 0.823 ns
     - the same, on the second falls of A and Q
   * - rise of Q_T after RACK, ogbal_drbit_1
     - 0.814 ns
     - 0.814 ns
     - the same, on the first rises of RACK and Q_T
   * - fall of Q_T after SEL, ogbal_drbit_1
     - 1.240 ns
     - 1.240 ns
     - the same, on the third falls of SEL and Q_T

The transient charge includes the current that flows into the stack's
middle node as it switches, which the small-signal figures leave out, so it
stands 3 to 14 % above them.

Two planted faults, listed as [[fault]] entries in signoff/ogbal.toml,
show that the testbench fails a cell whose keeper is wrong. Each patches
the schematic of ogbal_celem2_1 in a copy of the project, which then
draws and extracts that cell again. The results of the fault run in the
clean-clone CI run of commit 8d3d8ed are given in the table below, the same
as before the storage bit joined the testbench.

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

The figures are given in the tables below, at tt and ss and as the range
over the 30 mismatch samples at tt. They were made by the sign-off run of
the clean-clone CI run of commit 8d3d8ed on the extracted netlists of its
build. Every sign-off run repeats the testbench with the same seeds, but
the layouts of the pin rule (design review, section 10) changed the
netlists, so runs since then differ slightly from the table. Delays are
in ns, and a hold figure is the largest movement of the output over all
holds, in mV. The C-elements are given below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Figure
     - tt
     - ss
     - tt, 30 samples
   * - ogbal_celem2_1
     - rise after B, after A
     - 0.640, 0.602
     - 0.907, 0.872
     - 0.548 to 0.771, 0.462 to 0.721
   * - ogbal_celem2_1
     - fall after B, after A
     - 1.023, 0.823
     - 1.120, 0.969
     - 0.975 to 1.095, 0.781 to 0.889
   * - ogbal_celem2_1
     - largest hold movement
     - 10.4
     - 13.5
     - 10.1 to 10.6
   * - ogbal_celem2_2
     - rise after B, after A
     - 0.703, 0.659
     - 0.983, 0.941
     - 0.617 to 0.789, 0.496 to 0.778
   * - ogbal_celem2_2
     - fall after B, after A
     - 1.042, 0.841
     - 1.148, 0.992
     - 0.988 to 1.091, 0.790 to 0.881
   * - ogbal_celem2_2
     - largest hold movement
     - 10.3
     - 12.6
     - 10.0 to 10.7
   * - ogbal_celem2_4
     - rise after B, after A
     - 0.809, 0.761
     - 1.108, 1.063
     - 0.716 to 0.952, 0.633 to 0.877
   * - ogbal_celem2_4
     - fall after B, after A
     - 1.112, 0.905
     - 1.237, 1.076
     - 1.076 to 1.184, 0.841 to 0.994
   * - ogbal_celem2_4
     - largest hold movement
     - 6.7
     - 8.0
     - 6.4 to 7.4

The True latch of each storage bit is given below, with the hold figure
taken over both latches. The False latch comes within 2 ps of the True one
at tt and ss, and its sample ranges lie within 0.06 ns of these.

.. list-table::
   :header-rows: 1

   * - Cell
     - Figure
     - tt
     - ss
     - tt, 30 samples
   * - ogbal_drbit_1
     - rise after RACK, D, SEL
     - 0.814, 0.697, 0.777
     - 1.118, 1.003, 1.087
     - 0.684 to 0.985, 0.573 to 0.811, 0.643 to 0.934
   * - ogbal_drbit_1
     - fall after RACK, D, SEL
     - 1.440, 1.013, 1.240
     - 1.499, 1.166, 1.351
     - 1.365 to 1.557, 0.962 to 1.088, 1.159 to 1.296
   * - ogbal_drbit_1
     - largest hold movement
     - 43.9
     - 53.3
     - 43.3 to 44.9
   * - ogbal_drbit_2
     - rise after RACK, D, SEL
     - 0.865, 0.730, 0.821
     - 1.179, 1.049, 1.145
     - 0.752 to 0.952, 0.636 to 0.887, 0.721 to 0.928
   * - ogbal_drbit_2
     - fall after RACK, D, SEL
     - 1.449, 1.017, 1.250
     - 1.509, 1.175, 1.368
     - 1.367 to 1.528, 0.940 to 1.080, 1.179 to 1.332
   * - ogbal_drbit_2
     - largest hold movement
     - 36.9
     - 44.1
     - 36.4 to 38.0
   * - ogbal_drbit_4
     - rise after RACK, D, SEL
     - 0.980, 0.825, 0.925
     - 1.318, 1.169, 1.272
     - 0.869 to 1.128, 0.755 to 0.888, 0.824 to 1.043
   * - ogbal_drbit_4
     - fall after RACK, D, SEL
     - 1.514, 1.084, 1.313
     - 1.602, 1.261, 1.450
     - 1.467 to 1.638, 1.007 to 1.171, 1.240 to 1.427
   * - ogbal_drbit_4
     - largest hold movement
     - 23.6
     - 28.9
     - 23.3 to 24.0

Every edge and hold passed, so keeper.failures is 0 at both corners and in
every sample. The largest movement of a C-element, 13.5 mV at ss, is the
coupling of the 50 ps input edge into Q, an eighth of the 108 mV limit
there. The largest of a latch, 53.3 mV at ss in ogbal_drbit_1, comes in the
hold where SEL and RACK fall together with D high, both edges coupling into
the state node at once. It stands at half the limit. The input capacitance
of A is 2.08 to 2.34 fF at tt and 2.04 to 2.18 fF at ss, so each load is
8.2 to 9.4 fF. The slowest edge of every latch is the fall after RACK, the
input next to the state node in both stacks.

5. Characterisation
===================

5.1 Method
----------

The Liberty files lib/ogbal_tt_1p20V_25C.lib and lib/ogbal_ss_1p08V_125C.lib
are written by the characteriser ``python -m ogbal.characterise``, which
``make`` runs after ``signoff extract``. It simulates build/extracted/NAME.spice,
the netlist that `signoff` judges, never the schematic, with the kit's model
sections of the corner: mos_tt at 1.20 V and 25 C, mos_ss at 1.08 V and
125 C. A run reads only the kit libraries that hold its netlist's devices,
today the low-voltage MOS library alone, and a device that no kit library
holds stops the characteriser. ``make views`` copies the built files to lib/
and writes the specify blocks of the Verilog models from the typical file.

Every timing table is 7 by 7 over the index values of the kit's
TIMING_DELAY_7x7ds1 template, input transition 0.0186 to 2.5074 ns and
output load 0.001 to 0.3 pF, so that each table compares with the kit's own
cells point for point. Thresholds are those of the kit's Liberty: delays
from 50 % of the input to 50 % of the output, transitions from 20 to 80 %
with a derate of 1. An input edge is a straight ramp whose 20 to 80 % time
is the index value, so it runs from rail to rail in the index value over 0.6.

One ngspice run covers a whole table for one arc, one side state and one
output edge. Between points it alters the load capacitor and the input's
PWL source in place, so the circuit is never parsed again. Every point
starts from an operating point with the side inputs at their levels, and
the related input moves 50 ps later. A held output is steered to its old
level by .nodeset on the output and on the latch's inner node. Each run has
its own folder under build/characterise and one thread, and the runs share
a pool of as many workers as ``make`` has jobs.

The time step of a point follows the output edge that the point makes. Its
largest step is a sixth of an estimate of that edge, and at least 7 ps. The
estimate is the load times 3.0 kohm at tt or 5.0 kohm at ss over the drive
of the output's stage, the least 20 to 80 % transition per pF at drive 1 in
the committed Liberty, or the input ramp over 53 where that is longer and
the output's edge slows with the input. A ramp of 0.1 ns or more has PWL
corners at 30, 40, 50, 60 and 70 % of its swing. ngspice takes a small step
after each corner, so the fast inner edge set off as the input crosses the
switching threshold is resolved while the largest step follows the slower
output. ngspice's chgtol is 1e-17 instead of 1e-14, so that its truncation
check also shortens the step at an inner edge that falls later, such as
the storage bit's Q_x on the way to LACK.

The stage of an output is the cell's own output inverter, except for the
storage bit's LACK. Its NOR pulls up through two series 0.56 um PMOS in
each of two stacks, half a drive-1 inverter, and down through one 0.74 um
NMOS, as a drive-1 inverter does, at every drive. The window takes the
pull-up and the step the pull-down. LACK's edge follows Q_x, which the latch
switches sharply however slow the input, so its step does not follow the
ramp.

A window opens at the input edge and ends once the ramp is over and the
output stands within 0.01 % of the supply of its new rail. It ends at the
latest after the ramp, 0.6 ns and the load times 18 kohm at tt or 24 kohm
at ss over the stage's pull-up drive. The storage bit's windows are longer,
0.6 ns for LACK and 0.3 ns for Q_x, because each waits for the latch's
state node, which rises through three series PMOS (design review E50 and
E59). The node that stops the run stays low
from one step before that end, because ngspice takes a run that stops on
its last point as paused and returns at once from the next. The output must
stand within 1 % of the supply of its old rail when the window opens and
of its new rail when it closes, or the characteriser stops and names the
cell, corner, arc and table point. A failed or missing measurement, an
ngspice error or warning, and a missing or unreadable netlist stop it in
the same way.

The charge through the input's source and through the supply is read from
an integrator node, a current-controlled source into 1 pF with a 1 Gohm path
to ground, which ngspice integrates as it integrates the circuit. The
path carries the source's current at the operating point, so each charge
leaves out the start state's leakage over the window.

The other figures are taken as the table below gives.

.. list-table::
   :header-rows: 1

   * - Figure
     - Taken as
   * - delay, transition
     - at every table point, the greatest over the side states of the arc
   * - internal energy
     - supply charge over the window times the supply, less, for an output
       rise, the load's capacitance times the supply times the output's
       swing in the window, averaged over the side states as rise_power and
       fall_power of the arc's related pin
   * - pin capacitance
     - charge from the input's source over the window divided by the
       supply, the median over every point and side state of the pin's arcs,
       for each input edge
   * - leakage
     - an operating point in every legal static state, counting the power
       of every source (VDD and the input drivers), with a held state
       steered by .nodeset on the outputs and inner nodes and every output
       checked against its expected level

5.2 Arcs
--------

Side states range over the inputs in the output's logic cone. Every other
input rests at 0, a legal level of every dual-rail pair, because it has no
path to the output. Dropping the read buffer's out-of-cone states moved its
delays and transitions by at most 0.015 % (design review E45). The arcs of
each family are listed below. Rail F has the same arcs with T and F
exchanged.

.. list-table::
   :header-rows: 1

   * - Family
     - Arc
     - Sense
     - When
     - Side states
   * - ogbal_celem2
     - A to Q, B to Q
     - positive
     - none
     - one for each edge: the other input already at the new level, Q held
       at the old one
   * - ogbal_drread
     - RI_T to RO_T
     - positive
     - !(Q_T*RSEL)
     - three (Q_T and RSEL not both high)
   * - ogbal_drread
     - Q_T to RO_T
     - positive
     - RSEL*!RI_T
     - one
   * - ogbal_drread
     - RSEL to RO_T
     - positive
     - Q_T*!RI_T
     - one
   * - ogbal_drbit
     - D_T, SEL, RACK to Q_T
     - positive
     - none
     - one for each edge: the other two inputs already at the new level,
       Q_T held at the old one, Q_F low
   * - ogbal_drbit
     - D_T to LACK
     - negative
     - !Q_F
     - one for each edge, through Q_T
   * - ogbal_drbit
     - SEL, RACK to LACK
     - negative
     - none
     - six: four for the rise of LACK (either rail stored, the other data
       rail low or high) and two for its fall (through Q_T or Q_F)

signoff/ogbal.toml marks a dual-rail pair high on both rails as illegal with
`legal` for each read buffer and storage bit, so no side state or leakage
state sets both. The C-element is described by a statetable with
the internal node IQ. The storage bit has a statetable with one internal
node per latch, IQ_T and IQ_F, over D_T, D_F, SEL and RACK. Q_T and Q_F
follow them, and LACK is !(IQ_T+IQ_F). Its leakage states are the 28 legal
settled states of inputs and stored rails. Q_T and Q_F both stored high is
left out as illegal, because the protocol never stores it except after a
power-up without the reset, and the read buffer takes it as illegal. The
read buffer is described by plain functions. ogbal_tap_1 is in both files
with its area alone, marked dont_use.

An input edge that moves no output, such as A of a C-element while B
disagrees, carries no internal power group, so the Liberty holds no energy
for it (design review E34).

5.3 Results
-----------

A characterisation with the code of commit b3f0f0f ran on this machine
pinned to 2 cores (``taskset -c 2,3``, 2 workers) and took 405 s at ss and
395 s at tt, 800 s for both corners against the budget of 25 minutes. The
committed files were written for the cells of the router's pin rule
(design review, section 11) by a run on this machine with 6 workers, 109 s
at ss and 114 s at tt. Each characterisation makes 174
ngspice runs at each corner: 28 tables for each storage bit, 20 for each
read buffer and 4 for each C-element, 156 in all, and 18 leakage runs.

The time per table point is the time of the characterisation over its
table points, which the table below gives. The clean-clone CI run of commit
c3dd07a characterised the C-elements and read buffers alone, with a fixed
10 ps step, alterparam and reset, and every side state.

.. list-table::
   :header-rows: 1

   * - Run
     - Cells
     - Table points
     - Time (s)
     - Per point (ms)
   * - CI of c3dd07a, 2 cores
     - C-elements, read buffers
     - 11760
     - 1455
     - 123.7
   * - code of b3f0f0f, this machine, 2 cores
     - C-elements, read buffers, storage bits
     - 15288
     - 800
     - 52.3
   * - CI of b3f0f0f, 2 cores
     - C-elements, read buffers, storage bits
     - 15288
     - 762
     - 49.8

The whole library therefore takes 0.40 to 0.42 of the old time per table
point, more than the third that was asked for. In the CI run of b3f0f0f the
C-elements and read buffers took 68.5 ms a point of one worker's time, 0.28
of the old 247 ms, and the storage bits 125.9 ms. The mix of cells has
changed, and the storage bit, with 26 devices and slow three-PMOS stacks, is the
costliest cell a point. Summed from the run folders' file times, it took
132 ms a point of one worker's time, against 77 ms for a read buffer and
49 ms for a C-element. Cell for cell, the time per point compares with the
old settings as the table below gives.

.. list-table::
   :header-rows: 1

   * - Cells
     - Old settings
     - New settings
     - Ratio
   * - C-elements and read buffers, both corners, 7056 points
     - 247 ms a point of one worker (CI of c3dd07a, 2 workers)
     - 72.6 ms (code of b3f0f0f, this machine)
     - 0.29
   * - ogbal_drbit_1 at ss and ogbal_drbit_4 at tt, 56 tables
     - 1297 s
     - 485 s
     - 0.37

The storage-bit row was run on this machine with the decks of commit
c3dd07a's characteriser and with the new ones on the same tables, six runs
at a time, each pinned to its own core. ogbal_drbit_1 took 805 s against
227 s, a ratio of 0.28. ogbal_drbit_4 took 492 s against 258 s, 0.52,
because its strong outputs keep most of its points at the least step of
7 ps, where the old decks stepped 10 ps. The accuracy fixes of design
review E46 and E47 (chgtol, LACK's step, the stricter window stop) cost
about 15 %, from 690 s for both corners before them.

5.4 Accuracy guard
------------------

The test tests/test_guard.py runs ``ogbal.characterise.guard`` in CI. For
one arc of each family (A to Q of ogbal_celem2_1, RI_T to RO_T of
ogbal_drread_1, D_T to Q_T of ogbal_drbit_1) and for D_T to LACK of
ogbal_drbit_1, the path through Q_T, for both edges and both corners, it
simulates the four corners and the middle of the table with the
characteriser's settings and with a reference of half the largest step and
ten times tighter reltol, abstol, vntol and chgtol. Every delay and
transition must agree within 1 % or 1 ps, whichever is larger, and every
internal energy within 2 %. The worst figures of the guard's run on this
machine (2 workers) on the netlists of the layouts of the router's pin rule
(design review, section 11) are given below as error over tolerance.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Worst
     - Arc, edge and corner
     - Point
   * - delay
     - 0.565
     - D_T to LACK of ogbal_drbit_1, rise at tt
     - 2.5074 ns, 0.3 pF
   * - transition
     - 0.606
     - A to Q of ogbal_celem2_1, fall at tt
     - 0.0186 ns, 0.3 pF
   * - energy
     - 0.842
     - D_T to LACK of ogbal_drbit_1, rise at tt
     - 2.5074 ns, 0.3 pF

Whole tables of eight arcs (two of the read buffer, one of the C-element,
five of the storage bit, four of them to LACK), run by hand with the same
settings against the same reference on the layouts of commit b3f0f0f,
stayed within 0.83 of the tolerance at every point. They were not run again
on the layouts of the router's pin rule, where the guard's worst point
alone reaches 0.842. The reference itself is not converged at the fastest
edges.
Against a tenth of the step, the transition of RI_T to RO_T of
ogbal_drread_1 at 0.0186 ns and 0.001 pF was 6.5 % off with the settings
before E46, where the half-step reference put it at 0.81 of the
tolerance.

One storage-bit delay is checked by a separate ngspice run of the extracted
netlist, tests/cases/drbit_delay.sp, with a fixed 1 ps step and TRIG and
TARG measures. D_T to Q_T of ogbal_drbit_1 rising at tt, at 0.0966 ns and
0.0234 pF, came to 276.7 ps against 276.8 ps in the table, and its
transition to 172.4 ps against 172.3 ps, on the layout of the router's pin
rule (design review, section 11). A test holds the two within 1 % or 1 ps.

5.5 Sign-off
------------

The sign-off run of the clean-clone CI run of commit 525a7d0, the files of
the router's pin rule (design review, section 11), passed every item of
liberty, arcs, logic and rebuilt, 113 of liberty, 602 of arcs and 73 of
logic, the storage bits' among them, and 21 of rebuilt. The table below
gives, for each family, the largest gap between a table delay or
transition and the nearest figure of `signoff`'s own ngspice runs in that
run, for the gaps over 2 ps (114 of 432). Every other gap was 2.0 ps or
less.

.. list-table::
   :header-rows: 1

   * - Family
     - Delay
     - Transition
   * - ogbal_celem2
     - none over 2 ps
     - 0.4 %
   * - ogbal_drread
     - none over 2 ps
     - 0.4 %
   * - ogbal_drbit
     - 2.1 %
     - 4.4 %

The storage bit's largest gaps are at small loads and slow inputs, 419.8
against 428.7 ps for SEL to LACK of ogbal_drbit_1 falling at 0.6408 ns and
1 fF, and 189.6 against 181.6 ps for the transition of Q_T rising after SEL
at 1.263 ns and 23.4 fF. The same two items stood 2.1 % and 3.0 % apart on
the layouts of commit b3f0f0f, where the decks of commit c3dd07a gave the
same tables within 0.43 %, so the gap lies between the two benches and not
in the settings. Leakage came within 0.04 %. Energies came within 22 %
(RACK to Q_F of ogbal_drbit_1 at tt, 49.54 against 40.62 fJ), but for one
item that `signoff` passed although its figures stand a factor of 1.45
apart, beyond the check's stated 1.35. That item is LACK of ogbal_drbit_2
at tt, from SEL, at 55.31 fJ in the table against 80.46 fJ in `signoff`'s
run. `signoff`'s runs of LACK at drives 1 and 4 came within 1 % of the
table (design review E48).

The delay, transition and energy of each cell at tt beside the nearest kit
cell are given in the README, section 5. Each rail of ogbal_drread_1 has the
device sizes of sg13g2_a21o_1, and its arcs come within 4 % of the kit's own
tables in delay and transition and within 9 % in energy, which serves as a
second check of the method against a characterisation made elsewhere.

5.6 LACK with Q_x loaded
------------------------

The side-load testbench, ``python -m ogbal.characterise.side_load``, is the
[[bench]] named side_load in signoff/ogbal.toml, whose row lack_side_load
allows no point off its table. At the corner that `signoff` gives it, it
runs every LACK stimulus of each storage bit with the characteriser's deck
at 0.0966 ns and 0.0234 pF on LACK, with Q_T and Q_F each loaded at 0, at
the largest read-buffer Q_x pin capacitance of the committed Liberty, at
0.0234 pF and at 0.3 pF. It takes the slowest side state of each arc edge and
compares it with the committed LACK table within 5 % or 2 ps. The netlist
of the cell that `signoff` names is $SIGNOFF_NETLIST, and the other drives
come from build/extracted.

The LACK tables hold only with Q_T and Q_F unloaded, because LACK's NOR and
the keepers take their gates from Q_T and Q_F, so every LACK edge waits for
a Q_x edge that slows with its load (design review E60). The table below
gives the runs of the testbench on this machine, on the netlists that
`signoff extract` wrote for commit 3a6194e. Each cell has 32 points, four
related pins, two edges and four loads.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Points off
     - Worst at a read buffer's pin (%)
     - Worst at 0.0234 pF (%)
     - Worst at 0.3 pF (%)
   * - ogbal_drbit_1
     - tt
     - 20
     - 5.9
     - 40.4
     - 388.3
   * - ogbal_drbit_2
     - tt
     - 16
     - 3.6
     - 23.9
     - 216.6
   * - ogbal_drbit_4
     - tt
     - 16
     - 1.8
     - 12.4
     - 101.5
   * - ogbal_drbit_1
     - ss
     - 20
     - 5.7
     - 41.3
     - 397.9
   * - ogbal_drbit_2
     - ss
     - 16
     - 3.5
     - 24.2
     - 220.4
   * - ogbal_drbit_4
     - ss
     - 16
     - 1.9
     - 12.7
     - 102.1

With Q_x unloaded every point equals its table to the 0.1 ps that the
report prints. The row stays open in signoff/pending until the storage bit
is mended. tests/test_side_load.py times SEL to LACK falling of
ogbal_drbit_1 with 0.0234 pF on Q_x in a separate ngspice deck,
tests/cases/lack_delay.sp, with a step of 1 ps, and holds the testbench
within 1 % of it (430.268 against 430.137 ps at tt in a run on this
machine).

6. Twins testbench
==================

6.1 Method
----------

The twins testbench, ``python -m ogbal.twins_bench``, is the [[bench]] named
twins in signoff/ogbal.toml. It reads the netlist that `signoff extract`
writes for every signed-off cell with a twin pair, sums the capacitors on
each net, and compares every net ending in _T with its _F twin. A pair is
over target when the two differ by more than 2 % of the larger or 0.05 fF,
whichever is more, and the bench prints twins.pairs_over_target, which the
specification holds at 0.

6.2 Results
-----------

Every pair of the read buffer and the storage bit is within its target. The
output pairs and the storage bit's state nodes are given in the table below,
in fF, as the bench's reader sums them from the netlists that
`signoff extract` wrote on this machine for the layouts of the router's pin
rule (design review, section 11).

.. list-table::
   :header-rows: 1

   * - Cell
     - Net
     - True
     - False
     - Difference
     - Target
   * - ogbal_drbit_1
     - Q_x
     - 3.6555
     - 3.6661
     - 0.0106
     - 0.0733
   * - ogbal_drbit_1
     - state_x
     - 1.7054
     - 1.7059
     - 0.0004
     - 0.0500
   * - ogbal_drbit_2
     - Q_x
     - 3.6380
     - 3.6483
     - 0.0102
     - 0.0730
   * - ogbal_drbit_2
     - state_x
     - 1.7963
     - 1.7968
     - 0.0005
     - 0.0500
   * - ogbal_drbit_4
     - Q_x
     - 5.0804
     - 5.0860
     - 0.0056
     - 0.1017
   * - ogbal_drbit_4
     - state_x
     - 3.5393
     - 3.5381
     - 0.0012
     - 0.0708
   * - ogbal_drread_1
     - RO_x
     - 0.6894
     - 0.6894
     - 0.0000
     - 0.0500
   * - ogbal_drread_2
     - RO_x
     - 0.7869
     - 0.7869
     - 0.0000
     - 0.0500
   * - ogbal_drread_4
     - RO_x
     - 1.3014
     - 1.3014
     - 0.0000
     - 0.0500

The read buffer's twins are equal to the last digit, because its wiring is
an exact mirror image. Q_T and Q_F of the storage bit differ by 0.1 to
0.3 %, the cost of the crossover. Their totals are nearly equal, but not
their neighbours: under the half turn Q_T's Metal2 run lies next to SEL's
run and Q_F's next to RACK's, so in ogbal_drbit_1 Q_T couples 0.542 fF to
SEL and 0.183 fF to RACK, and Q_F 0.238 fF and 0.488 fF. Each couples
0.30 fF more to the run beside its own motif run. Outside the window both
couple alike.

6.3 Hand figure
---------------

Q_T of ogbal_drbit_1 was calculated from its drawn shapes and the kit's
Metal1 and Metal2 values of Magic's nominal extraction style
(ihp-sg13g2-extract.tech): the area and fringe to the substrate, the
sidewall coupling c L / (s + offset) to every edge of another net facing it
within 1 um, and the Metal2 to Metal1 overlap, which takes the place of the
area value where Q_T's Metal2 lies over another net and adds to it where
Q_T's Metal1 lies under one. The parts are given in the table below, in fF.

.. list-table::
   :header-rows: 1

   * - Part
     - Metal1
     - Metal2
   * - area
     - 0.032
     - 0.029
   * - fringe
     - 0.441
     - 0.548
   * - sidewall
     - 0.986
     - 0.711
   * - Metal2 over Metal1
     - 
     - 0.040

The hand figure is 2.787 fF against 3.655 fF in the extracted netlist of
the layout of the router's pin rule (design review, section 11). It is
24 % low, because it leaves out the fringe onto poly, diffusion and the
other metal and the coupling beyond 1 um. tests/test_twins_bench.py repeats
the calculation and fails when the ratio leaves 0.8 to 1.6, so a factor of
2 in the bench's units or sums is caught.
