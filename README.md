# Ogbal

## 1. Design

Ogbal is a Python package of KLayout PCells for IHP SG13G2 that builds a dual-rail, quasi-delay-insensitive latch array for key storage in the Weak-Conditioned Half-Buffer (WCHB) style. Every cell is drawn by one layout engine, which reads the cell's hand-written CDL, places and routes its transistors with an OR-Tools CP-SAT model and draws the result with klayout.db, holding the True and False legs of every dual-rail bit as mirror images about the slice centre. The same cells are used as row cells beside the kit's own cells and, abutted in words and bits, as the array macro.

## 2. Set-up

The commands below are run from the repository root. On a fresh machine, `make venv` is run once first.

| Command | Action |
|---|---|
| `make venv` | creates .venv and installs the package with its test extra |
| `make` | builds the library into build/ (GDS in build/gds, LEF in build/lef, solver reports in build/solver) |
| `make test` | builds, runs the tests and then `signoff run signoff/ogbal.toml` |

CI runs .ci/run, which installs what is missing, prints the open items and then runs `make test`.

## 3. Tools

The project needs the tools listed in the table below.

| Tool | Source |
|---|---|
| Python 3.11 with ortools 9.15, klayout 0.30.12, numpy and pytest | package index, through `make venv`; the solver version is pinned because the committed solutions must rebuild exactly |
| KLayout 0.30 | machine image |
| ngspice | machine image |
| Magic | machine image |
| Netgen | machine image |
| `signoff` | machine image, the installed sign-off command |

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in the pending list signoff/pending, with its reason. No release is cut while that list holds a row.

## 4. Repository layout

The repository is laid out as the table below shows.

| Path | Contents |
|---|---|
| ogbal/ | the package: slice template, netlist reader, placement and track models, enumeration, drawing, PCells and LEF writer |
| cells/NAME/ | hand-written CDL and Verilog of cell NAME |
| lef/ | committed LEF views |
| signoff/ | sign-off configuration, the locked limits file and the pending list |
| tests/ | tests |
| tests/cases/ | own test inputs |
| tests/fixtures/ | outside files used by the tests |
| tests/faults/ | planted faults, none yet |
| doc/ | documentation |

## 5. Cells

The library holds the cells below at present. Every other cell of the architecture document, section 3, is listed under `todo:` in signoff/pending until it is built. Widths are those of the solver report that `make` writes to build/solver/report.txt, and the ratio is the cell area over that of sg13g2_dlhq_1 (30.8448 um2).

| Cell | Function | Sites | Area (um2) | Ratio |
|---|---|---|---|---|
| ogbal_celem2_1 | 2-input Muller C-element with a weak keeper | 7 | 12.7008 | 0.412 |
| ogbal_celem2_2 | the same, output inverter of two fingers | 8 | 14.5152 | 0.471 |
| ogbal_celem2_4 | the same, output inverter of four fingers | 10 | 18.1440 | 0.588 |
| ogbal_tap_1 | ntap and ptap strips under the rails | 1 | 1.8144 | 0.059 |

The placement of each C-element is proven optimal by CP-SAT, and an exhaustive enumeration of every column order and flip of ogbal_celem2_1 gives the same width. The solver writes each cell's placement and wiring to ogbal/solutions/NAME.json, which is committed, so that the PCells open in KLayout without OR-Tools. The build always solves afresh, and sign-off compares the fresh files with the committed ones.

## 6. KLayout use

The PCell library is named Ogbal and holds the PCells ogbal_celem2 and ogbal_tap, each with a parameter `drive`. It is registered by the autorun macro ogbal/klayout/pymacros/ogbal_library.lym. KLayout finds the macro through KLAYOUT_PATH and the package through KLAYOUT_PYTHONPATH:

    KLAYOUT_PATH=$PWD/ogbal/klayout KLAYOUT_PYTHONPATH=$PWD klayout

A script run with `klayout -zz -r SCRIPT` can instead import `ogbal.pcells` and call `ogbal.pcells.register()`, as tests/cases/load_library.py does.
