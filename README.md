# Ogbal

## 1. Design

Ogbal is a Python package of KLayout PCells for IHP SG13G2 that builds a dual-rail, quasi-delay-insensitive latch array for key storage in the Weak-Conditioned Half-Buffer (WCHB) style. Every cell is drawn by one layout engine, which reads the cell's hand-written CDL, places and routes its transistors with an OR-Tools CP-SAT model and draws the result with klayout.db, holding the True and False legs of every dual-rail bit as mirror images about the slice centre. The same cells are used as row cells beside the kit's own cells and, abutted in words and bits, as the array macro.

## 2. Set-up

The two commands below, run from the repository root, are the whole set-up on a fresh clone.

| Command | Action |
|---|---|
| `make` | creates the virtual environment .venv when it is missing (Python 3.11 or later, the package with its test extra), then builds the library into build/ (GDS in build/gds, LEF in build/lef, solver reports in build/solver), writes the extracted netlists to build/extracted with `signoff extract` and characterises every cell at tt and ss into build/lib |
| `make test` | builds, runs the tests and then `signoff run signoff/ogbal.toml` |
| `make views` | copies the Liberty of the last build to lib/ and writes the specify delays of the Verilog models from the typical file, for a commit |

The build solves each cell in a process of its own, as many at a time as `nproc` gives, or JOBS=N. Every solve runs on one CP-SAT worker with a fixed seed and a limit in deterministic time, so the solutions do not depend on the number of processes. CI runs .ci/run, which installs what is missing, prints the open items and then runs `make test`.

## 3. Tools

The project needs the tools listed in the table below.

| Tool | Source |
|---|---|
| Python 3.11 with ortools 9.15, klayout 0.30.12, numpy and pytest | package index, through `make`; the solver version is pinned because the committed solutions must rebuild exactly |
| KLayout 0.30 | machine image |
| ngspice | machine image |
| Magic | machine image |
| Netgen | machine image |
| `signoff` | machine image, the installed sign-off command |
| Yosys | Debian package, which .ci/run installs when it is missing. The test of the read buffer's Verilog model evaluates it. |
| Icarus Verilog | Debian package iverilog, which .ci/run installs when it is missing. The test of the storage bit's Verilog model against its statetable runs it. |
| OpenROAD and OpenROAD-flow-scripts | machine image; `openroad` on PATH and the ihp-sg13g2 platform under $FLOW_HOME. The pin-access test runs OpenROAD's detailed-router pin access on every cell. |

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in the pending list signoff/pending, with its reason. No release is cut while that list holds a row.

## 4. Repository layout

The repository is laid out as the table below shows.

| Path | Contents |
|---|---|
| ogbal/ | the package: slice template, netlist reader, placement and track models, enumeration, drawing, PCells and LEF writer |
| ogbal/characterise/ | the characteriser, the Liberty writer, the specify generator and the side-load testbench |
| cells/NAME/ | hand-written CDL and Verilog of cell NAME; the specify block is generated |
| lib/ | committed Liberty at tt and ss, written by ogbal.characterise |
| benches/ | ngspice decks and their drivers: the keeper testbench and the sizing run of the storage bit |
| lef/ | committed LEF views |
| signoff/ | sign-off configuration, the locked limits file and the pending list |
| tests/ | tests |
| tests/cases/ | own test inputs |
| tests/fixtures/ | outside files used by the tests |
| tests/faults/ | planted faults, as patches that `signoff` applies to a copy of the project |
| doc/ | documentation |

## 5. Cells

The library holds the cells below at present. Every other cell of the architecture document, section 3, is listed under `todo:` in signoff/pending until it is built. Widths are those of the solver report that `make` writes to build/solver/report.txt. Least is the width that the placement model alone proves, and the penalty is what the wiring adds to it. The committed solutions were written under the router's pin rule below by a `make` run on this machine (6 processes, 448.3 deterministic s, 878.7 s of wall time). Before gives the width of the solutions of commit 5145141, written under the earlier rule of a flat Metal2 landing (230.9 deterministic s), which the solver report gives in its column 'before' when it replaces them. Only ogbal_drread_1 grew, by one site. The ratio is the cell area over that of sg13g2_dlhq_1 (30.8448 um2).

