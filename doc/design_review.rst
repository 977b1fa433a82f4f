.. ----------------------------------------------------------------------
.. design_review.rst   Design review findings and later cases
.. ----------------------------------------------------------------------

===================
Ogbal design review
===================

This is the project's own record of the design review of the Ogbal
architecture and of the cases raised against the plan since. Each row names
the failing case, its severity, the fix or the reason there is none, and the
test or run that covers it in the current build.

1. Findings of the plan review
==============================

The findings R1 to R12 of the design review are listed below. Where the part
is not built yet, the row says that its test does not exist yet and names the
check that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - Devices without a True/False partner (all of ogbal_celem2, the
       valid-signal devices of ogbal_wand2_1) were forced onto the mirror
       axis. The axis holds one device per row, so CP-SAT returns INFEASIBLE.
     - serious
     - Unpaired devices form one central group in any order. A cell with no
       pairs has no mirror constraint.
     - Unit test tests/test_placement.py on a netlist with a True/False pair
       and an unpaired device (mirror holds, status OPTIMAL). The solver bench
       reports solver.unproven_cells. The ogbal_wand2_1 part does not exist
       yet.
   * - R2
     - The legs of ogbal_wand2_1 are not mirror images. Q_F of the NAND has
       three minterms and Q_T has one, so the True/False exchange cannot map
       one leg onto the other.
     - serious
     - Four minterm C-elements, which do map onto each other, and a dummy OR
       in the True leg with two inputs tied low.
     - Does not exist yet, because ogbal_wand2_1 is not built. The solver
       bench, logic and the balance testbench will cover it.
   * - R3
     - Word lines on Metal2 at y = 0.42 and 3.36 cannot reach Metal1. A Via1
       at 0.42 needs Metal1 from 0.315 to 0.525, which leaves 0.095 to the VSS
       rail edge at 0.22 against 0.18 for M1.b.
     - serious
     - SEL is placed on 0.84, RSEL on 2.52 and RACK on 2.94. Only the SEL
       echo, which needs no Via1, uses 0.42.
     - Does not exist yet, because the array is not built. Array drc and lvs
       will cover it.
   * - R4
     - An inner gate of a series stack at 0.31 pitch leaves 0.49 for a
       0.30 pad that needs Gat.b (0.18) on each side, 0.66 in all. The solver
       would prove a width that cannot be drawn.
     - serious
     - Each pad is a variable of the placement model, placed in the pad band
       at Gat.b from neighbouring poly. The two pitches around an inner pad
       add up to at least 0.79.
     - drc of ogbal_celem2_1, ogbal_celem2_2 and ogbal_celem2_4 in signoff.
       The drc of ogbal_celem3_1, ogbal_ctree4_1 and ogbal_drbit does not
       exist yet, because those cells are not built.
   * - R5
     - Flipped words short the read chain. With RI at 1.26 and RO at 2.52 on
       one Metal3 line, the hop from RO of word 0 (2.52) to RI of word 1
       (6.30) passes RO of word 1 (5.04).
     - serious
     - RI and RO of each rail sit on two positions and every hop jogs between
       them at the row boundary. A bit column carries six Metal3 lines.
     - Does not exist yet, because the array is not built. Array lvs at 4 by
       4 and at an odd word count will cover it.
   * - R6
     - The kit's ntap1 and ptap1 PCells are at least 0.78 high. The tie slot
       between pSD at 3.60 and the flipped row's pSD at 3.96 is 0.30 wide, so
       pSD.d1, Cnt.g1 and Cnt.g2 fail.
     - serious
     - ogbal_tap_1 draws plain tie Activ strips 0.30 high under the rails, as
       the kit's cells do.
     - drc and abutment of ogbal_tap_1 in signoff.
   * - R7
     - When diffusion sharing is the only break, dropping the break lets the
       solver share a legal contacted junction between two nets. Only lvs
       would see that short, so a drc fault cannot fail.
     - serious
     - The placement model holds separate islands at least Act.b (0.21)
       apart, each with its own contacts. Without the constraint the contacts
       come 0.14 apart and fail Cnt.b and M1.b. The fault is drawn from a
       fresh solve.
     - tests/test_placement.py solves a two-device netlist that needs a
       break, finds its islands exactly 0.21 apart, and gets INFEASIBLE when
       a finger is pinned 0.005 closer. The drc fault entry is still an open
       row (todo:fault:diffusion_break_drc). The optima of ogbal_drread now
       hold breaks, so the patch would change a drawing, but the fault is
       not written yet.
   * - R8
     - A_T swapped with A_F in the CDL of ogbal_wand2_1 passes lvs, because
       the engine draws the layout from that same CDL.
     - serious
     - The fault patch swaps the pins in the drawing (its pin map). The same
       patch has a second fault entry for logic.
     - Does not exist yet, because ogbal_wand2_1 is not built. Two fault
       entries, for lvs and for logic, will cover it.
   * - R9
     - The fall of SEL is never acknowledged. A bit of word w that the fall
       has not reached sees C(1, 1, 1) when the next write drives WD_F, and
       ends with Q_T = Q_F = 1.
     - minor
     - SEL is returned from the far end of each word on Metal2 at y = 0.42,
       and the writer waits for that echo to fall.
     - Does not exist yet, because the array is not built. The handshake
       testbench on the array write-read sequence will cover it.
   * - R10
     - Characterising 160 stimuli at 49 points and two corners takes about
       21 min on 2 cores with one ngspice run per table. One run per point
       adds about 29 min and breaks the CI budget.
     - minor
     - One ngspice run covers a whole 7 by 7 table through alterparam, with a
       time step of at most 10 ps.
     - Does not exist yet, because the characteriser is not written. The CI
       time printed by .ci/run will cover it.
   * - R11
     - At a row end, a tap cell whose NWell and pSD stop at the cell edge has
       its ties at that edge, so NW.e (0.24) and pSD.c1 (0.03) fail.
     - serious
     - NWell overhangs every cell side by 0.24 and pSD by 0.07.
     - drc and abutment of ogbal_tap_1 in signoff.
   * - R12
     - Counting tap distance over bit slices alone fails at 8 bits. The
       completion column (at least 9.12 wide) after 30.88 of slices puts cells
       more than 20 from a tap.
     - minor
     - The limit of 36 between taps counts every cell of the row, driver and
       completion column included.
     - Does not exist yet, because the array is not built. Array drc at 8 by
       8 will cover it.

2. Later cases
==============

Two further cases came from a second review of the plan (issue 4), found by
reading the plan and the specification without simulation. Both hold for the
write sequence of the architecture document section 5 as it stands. They
concern the array, which is not built yet, and the storage bit, so each fix
is stated as a rule that the part's description must carry. The cases are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - D1
     - A lone storage bit in hold (SEL low, RACK high, write lines low)
       powers up with both rails high and LACK low. With no reset, a word of
       such bits can power up while ogbal_ctree4_1 holds a random "empty".
       The first write then raises SEL and RACK before the bits have cleared,
       so both rails stay high. A WCHB ring that powers up with every Q_T = 1
       has every RACK low and never moves.
     - serious
     - A reset must hold WD, SEL and RACK of every word low before the first
       write, for a stated time long enough to clear at ss. Latches used in
       pipelines and rings must have a reset input.
     - Not built yet. The rule is written into the array description
       (Ogbal latch array, section 3), and the case is on the pending list as
       todo:review:D1.
   * - D2
     - The fall of the write bit lines is never acknowledged. After word 0 is
       written with a 1, word 1 can report empty while WD_T is still high at
       its end of the line. Q_T of word 1 then captures the old 1, WD_F sets
       Q_F, and the word reports full with both rails high.
     - serious
     - The far end of every WD_T and WD_F line must be brought out as an
       echo. The writer must wait until all echoes are null before it lowers
       SEL.
     - Not built yet. The rule is written into the array description
       (Ogbal latch array, sections 1 and 2), and the case is on the pending list
       as todo:review:D2.

3. Cases found while building
=============================

