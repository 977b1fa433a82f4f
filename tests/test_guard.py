# ------------------------------------------------------------------------
# test_guard.py   Accuracy guard of the characterisation settings
# ------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from ogbal.characterise import guard, simulate, specify
from ogbal.characterise.simulate import CharacteriseError

ROOT  = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
PDK   = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
VDD   = 1.2
POINT = (3, 3)


def values(delay=500e-12, transition=200e-12, supply=-20e-15, edge="rise"):
    before, after = (0, VDD) if edge == "rise" else (VDD, 0)
    row, column = (str(index) for index in POINT)
    return {(row, column, "delay"): delay, (row, column, "transition"): transition,
            (row, column, "supply"): supply, (row, column, "begin"): before,
            (row, column, "end"): after}


def scores(measured, reference, edge="rise"):
    findings = guard.compare(measured, reference, [POINT], edge, VDD, "case")
    return {finding.quantity: finding.score for finding in findings}


# ------------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------------

@pytest.mark.parametrize("sign", (1, -1))
def test_delay_share_either_side(sign):
    # 1 % of 500 ps is 5 ps, above the 1 ps floor
    assert scores(values(delay=(500 + sign * 4.9) * 1e-12), values())["delay"] < 1
    assert scores(values(delay=(500 + sign * 5.1) * 1e-12), values())["delay"] > 1


@pytest.mark.parametrize("sign", (1, -1))
def test_transition_floor_either_side(sign):
    # 1 % of 30 ps is 0.3 ps, so the 1 ps floor holds
    reference = values(transition=30e-12)
    assert scores(values(transition=(30 + sign * 0.95) * 1e-12), reference)["transition"] < 1
    assert scores(values(transition=(30 + sign * 1.05) * 1e-12), reference)["transition"] > 1


@pytest.mark.parametrize("sign", (1, -1))
def test_energy_share_either_side(sign):
    # Hand figure: a fall draws 1.2 V times 20 fC, 24 fJ, and 2 % is 0.48 fJ,
    # 0.4 fC of supply charge
    reference = values(edge="fall")
    inside = values(supply=(-20 + sign * 0.39) * 1e-15, edge="fall")
    outside = values(supply=(-20 + sign * 0.41) * 1e-15, edge="fall")
    assert scores(inside, reference, "fall")["energy"] < 1
    assert scores(outside, reference, "fall")["energy"] > 1


def test_energy_of_a_rise_leaves_out_the_load():
    # Hand figure at 0.0648 pF: 77.76 fC of the supply's 97.76 fC charge the
    # load, so 20 fC are drawn inside the cell, 24 fJ
    measured = values(supply=-97.76e-15)
    energy = guard.point_energy(measured, POINT, "rise", VDD, "case")
    assert simulate.LOADS[POINT[1]] == 0.0648
    assert energy == pytest.approx(24e-15)


def test_energy_of_a_rise_short_of_its_rail():
    # An output that ends 12 mV short gave its load 0.0648 pF times 1.188 V,
    # 76.98 fC, so 20 fC of the supply's 96.98 fC were drawn inside
    measured = values(supply=-96.98e-15)
    measured[("3", "3", "end")] = VDD - 0.012
    energy = guard.point_energy(measured, POINT, "rise", VDD, "case")
    assert energy == pytest.approx(24e-15)


def test_worst_either_order():
    low = guard.Finding("delay", (0, 0), 1.0, 1.0, 1.0)
    high = guard.Finding("delay", (6, 6), 3.0, 1.0, 1.0)
    assert guard.worst([low, high])["delay"] is high
    assert guard.worst([high, low])["delay"] is high


def test_missing_value_stops():
    measured = values()
    del measured[("3", "3", "transition")]
    with pytest.raises(CharacteriseError, match="case: measurement 3 3 transition is missing"):
        guard.compare(measured, values(), [POINT], "rise", VDD, "case")


def test_garbled_value_stops():
    measured = values(delay=math.nan)
    with pytest.raises(CharacteriseError, match="case: measurement 3 3 delay is nan"):
        guard.compare(measured, values(), [POINT], "rise", VDD, "case")


def test_failures_counts_a_nan_or_infinite_score():
    unknown = guard.Finding("energy", POINT, math.nan, 1.0, 0.02)
    unbounded = guard.Finding("energy", POINT, 1.0, 0.0, 0.0)
    assert math.isnan(unknown.score) and math.isinf(unbounded.score)
    assert len(guard.failures([("case", {"energy": unknown, "delay": unbounded})])) == 2


# ------------------------------------------------------------------------
# Settings against the reference on the extracted netlists
# ------------------------------------------------------------------------

def test_settings_within_tolerance_of_the_reference():
    for name, _, _, _ in guard.ARCS:
        assert (BUILD / "extracted" / f"{name}.spice").exists(), f"{name} is not extracted"
    report = guard.run_guard(BUILD, str(PDK), 2)
    print("\n".join(guard.report_lines(report)))
    assert len(report) == len(guard.ARCS) * 2 * 2
    assert not guard.failures(report)


# ------------------------------------------------------------------------
# One storage-bit arc by a separate run
# ------------------------------------------------------------------------

def table_value(liberty_text, cell, pin, related, kind, point):
    library = specify.parse_liberty(liberty_text)
    for group in library.children("cell"):
        if group.arguments[0] != cell:
            continue
        for output in group.children("pin"):
            if output.arguments[0] != pin:
                continue
            for timing in output.children("timing"):
                if timing.attributes.get("related_pin") != related:
                    continue
                for table in timing.groups:
                    if table.kind == kind:
                        rows = [row.strip('"').split(",") for row in table.complex["values"]]
                        return float(rows[point[0]][point[1]])
    raise AssertionError(f"{cell} has no {kind} table of {related} to {pin}")


def test_storage_bit_delay_against_a_separate_run(tmp_path):
    # The deck steps 1 ps and measures by TRIG and TARG, at the specify point
    netlist = BUILD / "extracted" / "ogbal_drbit_1.spice"
    assert netlist.exists(), "ogbal_drbit_1 is not extracted"
    deck = (ROOT / "tests" / "cases" / "drbit_delay.sp").read_text()
    deck = deck.replace("{kit}", str(PDK)).replace("{netlist}", str(netlist))
    (tmp_path / ".spiceinit").write_text(simulate.spiceinit(str(PDK)))
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    found = dict(re.findall(r"^hand (\w+) (\S+)$", result.stdout, re.MULTILINE))
    assert result.returncode == 0 and set(found) == {"delay", "transition"}, result.stdout[-2000:]

    typical = (ROOT / "lib" / "ogbal_tt_1p20V_25C.lib").read_text()
    for quantity, kind in (("delay", "cell_rise"), ("transition", "rise_transition")):
        table = table_value(typical, "ogbal_drbit_1", "Q_T", "D_T", kind, (1, 1))
        hand = float(found[quantity]) * 1e9
        assert abs(table - hand) <= max(0.01 * hand, 0.001), (quantity, table, hand)