| Cell | Function | Least (sites) | Sites | Before (sites) | Penalty | Area (um2) | Ratio |
|---|---|---|---|---|---|---|---|
| ogbal_celem2_1 | 2-input Muller C-element with a weak keeper | 7 | 7 | 7 | 0 | 12.7008 | 0.412 |
| ogbal_celem2_2 | the same, output inverter of two fingers | 8 | 8 | 8 | 0 | 14.5152 | 0.471 |
| ogbal_celem2_4 | the same, output inverter of four fingers | 10 | 10 | 10 | 0 | 18.1440 | 0.588 |
| ogbal_drread_1 | dual-rail read buffer, RO_x = RI_x OR (Q_x AND RSEL) | 12 | 14 | 13 | 2 | 25.4016 | 0.824 |
| ogbal_drread_2 | the same, output inverters of two fingers | 15 | 15 | 15 | 0 | 27.2160 | 0.882 |
| ogbal_drread_4 | the same, output inverters of four fingers | 19 | 19 | 19 | 0 | 34.4736 | 1.118 |
| ogbal_drbit_1 | WCHB dual-rail storage bit, Q_x = C(D_x, SEL, RACK), LACK = NOR(Q_T, Q_F) | 21 | 21 | 21 | 0 | 38.1024 | 1.235 |
| ogbal_drbit_2 | the same, output inverters of two fingers | 23 | 23 | 23 | 0 | 41.7312 | 1.353 |
| ogbal_drbit_4 | the same, output inverters of four fingers | 27 | 27 | 27 | 0 | 48.9888 | 1.588 |
| ogbal_tap_1 | ntap and ptap strips under the rails | - | 1 | 1 | - | 1.8144 | 0.059 |

A word line that a cell uses is a straight Metal2 run of its own on the word line's track: SEL on y = 0.84, RACK on 2.52 and RSEL on 2.94. Each half of the cell lands on the run by Via1 at mirrored places, at any x outside the crossover window. The run reaches from its outermost landing, with the landing's enclosure, to that landing's mirror image, and never closer than 0.11 to a cell edge. The track model counts the run's length in its objective, so the landings move toward the axis where the wiring allows, and a pin beyond the run's ends can be left downwards on Metal2. The run and the cuts on it are the pin of the net in the LEF, so the array's word line runs over it and a router reaches it on Metal2.