The cases below were found while the engine and the first cells were built,
by `signoff run` on the drawn cells and by schematic simulation. Each changed
the engine or the cells as its fix says.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - E1
     - Where a wide finger shares a contacted junction with a narrower one,
       the wide finger's diffusion beyond the narrower one's reach ended at
       the junction middle, 0.19 from its gate. drc reported Act.c (0.23) in
       every C-element.
     - serious
     - The wider finger's diffusion reaches 0.23 beyond its gate. Fingers of
       unequal width never share an uncontacted junction, and the placement
       model and the enumeration give them the contacted pitch.
     - drc of ogbal_celem2 at drives 1, 2 and 4 in signoff;
       tests/test_exhaustive.py (unequal widths keep the contacted pitch).
   * - E2
     - With a keeper of 0.30/0.50 and stacks of 1.00 (PMOS), the open-loop
       trip point of the state node on a falling output lay at 12 to 20 % of
       the supply at tt and ss, and at the fs corner (1.08 V, -40 C), outside
       the signed-off corners, 5 of 30 mismatch samples never switched.
     - serious
     - PMOS stack fingers widened to 1.24 and keeper length raised to 0.80 on
       both keeper devices, which share one gate line. Schematic simulation
       then switched all 30 mismatch samples at fs and held state within
       1 mV for 1 us at 125 C.
     - Schematic simulation, run outside the repository, at first. The
       keeper testbench (cell datasheet, section 4) now checks every
       ogbal_celem2 drive on its extracted netlist at tt and ss and in 30
       mismatch samples at tt. The fs corner is not signed off and was not
       run.
   * - E3
     - A lone gate pad or via landing is under the Metal1 area rule
       (0.09 um2), and same-net wires closer than M1.b leave a notch.
     - serious
     - A chosen pad or via landing takes a vertical wire of one track pitch,
       a strap, or a run along its track of at least 0.475 (Metal1) or 0.72
       (Metal2) from end to end. Same-net gaps under the spacing rule are
       closed in the drawing, and a wiring whose metal still breaks the area
       or spacing rule is refused and its placement cut.
     - drc of ogbal_celem2 at drives 1, 2 and 4 in signoff;
       tests/test_wiring.py (the run lengths by hand); the solver report
       gives the cuts of every cell with their causes.
   * - E4
     - A rail strap over the whole height of its diffusion blocks the inner
       tracks 1.26 and 2.10, which leaves the pad band as the only way
       across the rail columns.
     - minor
     - Diffusion is aligned to the rail side of its window. Every contact
       column offers each contiguous run of its contacts (a rail strap keeps
       its rail end), and the track model picks the run, with a cost for each
       contact left out.
     - drc and lvs of ogbal_celem2 in signoff.
   * - E5
     - The track model draws paired True and False nets without a mirror
       constraint. No cell with pairs is built yet.
     - minor
     - The mirror of paired nets' wiring is added with the first paired cell.
     - Does not exist yet; on the pending list as todo:engine:track_mirror.
   * - E6
     - Each pin offers two Via1 positions on the Metal2 tracks (y a multiple
       of 0.42), but the track model does not hold those positions on the
       0.48 grid of the routing tracks in x. A router may then need off-grid
       access to a pin.
     - minor
     - No grid in x is held, because the platform's Metal2 tracks lie 0.42
       apart from the die origin (section 10, R25). OpenROAD's own pin
       access is checked instead at every x position of the 3.36 period.
     - tests/test_pin_access.py; the row phases it leaves out are E54, on
       the pending list as todo:engine:pin_grid.
   * - E7
     - On an AOI21 and an OAI21 (NMOS 0.74, PMOS 1.12) and an AOI22, the
       track model refused the narrowest placements again and again (20 and
       127 cuts, and no wired AOI22 within 200 cuts). Every strap covered its
       whole diffusion and blocked the tracks across it, a gate had three pad
       positions, and a pad took only a vertical wire.
     - serious
     - Contact runs per strap (E4), the gate centre as a fourth pad position,
       runs along the track under the area rule (E3), and the cause of every
       refusal in the solver report (the first net that finds no path, or the
       rule that the drawn wiring broke). Metal1 off the six tracks and in
       columns other than contact and pad columns is not added, because the
       three gates reached their hand-layout width without it.
     - tests/test_wiring.py: AOI21 and OAI21 at 5 sites and AOI22 at 6, each
       with a wiring penalty of 0. A `signoff run --only drc,lvs,abutment,lef`
       on the three gates, run by hand with a configuration outside the
       repository, passed.
   * - E8
     - The spacing sweep of the track model exchanged its loop element when
       the first element of a pair was fixed (a rail, word line or keep-out),
       so later pairs of that sweep were judged against the wrong element.
     - serious
     - The pair is exchanged under new names, and the loop element stays.
     - tests/test_wiring.py (a Metal1 keep-out over the pad band is refused
       with no net joined). Before the fix the same case wired.
   * - E9
     - A pin could count two Via1 positions 0.04 apart as its two access
       positions, and a pin's positions could lie on a loose piece of metal
       joined to nothing (an AOI22 input was drawn that way, 0.032 um2).
     - serious
     - Positions on one track closer than a via pitch (0.41) count once.
       Every chosen position draws one unit of the net's flow, and metal that
       no terminal reaches is left out of the drawing.
     - tests/test_wiring.py (positions a via pitch apart, and every net of
       each gate in one piece of Metal1 and Metal2 joined by Via1).
   * - E10
     - A track solve that ends UNKNOWN at its deterministic limit is not a
       proof that the placement cannot be wired, yet its placement is cut.
       With probing on, ogbal_celem2_2 lost its first placement that way.
     - minor
     - Probing is off and presolve runs once for the track model, which
       found wirings sooner. The cut stays, and the solver report names the
       cause of each cut, so a width that grows for this reason shows there.
     - The solver report of every build (build/solver/report.txt).

4. Storage bit review
=====================

