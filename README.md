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
| Python 3.11 with ortools, klayout, numpy and pytest | package index, through `make venv` |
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
| ogbal/ | the package: slice template, netlist reader, solver models, drawing, PCells, LEF writer, array, characteriser and balance analysis |
| cells/NAME/ | hand-written CDL and Verilog of cell NAME |
| lef/ | committed LEF views |
| benches/ | own benches |
| signoff/ | sign-off configuration, the locked limits file and the pending list |
| tests/ | tests |
| tests/cases/ | own test inputs |
| tests/fixtures/ | outside files used by the tests |
| tests/faults/ | planted faults |
| doc/ | documentation |

## 5. KLayout use

The PCell library is named Ogbal and is registered by the macro ogbal/klayout/ogbal_library.lym. A script run with `klayout -zz -r SCRIPT` can load it when the package is on PYTHONPATH, for example:

    PYTHONPATH=$PWD klayout -zz -r SCRIPT