Every other signal pin holds at least two Metal1 pads of a whole Via1 landing (0.29 by 0.21, along the track or across it, as the platform's Via1_XY and Via1_YY take), a Via1 pitch (0.41) apart. OpenROAD leaves a Metal1 pin by a Via1 whose Metal2 landing stands upright (0.20 by 0.29) along its vertical Metal2 tracks, so a place counts only where that upright landing keeps M2.b from every Metal2 shape of the cell, the runs and the crossover included, and its cut keeps V1.b from every cut of the cell (design review R27). A place may stand on a Metal1 track or 0.035 off it, away from a run on the neighbouring track (centres at 1.295 over SEL, 2.065 and 2.975 beside RACK, 2.485 under RSEL), where the upright landing keeps exactly M2.b from the run (R29). In a cell with a crossover, a port's Metal1 may reach 2.0 past its terminals instead of 0.7, so that LACK, whose terminals all lie in the window, finds places outside it. The track model draws the pads as metal under the spacing rules. The build refuses a drawn wiring or a stored cell whose pins or runs break the rule (ogbal/pins.py). The LEF gives every Via1 cut of the cell, a pin's own cuts in its port and the others as obstruction, so that a router keeps V1.b from cuts it can see (R30).

tests/test_pin_access.py places every committed cell with the platform's tracks in a small OpenROAD floorplan at each of the seven site positions of the 3.36 period in which the 0.42 Metal2 tracks and the 0.48 sites come back into step, in R0 and in MX, and runs the detailed router's `pin_access` (ogbal/pin_access.py). Every signal pin must get an access point in all 14 placements, and its LEF shapes must offer the two Via1 places. A narrowed pin in tests/cases/pin_narrow.lef, with one place, fails. On the committed LEF views every one of the 51 signal pins of the ten cells is reached in all 14 placements, ogbal_drbit_2 included, by a run of ogbal.pin_access on this machine (340 s on one core). The check places R0 in one row and MX in the next, so six of the eight Metal1 row phases are not checked (design review E54).

The read buffer is drawn as mirror images: the placement model holds the True half, and the track model wires both halves as images, with RSEL, which has gates in both, wired symmetrically and joined across the cell by its run on 2.94. Each rail takes the device sizes of the kit's sg13g2_a21o_1 (12.7008 um2), so two of those, one per rail, take 25.4016 um2, the area of ogbal_drread_1. Drive 1 found no wiring at 12 sites, where two placements were cut because RSEL found no path to its run. Under the upright pin rule seven placements at 13 sites and one at 14 were cut as well, for RSEL, aoi_F or up_F, and the next placement at 14 was wired (design review E56). Drives 2 and 4 each had one cut for RSEL at their least width.

The storage bit ogbal_drbit is drawn at drives 1, 2 and 4, at 21, 23 and 27 sites, each its least width, with no cut. Its placement is proven optimal with the True half alone placed and the False half drawn as its image. Q_T and Q_F cross the axis by the fixed Metal2 motif of the architecture document, section 4.3, which the engine draws from the placed pads (ogbal/motif.py). Inside the motif's window the track model holds Metal2 to the motif and the word-line runs and Metal1 to its own half turn, and outside it the wiring is mirrored. SEL and RACK cross the window on their runs, which map onto each other under the half turn, and the drawn mirror check, run in the cut loop, passed at every drive. The LEF marks the bounding box of the motif's Metal2 as an obstruction, which keeps a router's vias from between the motif's runs (R32). ogbal_drbit_1 takes 1.235 times the area of sg13g2_dlhq_1, against the goal of 1.6.

The keeper testbench benches/keeper.sp runs under `signoff` on the extracted netlists of every drawn C-element and of both latches of every storage bit, at tt, at ss and in 30 mismatch samples at tt. It drives the inputs with the slowest transition of the kit's delay tables into four times the input capacitance of the C-element's A, and holds them in disagreement for 20 us. Each input of a latch is the last to rise and the last to fall once, and each hold has one input against the other two. Every edge and hold passes, and two planted faults in tests/faults, a keeper as strong as the stack and no keeper, are caught (cell datasheet, section 4). The twins testbench finds every twin net of the read buffer and the storage bit equal to its partner within 2 % or 0.05 fF. Q_T and Q_F of ogbal_drbit_1 carry 3.655 and 3.666 fF of wiring capacitance in the netlist that `signoff extract` wrote on this machine for the layout of the router's pin rule, and a hand figure from the kit's Metal1 and Metal2 values gives 2.79 fF for Q_T (cell datasheet, section 6).

Every signed-off cell is characterised at tt and ss on its extracted netlist by the project's own characteriser, ogbal.characterise, which `make` runs after `signoff extract` (cell datasheet, section 5). It writes lib/ogbal_tt_1p20V_25C.lib and lib/ogbal_ss_1p08V_125C.lib on the kit's 7 by 7 table index and thresholds, with a statetable for the C-element and for the storage bit (one internal node per latch) and plain functions for the read buffer, and `signoff` simulates their tables, capacitances, leakage and energies again. The Verilog models carry specify delays read from the typical file at an input transition of 0.0966 ns and a load of 0.0234 pF.

Each table point takes a time step that follows the output edge it makes, and at least 7 ps. The load and the input edge are altered in place between points, a window ends once the output has settled, and side states range over the inputs in the output's logic cone only. A test in CI, tests/test_guard.py, holds one arc of each family and the storage bit's D_T to LACK at the corners and middle of their tables within 1 % or 1 ps in delay and transition and 2 % in energy of a reference with half the step and ten times tighter tolerances. Its worst figure on the committed netlists, in a guard run on this machine, was 0.84 of the tolerance (the energy of D_T to LACK of ogbal_drbit_1). A characterisation with the code of commit b3f0f0f on this machine, pinned to 2 cores, took 405 s at ss and 395 s at tt, 800 s for 156 tables a corner, against the 14 minutes that the architecture document, section 10, gives the characterisation. That run took 52.3 ms of wall time per table point, against 123.7 ms in the clean-clone CI run of commit c3dd07a, which characterised the C-elements and read buffers alone. The whole library therefore takes 0.42 of the old time per point, more than the third that was asked for. Cell for cell, the C-elements and read buffers take 0.29 of their old time per point and the storage bit 0.37 of what the old decks take on the same tables (cell datasheet, section 5.3). The storage bit, at 132 ms of one worker's time a point against 77 ms for a read buffer, is the costliest cell. The committed files were written for the cells of the router's pin rule (design review, section 11) by a run on this machine with 6 workers, 109 s at ss and 114 s at tt. In the clean-clone CI run of commit b3f0f0f, pinned to 2 cores (`taskset -c 0,1`), the characterisation took 358 s at ss and 404 s at tt, 762 s or 49.8 ms a table point, 0.40 of the old time per point, and 0.28 for the C-elements and read buffers alone. That whole CI run took 44 min 6 s against the budget of 60 minutes, with 338 tests passed and the last line SIGNOFF OPEN. The clean-clone CI run of commit c47bc0e, the cells of the first pin rule, ended with exit status 0 and the last line SIGNOFF OPEN, with 389 tests passed and 2 listed misses, but took 69 min 30 s, over the 60 minutes. Its build took 917.4 s, the characterisation 1122 s, the tests 741 s with OpenROAD's pin access, and the planted faults 435 s. The clean-clone CI run of commit 525a7d0, the cells of the router's pin rule, pinned to 2 cores, ended with exit status 0 and the last line SIGNOFF OPEN in 35 min 37 s, with 432 tests passed and one listed miss. Its characterisation took 483 s, 252 s at ss and 230 s at tt. A second run, of commit 30e6de9, took 30 min 37 s, with the characterisation at 430 s. A third, of commit f6621ac, took 49 min 27 s, with the characterisation at 597 s (290 s at ss, 307 s at tt), the tests 462.5 s and the planted faults 338 s. The code of the three runs differs by one line of the track model. After the third, one pure-Python loop took 3.7 s to 8.2 s depending on the core it was pinned to, so the machine's own speed varies by about two times (design review E55 and E58).

The storage bit's LACK tables and specify delays hold only with Q_T and Q_F unloaded, because LACK's NOR and the keepers take their gates from Q_T and Q_F. The side-load testbench, ogbal.characterise.side_load, runs under `signoff` at tt and ss and times every LACK arc of each drive at 0.0966 ns and 0.0234 pF with Q_T and Q_F loaded at 0, at a read buffer's Q_x pin, at 0.0234 pF and at 0.3 pF. In its runs on this machine, on the netlists of commit 3a6194e, 52 of the 96 points at each corner stood more than 5 % and 2 ps off their table: SEL to LACK falling of ogbal_drbit_1 by 5.9 % at a read buffer's pin, 40.4 % at 0.0234 pF and 388.3 % at 0.3 pF at tt. STA and the Verilog models are optimistic for LACK by as much, so the row lack_side_load stands in signoff/pending (cell datasheet, section 5.6, and design review E60).

The table below compares each cell at tt with the nearest kit cell, at that same table point. Figures are read from lib/ogbal_tt_1p20V_25C.lib as committed and from the kit's sg13g2_stdcell_typ_1p20V_25C.lib, taking the kit's arc without a `when`. Energy is rise_power plus fall_power of the arc. The storage bit's D_T to Q_T rise is a write of a 1 with SEL and RACK high, and its fall is the return to empty with SEL and RACK low, where sg13g2_dlhq_1's D to Q arcs are both taken with its gate open.

| Cell | Arc | Rise delay (ps) | Fall delay (ps) | Rise transition (ps) | Fall transition (ps) | Energy (fJ) | Area (um2) |
|---|---|---|---|---|---|---|---|
| ogbal_celem2_1 | A to Q | 209.8 | 221.1 | 137.7 | 119.1 | 33.47 | 12.7008 |
| ogbal_celem2_2 | A to Q | 196.7 | 208.2 | 87.4 | 82.3 | 39.74 | 14.5152 |
| ogbal_celem2_4 | A to Q | 222.5 | 233.9 | 78.2 | 78.1 | 55.14 | 18.1440 |
| sg13g2_nand2_1 | A to Y | 129.5 | 165.6 | 111.8 | 146.4 | 4.41 | 7.2576 |
| ogbal_drread_1 | RI_T to RO_T | 150.5 | 181.6 | 103.7 | 86.8 | 14.19 | 25.4016 |
| ogbal_drread_2 | RI_T to RO_T | 128.3 | 177.7 | 57.6 | 60.8 | 20.56 | 27.2160 |
| ogbal_drread_4 | RI_T to RO_T | 133.3 | 209.1 | 42.3 | 61.8 | 35.19 | 34.4736 |
| ogbal_drread_1 | RSEL to RO_T | 180.8 | 184.6 | 107.0 | 86.1 | 17.04 | 25.4016 |
| ogbal_drread_2 | RSEL to RO_T | 166.6 | 182.4 | 64.5 | 60.1 | 23.33 | 27.2160 |
| ogbal_drread_4 | RSEL to RO_T | 183.8 | 212.0 | 55.3 | 61.0 | 37.68 | 34.4736 |
| sg13g2_a21o_1 | B1 to X | 154.8 | 187.5 | 103.4 | 86.8 | 14.17 | 12.7008 |
| sg13g2_a21o_1 | A1 to X | 187.5 | 186.2 | 106.7 | 85.7 | 15.70 | 12.7008 |
| ogbal_drbit_1 | D_T to Q_T | 276.8 | 341.4 | 172.3 | 158.3 | 55.21 | 38.1024 |
| ogbal_drbit_2 | D_T to Q_T | 256.6 | 319.1 | 109.7 | 113.1 | 58.90 | 41.7312 |
| ogbal_drbit_4 | D_T to Q_T | 325.1 | 397.1 | 108.7 | 119.9 | 84.65 | 48.9888 |
| sg13g2_dlhq_1 | D to Q | 276.8 | 246.2 | 102.8 | 78.5 | 30.53 | 30.8448 |

ogbal_drbit_1 writes a 1 in 276.8 ps, as fast as sg13g2_dlhq_1's D to Q rise, and empties in 341.4 ps against the latch's 246.2 ps fall, because three series PMOS then pull its state node up. It draws 1.8 times the latch's energy (55.21 against 30.53 fJ) in 1.24 times its area, and holds both rails of a bit where the latch holds one. Drive 2 shortens the output transition from 172 to 110 ps. Drive 4 adds delay at this load, because its larger output inverter loads the same state node.

Each rail of ogbal_drread_1 has the device sizes of sg13g2_a21o_1. Its RI_T arc comes within 4 % of the kit's B1 arc in delay, transition and energy, and its RSEL arc within 4 % of A1's in delay and transition and 9 % in energy. The area of a read buffer holds two rails. The C-element is two stages with a keeper, so it is slower than sg13g2_nand2_1 and takes several times its energy. Its drives 2 and 4 shorten the output transition from 138 ps to 87 and 78 ps but hardly change the delay at this load, because the same inner stage drives a larger output inverter.

The placement of each C-element is proven optimal by CP-SAT, and an exhaustive enumeration of every column order and flip of ogbal_celem2_1 gives the same width. The track model wires the placement on the six inner Metal1 tracks, the Metal2 tracks at 1.26, 1.68 and 2.10 with jogs between them, and the contact and pad columns. It picks the gate pad positions and, in every contact column, the run of contacts that keeps the fewest tracks blocked. A placement that cannot be wired is cut, and the report names the first net that found no path or the rule that the drawn wiring broke. The solver writes each cell's placement and wiring to ogbal/solutions/NAME.json, which is committed, so that the PCells open in KLayout without OR-Tools. The build always solves afresh, and sign-off compares the fresh files with the committed ones.

The solver report also gives the deterministic time of CP-SAT and the wall time of every cell and of the whole build. In the clean-clone CI run of commit 525a7d0, pinned to 2 cores (`taskset -c 0,1`, so 2 processes), the build took 813.2 s of wall time and 448.3 deterministic s, by its solver report, 556.8 s in a second run of commit 30e6de9 and 936.7 s in a third of commit f6621ac, against the 8 minutes that the architecture document, section 10, gives the build, so the figure stands in signoff/pending as todo:engine:build_time (design review E58). The three C-elements took 21.4 deterministic s and 70.2 s of wall time. The read buffers took 277.5, 43.8 and 44.1 deterministic s with their refused placements, 778.0, 193.9 and 227.2 s of wall time, and the storage bits 20.2, 20.4 and 20.9 deterministic s, 74.9, 63.3 and 79.5 s. Each read buffer's and storage bit's track solve runs to its limit of 20 deterministic s, and the wall time ran 2.8 to 5.2 times the deterministic time. A refused wiring costs about one feasibility solve per net, which finds the cause that the report gives, and each such solve starts from a copy of the placement's track model (design review E57).

## 6. KLayout use

The PCell library is named Ogbal and holds the PCells ogbal_celem2, ogbal_drread, ogbal_drbit and ogbal_tap, each with a parameter `drive`. It is registered by the autorun macro ogbal/klayout/pymacros/ogbal_library.lym. KLayout finds the macro through KLAYOUT_PATH and the package through KLAYOUT_PYTHONPATH. KLAYOUT_PATH takes several folders separated by ':'. The kit's own KLayout folder is added in front of Ogbal's, so that the window opens with the sg13g2 technology and the kit libraries beside Ogbal:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:$PWD/ogbal/klayout KLAYOUT_PYTHONPATH=$PWD klayout

A script run with `klayout -zz -r SCRIPT` can instead import `ogbal.pcells` and call `ogbal.pcells.register()`, as tests/cases/load_library.py does.

Only the drives of the cells in section 5 are drawn. Any other drive is refused with a message that names the signed-off drives, for example `ogbal_celem2: drive 3 is not signed off; signed-off drives are 1, 2, 4`. The drop-down in the PCell dialog offers only signed-off drives, but a script or a stored layout can still ask for another. KLayout does not pass the error back to the caller of `create_cell`. The refused cell is left empty and carries the message as a text on the error layer (`Layout.error_layer()`), and the message is printed on the console, so a script must check that layer, as tests/cases/bad_drive.py does.