The second round of the plan review covered the storage bit, the read
buffer, mirrored wiring and word-line pins (R13 to R15). The cases E11 to
E22 were found while the storage bit was being wired, by feasibility solves
of the track model on its placements and by `signoff run` on a small
cross-coupled pair. The rows are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R13
     - Under a strict wiring mirror no twin net can cross the axis, yet each
       half-stack of the split NOR has a gate on Q_T and one on Q_F.
     - serious
     - The crossing nets are named in the CDL (``*.CROSSING Q_T Q_F``). Each
       leaves the pad track by a Via1 on a pad of its own left of the axis,
       jogs on Metal2 to its own track (1.26 or 2.10, 0.42 either side of the
       pads) and runs to the image of a pad of its twin. The two runs have
       the same length, and their vias are images of each other, so only the
       jogs and runs are left out of the mirror. The build checks the drawn
       mirror and stops when it fails.
     - tests/test_mirrored.py (a cross-coupled pair wired at 6 sites with
       one crossover, runs of equal length, drawn mirror check passing);
       tests/test_mirror.py (the check on a mirrored cell, a shape moved by
       5 nm, runs of unequal length). A `signoff run --only
       drc,lvs,abutment,lef` on the pair with ogbal_tap_1, run by hand with
       a configuration outside the repository, passed on commit 70055e7
       (5 sites) and on this commit's code (6 sites, Metal2 crossover,
       mirror check passing). The storage bit is drawn and signed off in
       layout under R21 (section 8).
   * - R14
     - One placement solve over all 26 fingers of ogbal_drbit_1 took 420 s,
       and drive 4 ended FEASIBLE.
     - serious
     - Where every finger has a twin, the model holds the True fingers only,
       in slots counted from the larger row of the half, and draws the False
       half as their image. The last slots face their own images across the
       axis.
     - tests/test_mirrored.py: placement OPTIMAL at drives 1, 2 and 4
       (21, 24 and 28 sites with the rules of E17 and E19, 0.6, 2.2 and 3.7
       deterministic s on one worker, run by hand on that commit's code;
       18, 20 and 24 sites before them). The present placement model gives
       21, 23 and 27 sites, and the solver bench covers the storage bit at
       every drive (section 8).
   * - R15
     - Junction midpoints and pad candidates rounded on each side on their
       own leave grid columns 5 nm apart that have no image.
     - minor
     - The frame is built for the left half and mirrored, and the pad
       candidates of the right half are the images of the left half's.
     - tests/test_mirrored.py (every strap, island and pad range of the
       storage bit at each drive has its image).
   * - E11
     - The pad candidates of the track model (three per range and the gate
       centre) could miss every pad assignment that keeps the pad pitch.
       ogbal_drbit_1 had no wiring even with no net joined.
     - serious
     - The pad positions of the placement are always among the candidates,
       so the placement's own assignment stays open.
     - ogbal_celem2 kept 7, 8 and 10 sites with no cut after the change
       (solver report of `make` on this commit).
   * - E12
     - Pads stand every 0.48 to 0.51 in the pad band, so no Metal1 wire can
       cross it between them. The completion output LACK, a drain net of
       both rows, found no path in ogbal_drbit_1 even alone.
     - serious
     - Metal2 may jog between the cell tracks 1.26, 1.68 and 2.10. A jog
       ends 0.22 from the word lines at 0.84 and 2.52, above M2.b (0.21),
       so the plan's reason for horizontal Metal2 still holds. A jog that
       turns into a run, or spans all three tracks, meets the Metal2 area
       rule.
     - LACK alone wires on that placement after the change (feasibility
       solve by hand); drc of ogbal_celem2 in signoff.
   * - E13
     - A via landing along its track came within M1.b or M2.b of a pad next
       to it, of a neighbour's via, or of the twin's crossover via across
       the axis.
     - serious
     - Every Via1 may land along its track or across it. A crossover via
       that the twin's run passes lands along the track, and the others
       across it. Where a cell has crossing nets, the last pads keep 0.25
       from the axis.
     - tests/test_mirrored.py and the drc run of R13.
   * - E14
     - Pins offered Via1 positions on the Metal2 cell tracks only. With the
       crossover on two of them, LACK of ogbal_drbit_2 had no two positions.
     - minor
     - A pin may offer its positions on any of the six inner tracks (the
       Metal1 routing grid, 0.42 in y), with the landing along or across the
       track. Positions in x are still not held on the 0.48 grid (E6).
     - tests/test_wiring.py (positions a via pitch apart, every net in one
       piece).
   * - E15
     - A contact column of a signal net on the axis blocks every Metal1
       track there, while SEL, RACK, LACK, Q_T and Q_F must all cross the
       axis. With LACK on the axis, the storage bit had one track too few.
     - serious
     - Only the rails share a contact column on the axis; any other facing
       net takes a break. The placement also prefers junctions where both
       rows face the same drain net, short spans per net, and crossing-net
       terminals near the axis.
     - tests/test_mirrored.py (the axis junction is a rail or a break).
   * - E16
     - No wiring was found for ogbal_drbit at any drive. On commit 70055e7
       the first 15 placements of drive 1 (18 to 20 sites), 13 of drive 2
       (20 to 22) and 9 of drive 4 (24 and 25) were all refused, 2 of them
       UNKNOWN at the limit and the rest INFEASIBLE. With the mirror, the
       crossover, the pin rule and the word-line landings all taken out,
       the first placement of ogbal_drbit_4 still had no wiring
       (INFEASIBLE), and on the first placement of ogbal_drbit_1 the same
       plain track model wired every net but Q_T and Q_F.
     - serious
     - Fixed by E17 to E20, the fixed motif of R16 in place of their Metal1
       crossover, and the word-line runs of R21, under which every drive
       is wired at its least width.
     - Solver report of ``make``: ogbal_drbit_1, _2 and _4 wired with no
       cut (section 8).
   * - E17
     - The drain nets of both rows (state_x, Q_x and LACK) had no column
       where the contacts of both rows meet with the pad band open beside
       it. Each crossed the pad band by a Metal2 jog, and the jogs took the
       Metal2 tracks that SEL and RACK need to pass the contact columns.
     - serious
     - In the half placement model, every net with contacts in both rows,
       rails and inner nets aside, has one contact column in both rows (a
       junction shared in both rows, or the island ends of one column),
       and the pads either side keep 0.34 (a Metal1 wire and its spacing)
       from it; at a shared junction the 40 nm that Act.c may move it is
       added. A cell where no such column exists has no placement. In a
       cell with a crossover the column stands left of the motif window
       (R16), and the nets of the fingers gated by the twin of the crossing
       net (LACK in the storage bit) are exempt, because those fingers stand
       at the axis inside the window.
     - tests/test_mirrored.py (state_T and Q_T each have such a column left
       of the window at drives 1, 2 and 4; tests/cases/riser_unaligned.cdl
       has no placement under the rule and 7 sites without it, by hand).
   * - E18
     - The NOR pull-down on Q_T shared no poly line with a LACK-side
       pull-up, whose gate is Q_F, so LACK never had one contact column in
       both rows (E17).
     - serious
     - MNN_T takes Q_F and MNN_F takes Q_T, the gates of the LACK-side
       pull-ups of their own halves. The circuit is the same: Q_T and Q_F
       each still drive one pull-down and two half pull-ups.
     - The schematics and doc/cells.rst. The sizing run on this commit's
       schematics gave the same margins as before (327 and 546 mV at tt,
       348 and 494 mV at ss, every drive and rail). No lvs, since the cell
       is not drawn.
   * - E19
     - With the NOR away from the axis, the crossover ran across most of
       the cell, and its Metal2 runs on 1.26 and 2.10 took the tracks that
       SEL and RACK need to pass the contact columns of E17.
     - serious
     - Fingers whose gate is the twin of a crossing net stand alone in the
       last slot of the half, and fingers gated by the crossing net itself
       in the slot before, with their pad one motif step (0.50) further out,
       where the net's own run starts. The pad before those is gated by the
       crossing net too, or stands 0.91 further out, so that the net can
       leave the pad track by Via1 outside the window. The Metal1 crossover
       that this row once added is removed (R16).
     - tests/test_mirrored.py (Q_F gates alone in the last column, Q_T gates
       one step out, window inside the cell, at drives 1, 2 and 4).
   * - E20
     - A refused placement was cut at every width. Under E17 the
       cross-coupled pair of tests/cases has one column order, and after
       its 4-site wiring was refused no placement was left.
     - serious
     - In the half model a refused placement is cut at its width or less,
       so the same order may come back wider, where pads and columns
       spread. Elsewhere an order is still cut at every width: with the
       width reified in every cut, aoi22's solve, which has one refusal,
       ran over 8 minutes by hand without ending and was stopped, and the
       pytest fixture of the three gates took 739 s; without it the solve
       took 196 s (28.3 deterministic s, as before).
     - tests/test_mirrored.py (the pair wires at 6 sites; 5 before E17,
       where the contact of y_T stood under the pad); tests/test_wiring.py
       (aoi22 at 6 sites after one refusal, as before).
   * - E21
     - The two runs of a Metal1 crossover have different neighbours away
       from the pad track. On drive 1 the run on 1.26 had a VSS contact
       column 0.42 below it and the run on 2.10 a wire 0.26 above it, and
       the drawn mirror check refused the cell ("crossing runs spaced
       differently", 0.26 against 0.42 at drives 1 and 4, 0.26 against
       0.42 beside 0.21 at drive 2).
     - serious
     - Superseded by R16. The Metal1 crossover, the equal-neighbour rule
       and its flow sinks are removed from the track model.
     - tests/test_mirror.py (an unequal neighbour beside one run in the
       window fails).
   * - E22
     - A port's pin shapes repeat its Metal1, so a Metal1 crossover run
       showed on Metal1.pin as a shape with no image.
     - minor
     - Superseded by R16 and R20. No crossover is drawn on Metal1 any more,
       and the pin layers are checked like the metal, mirrored outside the
       window and turned inside it.
     - tests/test_mirror.py (a shape moved in or out of the window fails on
       every wiring layer it is drawn on).

5. Third round: the storage-bit crossover
=========================================

