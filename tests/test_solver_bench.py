# ------------------------------------------------------------------------
# test_solver_bench.py   Extracted devices against placed fingers
# ------------------------------------------------------------------------

import pytest

from ogbal import solver_bench

EXTRACTED = """* extracted
.subckt ogbal_celem2_1 A B Q VDD VSS
X0 Q state VSS VSS sg13_lv_nmos ad=0.25p w=0.74u l=0.13u
X1 Q state VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 state Q VSS VSS sg13_lv_nmos w=0.3u l=0.8u
Cw0 A B 1e-16
.ends
.subckt other A
X9 A A VSS VSS sg13_lv_nmos w=5u l=0.13u
.ends
"""


def test_totals_by_model_and_length():
    totals = solver_bench.drawn_devices(EXTRACTED, "ogbal_celem2_1")
    assert totals == {("sg13_lv_nmos", 130): 740, ("sg13_lv_pmos", 130): 1120,
                      ("sg13_lv_nmos", 800): 300}


def test_other_subcircuit_left_out():
    totals = solver_bench.drawn_devices(EXTRACTED, "other")
    assert totals == {("sg13_lv_nmos", 130): 5000}


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        solver_bench.drawn_devices(EXTRACTED, "ogbal_celem2_4")


def test_garbled_size_fails():
    garbled = EXTRACTED.replace("w=1.12u l=0.13u", "w=1.12u")
    with pytest.raises(ValueError):
        solver_bench.drawn_devices(garbled, "ogbal_celem2_1")


def test_mismatch_fails(tmp_path, monkeypatch, capsys):
    netlist_path = tmp_path / "cells.spice"
    netlist_path.write_text(EXTRACTED)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist_path))
    assert solver_bench.main(["--build", "build"]) == 1
    assert "differs" in capsys.readouterr().err


# ------------------------------------------------------------------------
# Figures from the solver report
# ------------------------------------------------------------------------

def solved(cell, least, sites, status="OPTIMAL"):
    return {"cell": cell, "least_sites": least, "sites": sites, "penalty": sites - least,
            "status": status}


def test_penalty_sums_over_cells():
    reports = [solved("ogbal_celem2_1", 7, 7), solved("aoi21", 5, 6),
               {"cell": "ogbal_tap_1", "sites": 1, "status": "drawn"}]
    figures = solver_bench.figures(reports, 7)
    assert figures == {"unproven_cells": 0, "celem2_gap_sites": 0, "penalty_sites": 1}


def test_penalty_off_its_widths_fails():
    report = solved("ogbal_celem2_1", 7, 8)
    report["penalty"] = 0
    with pytest.raises(ValueError):
        solver_bench.figures([report], 7)


def test_report_without_least_width_fails():
    report = solved("ogbal_celem2_1", 7, 7)
    del report["least_sites"]
    with pytest.raises(KeyError):
        solver_bench.figures([report], 7)