The third round of the plan review (R16 to R20) replaced the searched
crossover with a fixed Metal2 motif. The motif and its window were built into
the engine, and the storage bit was then solved again. Case E23 is what that
solve found. The rows are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R16
     - A Metal1 crossover cannot give both runs the same neighbours, because
       every NMOS contact column covers the track at 0.84 and nothing on the
       PMOS side covers 2.52.
     - serious
     - The crossover is the fixed Metal2 motif of the architecture document,
       section 4.3 (ogbal/motif.py). The True net lands by Via1 on the pad
       track at -q and +p, the False net at -p and +q, with q = p + 0.50, and
       each runs on its own track (1.26 or 2.10) with p + q + 0.20 of
       Metal2. Each Metal1 landing is 0.29 by 0.32, which meets M1.d with
       its pad alone. In the window (``|x| <= q + 0.36``, y between the
       wires of tracks 0.84 and 2.52), Metal2 and Via1 hold the motif only, no
       contact run or word-line landing enters, and every Metal1 grid
       element equals its half turn, twin nets exchanged and nets without
       twins matched as a group. Outside it the wiring is mirrored. p is the
       placed distance of the last pad from the axis (0.405 on the storage
       bit's first placements), not the 0.255 of the plan, because the
       pull-ups gated by Q_F have no rail next to the axis and take a break
       there.
     - tests/test_motif.py (run lengths, landings at p and q, M2.b between
       landings, M1.d, half turn, stored motif read back);
       tests/test_mirrored.py (the cross-coupled pair wires at 6 sites with
       the motif and passes the drawn check). The storage bit is wired
       under R21 (section 8).
   * - R17
     - The mirrored track solves of the storage bit took 446 to 590 s each,
       over the 5 min solver budget of the whole build.
     - serious
     - The motif is drawn, not searched: its shapes are fixed elements of
       the track model, and the crossover candidates and neighbour sinks
       are gone. The C-elements build unchanged.
     - `make` on this commit: ogbal_celem2 solutions and LEF byte-equal to
       the committed ones, 16.3 deterministic s, 67.6 s wall on 3
       processes. The storage bit joined the build under R21, and its
       times are in the solver report (R24).
   * - R18
     - A failed mirror check stopped the build after the cell was solved, so
       the next placement was never tried.
     - serious
     - The drawn check runs in the cut loop after the wiring check. A
       refused placement is cut, and the solver report names the first
       shapes that failed.
     - tests/test_mirrored.py (the first drawn check of the cross-coupled
       pair is made to refuse by a stub; the placement is cut, the cause is
       reported, and the next wiring passes the real check).
   * - R19
     - The check compared only the nearest space above and below each run,
       so a neighbour of unequal length passed.
     - serious
     - Every shape is compared. Outside the window each layer equals its
       mirror image, inside it each wiring layer equals its half turn, and
       diffusion, poly and contacts are mirrored throughout. Given the nets,
       each twin's metal maps onto its twin's, and metal of nets without a
       twin onto such nets.
     - tests/test_mirror.py (a neighbour of unequal length in the window, a
       window shape moved by 5 nm and an outside shape moved by 5 nm all
       fail; twins drawn mirrored but not exchanged fail). The drawn
       storage bit passes it at every drive (section 8).
   * - R20
     - A port's Metal1 copied to its pin put a Metal1 crossover of Q_T over
       the False half, where a router could join it.
     - minor
     - The crossover is on Metal2, and the LEF writes Metal2 over the window
       as one obstruction and leaves it out of every pin.
     - tests/test_mirrored.py (the LEF of the cross-coupled pair has no
       Metal2 in a pin and an obstruction over the whole window). Since
       R21 the obstruction keeps M2.b from the word-line runs, and lef and
       abutment of ogbal_drbit pass in the sign-off run.
   * - E23
     - Under the window, ogbal_drbit has no wiring. The pull-down MNN_T,
       gated by Q_F since E18, must stand in the last slot, inside the
       window. Its LACK contact there is boxed on track 0.84 between VSS
       contact columns (at the axis, or on its other side), so LACK must
       rise through the window. Under the half turn the rise takes tracks
       1.26, 2.10 and 2.52 at that x and at its image, and the PMOS contact
       columns of the last slot take 2.94. Metal2 in the window is the
       motif's, so SEL and RACK, which have gates in both halves, find no
       track across the axis. With MNN_T back on Q_T (before E18) it stands
       with MPN1_T one slot out, still inside the window, and its LACK
       contact is boxed the same way.
     - serious
     - Fixed by the plan's change R21 (section 8). SEL and RACK cross the
       axis on Metal2 runs of their own on the word-line tracks, which the
       window admits, and the LACK rise stays in the window as its own half
       turn. Before that change no fix was found: a narrower window does
       not help, because the LACK contact lies within q of the axis.
     - Solves by hand on this commit's code, with scripts outside the
       repository. Placement OPTIMAL at 21, 23 and 27 sites for drives 1,
       2 and 4 (0.2, 0.4 and 0.9 deterministic s). On drive 1's first
       placement the track model wired D_T, D_F, LACK, Q_T and Q_F and then
       found no path for RACK (INFEASIBLE, 20.2 deterministic s, 258 s).
       Feasibility trials on that placement with only some nets joined:
       SEL and RACK together wire (3.1 deterministic s), while LACK with
       SEL, LACK with RACK, and all three are each INFEASIBLE (2.8 to 2.9
       deterministic s). Since R21 every drive is wired with no cut (solver
       report, section 8).

6. Read buffer and keeper testbench
===================================

The cases below were found while the read buffer was drawn and the keeper
testbench was written. Each changed the engine or the testbench as its fix
says, and the rows are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - E24
     - The crossover's slot rules were applied to every half placement,
       also to a cell whose CDL names no crossing net. The read buffer,
       whose halves meet only in RSEL and the rails, was then INFEASIBLE at
       every drive, because the rules ask for a window that no slot of it
       can give.
     - serious
     - The rules apply only where the CDL names crossing nets.
     - tests/test_read_buffer.py (ogbal_drread_1 placed OPTIMAL at 12
       sites with no crossing net).
   * - E25
     - A word-line landing only asked that some Metal1 under it carry the
       net, not that this Metal1 be joined to the net's wiring. The solver
       met the rule with a loose piece, which the drawing then left out.
       The first solutions of ogbal_drread wired RSEL on Metal2 and had no
       Metal1 on the track at 2.52, so the array's word line could not
       reach it.
     - serious
     - Each way to hold a landing is a sink of the net's flow, at a node of
       the Metal1 that holds it, so the landing is part of the drawn net.
     - tests/test_read_buffer.py (a Via1 position on the 0.48 grid at
       y = 2.52, covered by RSEL's Metal1 and clear of every other net, at
       drives 1, 2 and 4). It failed on the first solutions.
   * - E26
     - The track limit of a mirrored cell, 60 deterministic s, put the
       three read buffers at 3 times 60 deterministic s. Solved by hand,
       three at a time on this machine, they took 800, 570 and 492 s of
       wall time. The solver finds the first wiring of
       ogbal_drread_2 between 5 and 10 deterministic s, and the rest of the
       limit only shortens wires. Its wiring cost (wire length, vias and
       Metal2) was 80540 after 10, 72080 after 20 and 68940 after 60
       deterministic s.
     - minor
     - The limit is 20 deterministic s. The wiring is 4.6 % longer in cost
       than after 60.
     - Solver report of the build (README section 5). In the CI run of
       commit 36f6827 the build took 132.2 deterministic s and 515.6 s of
       wall time on 2 processes, over the 5 min of the architecture
       document, section 10, in wall time.
   * - E27
     - The keeper testbench counted an edge as passed when the output stood
       at its new level at the stated times. With a keeper as strong as its
       stack, Q of ogbal_celem2_1 never rose, so the following fall edge
       passed, and the delay measure then found no crossing and stopped the
       run with an ngspice error.
     - serious
     - The output must also stand within 10 % of the supply of its old
       level when its last input starts to move.
     - The planted fault keeper_strong in the sign-off run.
   * - E28
     - A hold of 1 us could not show a missing keeper. Without its keeper,
       ogbal_celem2_1 holds its state node low with A low and B high, but
       at ss and 125 C the node rises 72 mV in the first 1 us, and the
       output moves by 10 % of the supply only after 7.6 us.
     - serious
     - The testbench holds in a second run of 20 us.
     - Cell datasheet, section 4, run by hand on the extracted netlist.
   * - E29
     - In the hold run, whose steps grow to 20 ns, some mismatch samples
       at tt stopped during a slow input edge with "Timestep too small" at
       node xkeep1.mid_n, the NMOS stack's middle node of ogbal_celem2_1,
       which floats while both its devices are off. Sample 26 stopped with
       a first step of 1 ns after each breakpoint, and sample 29 with one of
       10 ps. Gear's method (two or three samples), steps of at most 2 ns
       with a hold of 10 us (sample 2), and both together (two samples)
       each still left runs stopped.
     - minor
     - The hold run's input edges take 50 ps, so each output switches in
       the short steps after the edge's breakpoint. The edge run, whose
       steps are at most 20 ps, keeps the slow edges.
     - keeper_mismatch in the sign-off run: all 30 samples give a value.
   * - E30
     - A review of the testbench found that a hold was judged by the
       movement of Q alone, so Q standing still at the wrong level passed,
       and that an edge accepted Q up to 50 % of the supply away from its
       old level before it switched. No planted fault showed that the hold
       check can fail.
     - serious
     - A hold also fails when Q starts more than 10 % of the supply away
       from the held level, and an edge when Q stands more than 10 % away
       from its old level. A second planted fault takes the keeper out.
     - The planted faults keeper_strong (6 failures at tt and ss) and
       keeper_removed (2 failures at ss) in the sign-off run.

7. Characterisation
===================

The cases below were found while the characteriser was written. Each
changed it as its fix says.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - E31
     - Leakage was first read as the mean supply current over the last
       1 ns of a 5 ns transient hold in each state. At ss that gave 1.1 to
       17 nA for ogbal_drread_1, against 1.0 to 1.6 nA from an operating
       point in the same states (both run by hand with ngspice), because the middle nodes of the series
       stacks settle through leakage far more slowly than the hold.
     - serious
     - An operating point in each state. A C-element's held state is
       steered by .nodeset on Q, and every output is checked against its
       expected level.
     - The leakage items of arcs in the sign-off run.
   * - E32
     - The operating point counted the supply alone, while `signoff` counts
       every source. The input drivers' gate current took the difference
       to a factor of 1.30 (198.6 against 258.2 pW for ogbal_drread_1 at tt
       with Q_F, RSEL and RI_F high), against the bound of 1.35.
     - minor
     - Leakage is the power of every source, input drivers included.
     - The leakage items of arcs in the sign-off run.
   * - E33
     - With a fixed wait of 1 ns plus 30 kohm times the load after each
       measured edge, a run of ogbal_drread_1 took about 30 s at tt, which
       puts both corners at about 30 minutes on 2 cores, against the budget
       of 25. A first cut to 0.3 ns plus 24 kohm over the drive left
       the output of ogbal_celem2_4 at 0.994 V of 1.08 V at ss after the
       fastest edge into the smallest load, because the C-element's inner
       stage, not its output, sets the time there.
     - serious
     - The wait is 0.6 ns plus 18 kohm at tt or 24 kohm at ss over the
       drive, times the load. The output must stand within 1 % of the
       supply of its rail at the end of every window, or the characteriser
       stops.
     - The end check on every table point of every run in ``make``; the
       time that the characteriser prints, 1385 s for both corners in the
       clean-clone CI run of commit 8b288b1.
   * - E34
     - An input edge that moves no output, such as A of a C-element while B
       disagrees, draws energy that the Liberty does not hold.
     - minor
     - None yet. The power-balance study measures whole cycles from the
       supplies, so it does not depend on this energy.
     - None.
   * - E35
     - Both edges of an arc were first measured in one run, the fall 0.9 ns
       after the rise. RSEL to RO_T of ogbal_drread_2 at tt then fell in
       152.2 ps at 0.174 ns and 1 fF, while the arcs check of `signoff`
       found 156.3 ps from an operating point, so the table was fast by
       2.6 %. An inner node had not settled from the rise.
     - serious
     - Every output edge has its own run, and every point starts from an
       operating point with the output checked on its old rail.
     - The same point gives 156.3 ps in the characteriser's run; the delay
       items of arcs in the sign-off run.

8. Fourth round: word lines across the axis
===========================================

The fourth round of the plan review (R21 to R24) moved SEL and RACK onto
Metal2 runs that the cell draws, so that the storage bit could be wired
under the crossover window of R16. The runs were then built into the engine,
the storage bit was drawn and the read buffer solved again. The cases E36 to
E41 were found on the way. The rows are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R21
     - The window rule of the third round left ogbal_drbit with no wiring
       (E23). SEL and RACK, which have gates in both halves, found no way
       across the axis, because the LACK rise and the last slots' contact
       runs took every Metal1 track in the window and Metal2 there was the
       motif's.
     - serious
     - The word lines are SEL on 0.84 and RACK on 2.52, a pair about the pad
       track, RSEL on 2.94 and the SEL echo on 0.42. A word line that the
       cell uses is one straight Metal2 run on its track, drawn as fixed
       geometry from 0.11 inside one cell edge to 0.11 inside the other
       (ogbal/tracks.py, word_runs). Each half lands on it by Via1 at
       mirrored places outside the window, at any x, and the run is a
       terminal of the net's flow, so it is always joined. Metal1 may
       still join the halves where a track is free.
     - Solver report of ``make``: ogbal_drbit_1, _2 and _4 at 21, 23 and 27
       sites, each its least width, 3 breaks and no cut, the drawn mirror
       check passed; ogbal_drread_1, _2 and _4 at 13, 15 and 19 sites as
       before. drc, lvs, pex, lef, original, abutment and logic pass for
       all six in the sign-off run. tests/test_word_lines.py (track,
       extent, inset, mirrored landings, the half-turn pair in the window,
       each run joined to both halves).
   * - R22
     - A cell with a crossover that uses only one of SEL and RACK has a run
       on 0.84 or 2.52 with no half-turn image in the window.
     - serious
     - The track model stops such a cell with a message before it solves.
       The drawn check refuses a cell where one run is missing in the
       window. Drawing the one net on both tracks comes with ogbal_wand2_1,
       the only cell of the plan that needs it.
     - tests/test_word_lines.py: the cross-coupled pair with a SEL foot and
       no RACK (tests/cases/twin_latch_sel.cdl) is stopped; ogbal_drbit_1
       drawn with RACK's run taken out fails the drawn check on Metal2 in
       the window, for the layer and for the nets without twins.
   * - R23
     - The runs cover most of 0.84 and 2.52, so a pin's Via1 there would
       short to them, and one on 1.26, 2.10 or 2.94 with a vertical Metal2
       landing comes 0.175 from a run. In the read buffer the same holds
       for a Via1 on 2.94, under RSEL's run, and a vertical landing on 2.52.
     - minor
     - A pin's access place counts only where a Via1 with a horizontal
       Metal2 landing keeps M2.b from every run of the cell. The word
       lines' own pins are their runs.
     - tests/test_word_lines.py: a landing at exactly M2.b counts and one
       5 nm closer does not; a near and a far run in both orders; every
       place of RI_T on RSEL's track is refused by the model of
       ogbal_drread_1 (INFEASIBLE when one is forced); every committed
       place keeps M2.b. The routed block is not built yet.
   * - R24
     - Each storage-bit track solve runs to its 20 deterministic s, 111 to
       146 s of wall time on this machine, which adds to a build already
       over the solver budget of 5 min in wall time.
     - minor
     - The build time stands on the pending list as todo:engine:build_time
       with the figure of the clean-clone CI run. The track model keeps
       both halves, as the plan leaves its reduction to the step that adds
       the core cells.
     - Solver report of the clean-clone CI run on 2 cores (README,
       section 5).
   * - E36
     - The LEF writer took each word line's run out of every layer of the
       net's obstruction, so Metal1 of SEL under the run was in no PIN or
       OBS. The lef check of `signoff` failed on ogbal_drbit_2 with two
       such pieces.
     - serious
     - Only Metal2 of the run is taken out of the obstruction, and it is
       the pin.
     - tests/test_word_lines.py (the LEF covers every drawn Metal1 and
       Metal2 shape of every cell); lef in the sign-off run.
   * - E37
     - A small single-rail cell with a word-line input needs many cuts to
       land on the run on 2.94. tests/cases/word_pin.cdl, a NAND2 with RSEL
       and an inverter, was refused 15 times and wired at 6 sites instead
       of 5, in 503 s on one core; the same cell with RSEL as an NMOS foot
       was refused 12 times at 5 sites (410 s). Both were run by hand.
     - minor
     - None yet. Its test solved the cell afresh and took 581 s, so the
       landing tests now build the track model of the committed
       ogbal_drread_1 without solving it. The word-line driver, the next
       single-rail cell with word lines, will meet the same cost.
     - tests/test_word_lines.py (the model offers landings off the 0.48
       grid). Every landing of the committed cells lies off that grid, and
       they pass drc and lvs in the sign-off run.
   * - E38
     - With both latches of every storage bit in the keeper testbench, a
       run took 272 s at ss on one core, against 20 s with the C-elements
       alone, which at 36 runs a sign-off (tt, ss, 30 samples and two
       planted faults at two corners) would take about 80 min on CI's two
       cores, against 60 for the whole CI run.
     - serious
     - Two inputs move together into each hold, so that a hold state has
       one input against the other two, the leakiest holds; six holds and
       six edges instead of twelve and six (178 s). Steps of at most 100 ps
       in the edge run and 100 ns in the hold run instead of 20 ps and
       20 ns (54 s); every delay moved by 1.1 % or less and every hold
       figure by under 0.1 mV, while 200 ps moved delays by up to 4.7 %.
       Each latch carries the load of the C-element of its drive, since
       D_T has the stack devices of A (2.09 against 2.04 fF at ss), so the
       copies that measured D_T are gone (37 s at ss, 42 s at tt).
     - Runs by hand at ss and at tt sample 19 with each version of the
       deck; keeper_failures and keeper_mismatch in the sign-off run.
   * - E39
     - The first operating point of mismatch sample 19 at tt did not
       converge with the storage bits in, and the run stopped, so
       keeper_mismatch had no value. Samples 18 and 27 converged only by
       ngspice's transient fallback.
     - serious
     - Every output and every NMOS stack middle node, all of which start
       low, are given a nodeset of 0 V.
     - Samples 18, 19 and 27 run by hand converge at once; keeper_mismatch
       in the sign-off run.
   * - E40
     - The planted fault of the architecture document, section 7, drops the
       diffusion-break constraint and draws the cell from a fresh solve,
       for drc to catch. Without the constraint the islands of neighbours
       on different nets overlap, and the contact columns of two nets
       coincide or stand 0.03 apart (ogbal_drread_2: 12 sites against 15,
       VSS and aoi_T both at x = 1.755). The engine then draws nothing: the
       mirrored frame stops with "strap ... has no image" on ogbal_drread_1,
       _2 and ogbal_drbit_1, and the track model's spacing between contact
       columns refuses the rest. With the frame's stop turned into a cut in
       a copy, ogbal_drread_2 was refused 201 times at 12 sites in 41 min,
       174 times by the frame and 27 times by the track model (INFEASIBLE),
       and the build stopped with no wired placement after 200 cuts. No
       layout reaches drc, and `signoff` counts a failed build as no catch.
     - minor
     - None. The engine refuses such a placement before drawing, which is
       safe, but the fault as the plan states it cannot be caught by drc.
       It stays on the pending list as todo:fault:diffusion_break_drc.
     - Solves by hand in a copy of the project with the constraint
       dropped.
   * - E41
     - R23 keeps pin places clear of the runs that a cell draws, not of the
       array's word lines that pass over it. LACK of every storage bit has
       both its places on 2.94, under the array's RSEL. Q_T and Q_F of
       ogbal_drbit_1 and _4 have places there too, and RO_T and RO_F of
       ogbal_drread_1 and _4 have one on 0.84, under the array's SEL. In the array a Via1
       at such a place would short to the word line. Found by a review of
       the change.
     - serious
     - None in this issue. In a routed row no word line passes over the
       cells, and the rule of the array's landings is not written yet.
       Holding every place clear of every word-line track in every cell
       would solve all cells again and take places from the C-element,
       which no word line crosses in a routed block. The pin-access issue
       and the array take it up.
     - tests/test_word_lines.py checks the places against the cell's own
       runs only. On the pending list as todo:array:pin_places.

9. Faster characterisation and the storage bit's Liberty
========================================================

The characteriser was made faster per table point and then given the
storage bit. The method replaces two statements of the architecture
document, section 6: one run still covers a table, but it alters the load
and the edge in place instead of using alterparam and reset, and the time
step follows each point's own edge instead of staying at 10 ps or less.
Both changes are recorded in the rows below, which also list the cases met
on the way.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - E42
     - With a fixed 10 ps step, alterparam and reset at each point, and a
       window of the ramp, 0.6 ns and the load term, one table of
       ogbal_drread_2 (RI_T to RO_T rise at ss) took 12.1 to 12.4 s on one
       core in three runs by hand, at 15856 time points, most of them in
       the quiet tail and on long ramps. Taking out reset alone saved about
       3.5 s. The clean-clone CI run of c3dd07a spent 123.7 ms of wall time
       per table point on 2 workers, so the storage bit's 84 tables a
       corner would take the characterisation past its 25 minutes.
     - serious
     - The load and the input edge are altered in place. The largest step
       is a sixth of the point's estimated output edge, from the load and
       the drive or from the ramp, and at least 7 ps. A ramp of 0.1 ns or
       more has PWL corners at 30 to 70 % of its swing, after each of
       which ngspice steps small, so the fast inner edge at the switching
       threshold is resolved. The window ends once the ramp is over and
       the output is within 0.1 % of the supply of its new rail, or at the
       old end. Without the corners, RI_T to RO_T of ogbal_drread_1 at
       tt fell 1.21 times the tolerance off in delay and 1.38 times in
       energy at 0.6408 ns and 0.3 pF. A fixed looser step, the corners
       under a larger step, and ngspice's truncation control with chgtol
       1e-18 under a larger step each left slow-ramp transitions 1.6 to 5
       times the accuracy tolerance off the reference, and were dropped.
     - The accuracy guard in tests/test_guard.py, the step rule's tests in
       tests/test_characterise.py and the characterisation time in the
       README.
   * - E43
     - The measure's integral of an input's or the supply's source current
       errs after each breakpoint, where ngspice steps once by backward
       Euler. The input charge at 0.0186 ns moved by up to 6 % with larger
       steps and was 0.85 % off the reference even at 10 ps. An output
       rise's energy at a large load is the small difference of the supply
       charge and the load's charge, so it carries such an error many
       times over.
     - serious
     - Each charge is read from an integrator node, a current-controlled
       source into 1 pF, which ngspice integrates as it integrates the
       circuit. The load's charge is taken from the output's own swing in
       the window. The integrator's 1 G path to ground carries the source's
       current at the operating point, so the energy leaves out the start
       state's leakage, as the arcs check of `signoff` does.
     - tests/test_guard.py, energy at the table's corners and middle.
       Against the Liberty of f218001, with the window and the cone of
       E45 as well, rise energies moved by up to 17 % (RSEL to RO_T of
       ogbal_drread_1 at tt, 0.3294 ns and 1 fF, 1.73 to 1.44 fJ) and
       delays by at most 0.45 %.
   * - E44
     - The storage bit's LACK is driven by its NOR, whose pull-up is two
       series 0.56 um PMOS at every drive, about half a drive-1 inverter.
       The window and the step took the cell's drive, so the first run
       stopped: LACK rose to only 1.181 to 1.186 V at 0.18 and 0.3 pF on
       ogbal_drbit_1 at tt, and to 0.57 V on ogbal_drbit_4.
     - serious
     - Each output has the stage behind it. LACK's window follows the
       NOR's pull-up, 0.5 of a drive-1 inverter.
     - The end check on every point in ``make`` and the stage tests in
       tests/test_characterise.py.
   * - E45
     - Side states of every legal level of every other input gave each read
       buffer 36 tables, 16 of them for Q_F or RI_F, which no RO_T path
       contains. Regenerated from the logs of the committed tt run, the
       delays and transitions moved by at most 0.015 % without them, while
       energies, a mean over side states, moved by up to 6.3 %.
     - minor
     - Side states range over the inputs in the output's logic cone. The
       others rest at 0, a legal level of every dual-rail pair. A read
       buffer has 20 tables, a storage bit 28.
     - The cone tests in tests/test_characterise.py, in both orders, and
       the arcs check of `signoff`, which compares each delay with the
       slowest side state that its `when` allows.
   * - E46
     - With the step also taken from the pull-up's 0.5, and ngspice's
       chgtol of 1e-14, the LACK tables were up to 6 % fast in delay and
       18 % low in energy (D_T to LACK of ogbal_drbit_1 at tt, 2.5074 ns,
       0.3 pF), 5.7 and 8.4 times the accuracy tolerance against the
       reference. Q_x, unloaded on the way to LACK, switches in tens of
       ps, and a step sized for LACK's load stepped over it. The accuracy
       guard held only D_T to Q_T of the storage bit and did not see it.
       Found by a review of the change, over whole tables.
     - serious
     - LACK's step follows the NOR's pull-down, a drive-1 inverter's, and
       not the ramp, since the latch switches Q_x sharply however slow
       the input. chgtol is 1e-17, so that ngspice's truncation check
       shortens the step at such inner edges. The guard holds D_T to LACK
       too.
     - D_T to LACK at the table's corners and middle in tests/test_guard.py,
       and the stage tests in tests/test_characterise.py.
   * - E47
     - A window that stops at the last point of its run leaves ngspice
       taking the run as paused, and the next point's tran then returns
       after one step, so its measures fail. It was met with windows that
       stop at 0.01 % of the supply, on SEL to LACK of ogbal_drbit_2 at ss
       (0.3294 ns, 1 fF then 23.4 fF). The stop at 0.1 % that preceded it
       left inner nodes drawing up to 2.7 % of an edge's energy after the
       window.
     - serious
     - The window stops at 0.01 % of the supply, and the settled node
       stays low from one step before the window's end, so a run either
       stops early or ends at its end.
     - tests/test_characterise.py runs those two points and holds both
       measured.
   * - E48
     - The arcs check of `signoff` passed LACK of ogbal_drbit_2 at tt, from
       SEL, at 57.2 fJ in the table against 85.0 fJ in its own run, a
       factor of 1.49 against the 1.35 that its help gives. The table's
       figure sits between drives 1 and 4 (49.2 and 78.4 fJ), whose runs
       in `signoff` came within 0.3 %, and a run by hand with a tenth of
       the step and no window stop gave 57.4 fJ.
     - minor
     - None in the project. `signoff` is not the project's to change, and
       the item passes, so no pending row can stand for it.
     - Named in the cell datasheet, section 5.5.
   * - E49
     - A third of the old time per table point is not reached for the
       whole library. In the CI run of b3f0f0f the characterisation took
       0.40 of the old time per point, the C-elements and read buffers
       0.28 and the storage bits, at 125.9 ms a point of one worker's time,
       the rest. Relaxing the settings by hand, with the ramp over 30
       instead of 53 or a least step of 10 ps instead of 7, saved 5 to
       12 % of the time points and left slow-ramp or fast-edge transitions
       1.3 to 2.3 times the tolerance off the reference. Whole tables of
       eight arcs at tt and ss against the reference (32 runs) were tried
       with tighter truncation control (trtol 1 instead of 7): with twice
       the largest step it saved 2 % of the time points and left a read
       buffer's transition 2.2 times the tolerance off; with three times
       the step and the ramp over 30, 11 % and 2.6 times. The two slowest
       ramp rows hold 42 % of a storage bit's time points, ogbal_drbit_1
       D_T to Q_T falling at tt, because the largest step follows the
       ramp over all of it while the output moves for about a 53rd of it.
     - minor
     - Runs read only the kit model libraries of their devices, which
       saves about 5 % of a C-element's table run. No step rule found
       reaches a third at the guard's accuracy: that needs a fine step
       only while the output moves, so a first pass or a forecast of the
       switching time, which is left. The budget of the architecture
       document, section 10, 25 minutes for both corners, holds at 762 s.
     - The characterisation time that .ci/run prints, given in the README,
       section 5.

10. Pin access for a real router
================================

Every signed-off cell was solved again under the pin rule of the
architecture document, section 4.3, after the trial of row R25. The track
model draws a Metal1 pad of a whole Via1 landing at each chosen pin place,
and ogbal/pins.py checks the drawn pins of every wiring in the cut loop and
of every stored cell. The rows are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R25
     - Found by a trial, not by the reviewer. Three C-elements and three
       read buffers of commit c3dd07a, placed by OpenROAD-flow-scripts next
       to the kit's cells, stopped at pin access with DRT-0073, no access
       point for RI_T of ogbal_drread_2. That pin's Metal1 was a 0.16 wire
       and a 0.20 pad, while the kit's input pins are at least 0.33 by
       0.43, and the platform's Metal2 tracks are 0.42 apart, not on the
       0.48 grid that the old pin rule assumed.
     - serious
     - A pin place holds a drawn Metal1 pad of 0.29 by 0.21, along the
       track or across it, under the model's spacing rules, and counts only
       where the router's cut and a flat Metal2 landing keep V1.b and M2.b
       from the cell's own cuts and Metal2. Every signal pin but a
       word-line run has two places a Via1 pitch apart. No cell grew: the
       build run on this machine that wrote the committed solutions kept
       every width (230.9 deterministic s in all). OpenROAD's pin access
       reaches every signal pin of every cell in all 14 placements but D_T
       and D_F of ogbal_drbit_2 (E53).
     - tests/test_pins.py (one place, two places in both orders, just
       under a pitch, Metal2 and cut clearances just inside and past);
       tests/test_pin_access.py, OpenROAD's pin access on every committed
       cell at the seven site positions of the 3.36 period, in R0 and MX,
       and a narrowed pin that must fail. The routed block is the next
       issue.
   * - E50
     - After the cells were solved again, ogbal_drbit_4 at ss stopped the
       characteriser: SEL to LACK rising at 0.0186 ns and 1 fF ended its
       window at 1.069 V, 11 mV off its rail against 10.8 mV allowed. LACK
       waits for the latch's state node and Q_x, 0.55 ns from SEL at this
       point, so the window's 0.6 ns after the ramp left it 1 ps short of
       99 %.
     - minor
     - LACK's stage lengthens the window by 0.6 ns (inner_settle). The
       window still ends earlier once LACK has settled, so only points
       that ran to the window's end take longer.
     - tests/test_characterise.py (the window of LACK and of a plain
       output, by hand); the characterisation of the committed Liberty.
   * - E51
     - With the pin pads in the model, the first placement of the AOI22
       case is no longer proven INFEASIBLE within its 5 deterministic s.
       The refusal reads UNKNOWN, so the diagnosis that names the net
       (Y) does not run. The gate is still wired at 6 sites.
     - minor
     - None in this issue. A longer limit for cells without twins would
       change the solutions of the C-elements, which are committed.
     - tests/test_wiring.py, test_refusal_names_its_net, listed as a miss
       that does not fail CI.
   * - E52
     - tests/test_characterise.py, test_window_stop_before_its_last_point,
       was written for design review E47 on a layout where LACK of
       ogbal_drbit_2 settled within a step of its window's end. On the
       pin-rule layout it settles 38 ps before the end, and the test still
       passes with the one-step guard of E47 taken out of a copy of the
       characteriser. Two other windows, ending where the output settled
       and half a step after a slow ramp, were tried by hand and passed
       without the guard too.
     - minor
     - None in this issue. The guard stays in the deck, and the test
       still checks that the point after a stopped run runs whole.
     - Listed here. No test now makes a run stop on its last step.
   * - E53
     - OpenROAD leaves a Metal1 pin by a Via1 whose Metal2 landing stands
       along Metal2's vertical tracks. D_T and D_F of ogbal_drbit_2 get no
       access point in any of the 14 placements (DRT-0073). The places of
       D_F keep M2.b only for a flat landing, with the SEL run 0.22 below
       the place on 1.26 and Q_F's Metal2 0.22 above the place on 1.68.
       With Q_F's Metal2 taken out of a copy of the LEF, OpenROAD reached
       D_F on 1.68.
     - serious
     - An upright landing in the pin rule was tried in a full build on
       this machine. The C-elements, ogbal_drread_2 and ogbal_drread_4
       kept their widths, and OpenROAD reached all of their pins in every
       placement, but ogbal_drread_1 grew from 13 to 14 sites after 10
       cuts (268.96 deterministic s against 65.3), and between the SEL and
       RACK runs an upright landing keeps M2.b only on the pad track, where
       the storage bit's LACK found no place (INFEASIBLE on the committed
       placement of ogbal_drbit_1). The rule keeps the flat landing of R23.
       A fix for the storage bit changes the plan, because the
       architecture document, section 4.3, has SEL and RACK cross the
       whole cell on Metal2. The plan changed in its fifth round, and the
       rule of R27 and R29 (section 11) reaches every pin of
       ogbal_drbit_2.
     - tests/test_pin_access.py, every cell in 14 placements with no
       listed miss.
   * - E54
     - The platform lays Metal1 tracks 0.48 apart in y and a row is 3.78
       high, so the tracks take eight phases over eight rows, and OpenROAD
       places access points only on tracks, half tracks or a shape's
       centre. The check places R0 in one row and MX in the next, so six
       phases go unchecked. On the cells before the pin rule, a run of the
       check's helper found ogbal_celem2_1 passing in those two rows and
       failing A and B in every x position with R0 in row 3 or 7.
     - minor
     - None in this issue. R0 in the four even and MX in the four odd row
       phases would take 56 placements, four times the run time.
     - Named here and on the pending list as todo:engine:pin_grid.
   * - E55
     - The clean-clone CI run of c47bc0e, pinned to 2 cores, took
       69 min 30 s against the 60 minutes that .ci/run must keep. Against the
       CI run of b3f0f0f (44 min 6 s) the build took 917.4 s instead of
       626.1 s at the same 230.9 deterministic s, because the pin pads
       enlarge every track model. The tests took 741 s instead of 244 s,
       about 436 s of it OpenROAD's pin access on the committed cells, and
       the planted faults 435 s instead of 144 s, because the faulted
       C-element cut six placements. The characterisation took 1122 s
       instead of 762 s, and the cause was not found. The longer LACK
       window adds no time point (8361 against 8362 on a LACK table of
       ogbal_drbit_1 at tt), and a C-element table run pinned to another
       core during the CI took 1.74 s, against 2.12 s that morning.
     - serious
     - None in this issue. Candidates are a smaller track model for pins
       (pads only where a place can stand), a cheaper refusal diagnosis,
       and the storage bits' pin access, the longest of the checks (634 s
       for ogbal_drbit_4 with its runs as pins).
     - Was on the pending list as todo:ci:duration. The clean-clone CI run
       of commit 525a7d0 took 35 min 37 s (E58), and the row left the
       list.

11. Pins a router can use
=========================

The fifth round of the plan review (R26 to R33) changed the pin rule, the
word-line runs and the LEF views after E53, and shared out the CI budget by
stage. The pin rule, the runs and the LEF were built into the engine, and
every cell was solved again under them by a ``make`` run on this machine
(6 processes, 448.3 deterministic s, 878.7 s of wall time). The diffusion
break (R26, R31) and the budget shares (R28, R33) belong to the engine-cost
step. The rows are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R26
     - With the diffusion-break constraint dropped, nothing else kept
       neighbouring islands of different nets apart, so their contact
       columns coincided and no faulted layout reached drc (E40).
     - serious
     - Not built in this step. The contact columns are to keep Cnt.b and
       M1.b and the islands Act.b, on every kind of break, and the fault
       is to drop the break alone.
     - Does not exist yet. On the pending list as
       todo:fault:diffusion_break_drc.
   * - R27
     - OpenROAD leaves a Metal1 pin by a Via1 whose Metal2 landing stands
       upright (Via1_XY and Via1_YY, 0.20 by 0.29), and the rule of R23
       counted places where only a flat landing fits. D_T and D_F of
       ogbal_drbit_2 had no access point, and a routed trial left two
       shorts between D_T, D_F and the SEL run of ogbal_drbit_4, which
       reached to 0.11 from each cell edge.
     - serious
     - A place counts only where the upright landing keeps M2.b from every
       Metal2 shape of the cell, the runs and the crossover included, and
       its cut keeps V1.b from every cut of the cell, in the track model,
       in the drawn check and on the LEF shapes. A word-line run reaches
       from its outermost landing, with the landing's enclosure, to that
       landing's mirror image, at least 0.72 long about the axis for
       M2.d, and the track model counts its length in the objective. Every
       cell was solved again and only ogbal_drread_1 grew, by one site
       (E56). A routed trial of commit 525a7d0, outside CI, ran
       OpenROAD-flow-scripts on ihp-sg13g2 with ogbal_drbit_1, _2 and _4,
       ogbal_drread_1, _2 and _4 and ogbal_celem2_1, _2 and _4 (SEL, RACK
       and RSEL shared, the read buffers in one read chain, the
       C-elements on the bits' LACK, ogbal_tap_1 as the tap, DIE_AREA 0 0
       120 120 and CORE_AREA 30 30 90 90) on 2 cores. Detailed routing
       counted 13, 1 and 0 violations in its first three iterations, and
       the flow took 1 min 14 s from synthesis to the final GDS. The
       routed check of ``signoff``, run on that GDS and ODB from a
       configuration that is not committed, found no DRC violation,
       matched 684 devices in LVS and found every cell as now drawn.
     - tests/test_pins.py (a place where only a flat landing fits fails
       and an upright one passes, the blocked place first and second; a
       place centred at 1.295 over a run on 0.84 passes and at 1.290
       fails); tests/test_word_lines.py (a run 5 nm past or short of its
       outermost landing fails, and one ending there passes; the committed
       runs, and a run 5 nm closer than 0.11 to a cell edge fails);
       tests/test_pin_access.py (every committed LEF against the rule, and
       OpenROAD's pin access on every cell in 14 placements); the routed
       trial above, outside CI.
   * - R28
     - The clean-clone CI runs of c47bc0e and 5145141 took 69 min 30 s and
       37 min 21 s with the same cells, and the build already took all of
       its old share at 10 cells.
     - serious
     - The 60 minutes are shared out by stage in the architecture
       document, section 10. The True-half track model, the bound and the
       build's wall time belong to the engine-cost step. This step cut one
       cost of its own, the model built again for each trial of a refusal
       (E57).
     - The clean-clone CI run of this step (E58).
   * - R29
     - Only the pad track lies in the band that R27 first proposed, and
       LACK of ogbal_drbit_1, whose terminals all lie in the crossover
       window, had no two places on it. Upright places on the tracks
       alone refused every placement of the storage bit for LACK.
     - serious
     - The band is not part of the rule. A place may stand on a Metal1
       track or 0.035 off it, away from a run on the neighbouring track
       (centres at 1.295 over SEL, 2.065 and 2.975 beside RACK, 2.485
       under RSEL), where the upright landing keeps exactly M2.b from the
       run. In a cell with a crossover a port's Metal1 may reach 2.0 past
       its terminals instead of 0.7. The storage bit was wired at 21, 23
       and 27 sites with no cut, and LACK's places stand outside the
       window, on 2.10 or beyond the ends of the RACK run on 2.52.
     - tests/test_word_lines.py (the place centres beside SEL and RACK and
       on the pad track); tests/test_pin_access.py. The places under the
       array's word lines stay open as todo:array:pin_places (E41).
   * - R30
     - The LEF views carried no Via1, so OpenROAD could not see the cell's
       own cuts, and a router cut could land within V1.b of a hidden one.
     - serious
     - The LEF writer gives every Via1 cut, a pin's own cuts in its port
       (a word-line run's cuts on the run in its port) and every other cut
       as obstruction. The LEF-shape place check counts an obstruction
       cut against the places.
     - tests/test_lef.py (a cut of a pin and a cut of an inner net, each
       in its section, and a run's cut in its port); tests/test_pin_access.py
       (an obstruction cut 5 nm under V1.b from a place fails and one at
       V1.b passes; the pin's own cut keeps its place; a garbled Via1
       rectangle and a missing LEF fail with the macro or file named); lef
       in the sign-off run.
   * - R31
     - Every break of the storage bit lies across an empty slot or at the
       axis of the half model, so a fault on the neighbour term alone
       leaves it unchanged.
     - serious
     - Not built in this step. The fault is to be planted on
       ogbal_drread_2.
     - Does not exist yet. On the pending list as
       todo:fault:diffusion_break_drc.
   * - R32
     - The LEF marked Metal2 over the whole crossover window as an
       obstruction, 0.215 wider on each side than the motif's Metal2, so a
       place that keeps M2.b from the motif could stand 0.02 from it.
     - minor
     - The obstruction is the bounding box of the motif's Metal2 (axis
       plus or minus q + 0.145, y 1.16 to 2.20), and places are counted
       against the LEF's own shapes.
     - tests/test_lef.py (the obstruction of ogbal_drbit_1 is the motif's
       Metal2 box); tests/test_mirrored.py (the latch's LEF covers the
       motif's Metal2 and no pin holds Metal2 there).
   * - R33
     - The stage shares of section 10 were below the measured stage times,
       and the upright landing alone raised ogbal_drread_1's track solve
       from 65.3 to 268.96 deterministic s (E53).
     - serious
     - The shares are those of the architecture document, section 10, and
       are judged on a quiet clean-clone run. This step's build spends
       277.5 deterministic s on ogbal_drread_1, within 3 % of that trial.
     - The clean-clone CI run of this step (E58).
   * - E56
     - Under the upright rule ogbal_drread_1 found no wiring at 13 sites.
       Two placements at 12 sites and two at 13 were cut because RSEL
       found no path to its run, and the other six at 13 and one at 14
       because aoi_F or up_F found none once the pins were wired, or
       aoi_F was undecided within its 5 deterministic s. The next
       placement at 14 sites was wired.
     - minor
     - Accepted. The cell grew by one site, to 25.4016 um2, the area of
       two sg13g2_a21o_1, and its solve took 277.5 deterministic s and
       876.6 s of wall time in the ``make`` run above, the longest of the
       build.
     - Solver report of the ``make`` run; the rebuilt check compares every
       fresh solution with the committed one.
   * - E57
     - The refusal's diagnosis built the whole track model again for each
       of its feasibility trials, about 3.2 s of Python each on the
       read buffer's model of 53,000 variables, and a refusal runs up to
       ten trials.
     - minor
     - The diagnosis starts each trial from a copy of the model built
       once for the placement. The copy's model is the same, so the
       solutions are byte-identical. ogbal_drread_1 took 876.6 s of wall
       time in place of 1116.3 s, with 6 processes in each run.
     - The solutions of both runs compared with ``cmp``; the rebuilt check.
   * - E58
     - The clean-clone CI run of commit 525a7d0, pinned to 2 cores
       (``taskset -c 0,1``) with nothing else running, an empty HOME and
       CI=true, ended with exit status 0 and the last line SIGNOFF OPEN in
       35 min 37 s. The build took 813.2 s of wall time for 448.3
       deterministic s, 778.0 s of it ogbal_drread_1, against the 8
       minutes that the architecture document, section 10, gives it. The
       characterisation took 483 s (252 s at ss, 230 s at tt), the tests
       253 s (432 passed and one listed miss), and the sign-off about
       9 min, its planted faults 206 s of that. A second run, of commit
       30e6de9, which changes only the documents and the pending list, took
       30 min 37 s under the same conditions, with the build at 556.8 s
       (531.4 s of it ogbal_drread_1), the characterisation 430 s, the
       tests 260 s and the faults 202 s. A third run, of commit f6621ac,
       which changes one line of the track model and gives byte-identical
       solutions, took 49 min 27 s, with the build at 936.7 s (896.7 s of
       it ogbal_drread_1), the characterisation 597 s, the tests 462.5 s
       and the faults 338 s. After that run, on the same machine with
       nothing else running, one pure-Python loop took 3.7 s to 8.2 s
       depending on the core it was pinned to, so the machine's own speed
       varies by about two times. No other cause was looked into.
     - serious
     - None in this step. The whole run keeps the 60 minutes, and
       todo:ci:duration, the overrun of E55, left the pending list. The
       build stays over its share until the engine-cost step cuts the
       track model and the refusal's diagnosis.
     - On the pending list as todo:engine:build_time.
   * - E59
     - After the cells were solved again under the router's pin rule,
       ogbal_drbit_4 at ss stopped the characteriser. D_T to Q_T falling,
       the return to empty with SEL and RACK low, at 0.0186 ns and 1 fF
       ended its window at 0.687 ns with Q_T 15.9 mV off its rail, against
       10.8 mV allowed. A separate ngspice run of that point found Q_T
       within 1 % of its rail at 0.711 ns and within 0.01 % at 1.039 ns,
       because the state node rises through three series PMOS before the
       drive-4 output inverter turns.
     - minor
     - The storage bit's Q_x has a stage of its own whose window is 0.3 ns
       longer (latch_stage). The window still ends earlier once Q_x has
       settled, and the characterisation of both corners then passed, in
       483 s on 2 workers in the CI run of E58.
     - tests/test_characterise.py (the stage of Q_T and Q_F beside a
       C-element's plain output, and the window of 0.987 ns by hand); the
       characterisation of the committed Liberty.

12. Storage bit under load
==========================

The case below was raised against the storage bit after section 11.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - E60
     - LACK's NOR and keepers are gated by Q_T and Q_F, so LACK slows with
       their load.
     - serious
     - Blocked: inner copy inverters mend drive 1 at 25 sites, but wiring
       took 16 cuts, 31 minutes, beyond the CI budget.
     - lack_side_load, pending.
