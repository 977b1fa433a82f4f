# ------------------------------------------------------------------------
# test_twins_bench.py   Twin-net capacitance bench
# ------------------------------------------------------------------------

import os
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from ogbal import cells
from ogbal import twins_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIXTURE = CASES / "twins_bit.spice"
OPTIONS = ["--cells", "twins_bit", "--schematic", "tests/cases/{cell}.cdl"]

VERDICTS = {"A_T": "within", "B_T": "OVER", "x1_Q_T": "within", "x1_R_T": "OVER"}


def run_bench(tmp_path, monkeypatch, capsys, text=None):
    """Run on the fixture, or on text in its place, as signoff would."""
    path = FIXTURE
    if text is not None:
        path = tmp_path / "cells.spice"
        path.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    code = twins_bench.main([*OPTIONS, "--build", str(tmp_path / "build")])
    return code, capsys.readouterr()


def figures(output):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", output))


# ------------------------------------------------------------------------
# Fixture netlist
# ------------------------------------------------------------------------

def test_pairs_over_target(tmp_path, monkeypatch, capsys):
    code, output = run_bench(tmp_path, monkeypatch, capsys)
    assert code == 0, output.err
    assert figures(output.out) == {"pairs_over_target": "2"}
    verdicts = dict(re.findall(r"(?m)^twins_bit +(\S+) .* (within|OVER)$", output.out))
    assert verdicts == VERDICTS


def test_sums_skip_self_capacitors_and_other_subcircuits():
    nets, totals = twins_bench.read_capacitance(FIXTURE.read_text(), "twins_bit", "fixture")
    assert totals["a_t"] / 1e-15 == pytest.approx(10.0)
    assert totals["x1_r_f"] / 1e-15 == pytest.approx(1.0)
    assert "sel" in nets


def test_build_netlist_read_by_hand(tmp_path, monkeypatch, capsys):
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    shutil.copy(FIXTURE, extracted / "twins_bit.spice")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    code = twins_bench.main([*OPTIONS, "--build", str(tmp_path / "build")])
    assert code == 0
    assert figures(capsys.readouterr().out) == {"pairs_over_target": "2"}


# ------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------

@pytest.mark.parametrize("garbled", ["Cw5 B_T VSS", "Cw5 B_T VSS 9.795e-15 1f",
                                     "Cw5 B_T VSS 9,795f"])
def test_garbled_capacitor_fails(tmp_path, monkeypatch, capsys, garbled):
    text = FIXTURE.read_text().replace("Cw5 B_T VSS 9.795e-15", garbled)
    code, output = run_bench(tmp_path, monkeypatch, capsys, text)
    assert code == 1
    assert output.out == ""
    assert "Cw5" in output.err


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert twins_bench.main(OPTIONS) == 1
    assert capsys.readouterr().out == ""


def test_missing_build_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert twins_bench.main([*OPTIONS, "--build", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_twin_net_fails(tmp_path, monkeypatch, capsys):
    text = FIXTURE.read_text().replace("x1_R_T", "x1_R")
    code, output = run_bench(tmp_path, monkeypatch, capsys, text)
    assert code == 1
    assert output.out == ""
    assert "x1_R_T" in output.err


def test_no_twin_pair_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert twins_bench.main(["--cells", "ogbal_celem2_1"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "no twin pair" in output.err


# ------------------------------------------------------------------------
# Hand calculation on a built cell
# ------------------------------------------------------------------------

TECH = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"


def nominal(tech, key, layers):
    """Values of one capacitance line of the kit's nominal extraction style."""
    # ihp-sg13g2-extract.tech, "Parasitic capacitance values", variants ().
    # Magic extracts with this first, nominal style.
    section = tech.read_text().split("\nvariants ()\n", 1)[1].split("\nvariants ", 1)[0]
    pattern = r"\s+".join(re.escape(word) for word in layers.split())
    match = re.search(rf"(?m)^\s*{key}\s+{pattern}((?:\s+-?[0-9.]+)+)\s*$", section)
    assert match, f"{tech} has no {key} line for {layers}"
    return [float(word) for word in match.group(1).split()]


def nominal_metal1(tech):
    """Area (aF/um2) and perimeter (aF/um) capacitance of Metal1 to substrate."""
    return [nominal(tech, key, "allm1 metal1")[0]
            for key in ("defaultareacap", "defaultperimeter")]


def kit_tech():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set, so the kit's extraction values are unknown"
    return Path(pdk_root) / TECH


def test_rail_capacitance_by_hand():
    cell = "ogbal_tap_1"
    area_cap, perimeter_cap = nominal_metal1(kit_tech())

    # VDD rail under its pin label, with no poly or Metal2 in the cell
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / f"{cell}.gds"))
    top = layout.cell(cell)
    for layer in ((5, 0), (10, 0)):
        assert top.begin_shapes_rec(layout.layer(*layer)).at_end(), f"{cell} has {layer}"
    metal1 = db.Region(top.begin_shapes_rec(layout.layer(8, 0))).merged()
    labels = db.Texts(top.begin_shapes_rec(layout.layer(8, 25)))
    rail = [polygon for polygon in metal1.each()
            for label in labels.each() if label.string == "VDD"
            and polygon.inside(label.position())]
    assert len(rail) == 1
    area = rail[0].area() * layout.dbu ** 2
    perimeter = rail[0].perimeter() * layout.dbu
    computed = (area * area_cap + perimeter * perimeter_cap) * 1e-18

    extracted_path = ROOT / "build" / "extracted" / f"{cell}.spice"
    _, totals = twins_bench.read_capacitance(extracted_path.read_text(), cell, extracted_path)
    ratio = totals["vdd"] / computed

    # Magic gives the part of the rail's area and fringe that lies over the
    # n-well to the well, which is VDD itself, so that part drops out. The
    # sidewall coupling from the rail and the well to the VSS rail, a few aF,
    # is not in the hand figure either.
    assert 0.6 < ratio < 1.2, (f"VDD {area:.4f} um2, {perimeter:.3f} um, "
                               f"computed {computed / 1e-15:.4f} fF, "
                               f"extracted {totals['vdd'] / 1e-15:.4f} fF")


# ------------------------------------------------------------------------
# Hand calculation of a storage-bit output
# ------------------------------------------------------------------------

SIDE_REACH = 1000


def hand_capacitance(tech, nets, net):
    """Wiring capacitance of one net from the kit's Metal1 and Metal2 values, in aF.

    Each layer gives its area and fringe to the substrate, and a sidewall
    term c * L / (s + offset) for every stretch L of another net's edge
    that faces the net's edge s um away, out to 1 um. Metal2 over another
    net's Metal1 takes the Metal2 to Metal1 overlap value in place of its
    area value, and Metal1 under another net's Metal2 adds it.
    """
    parts = {}
    for layer, name in (("Metal1", "allm1 metal1"), ("Metal2", "allm2 metal2")):
        area_cap = nominal(tech, "defaultareacap", name)[0]
        perimeter_cap = nominal(tech, "defaultperimeter", name)[0]
        side_cap, offset = nominal(tech, "defaultsidewall", name)
        own = nets[net].get(layer, db.Region()).merged()
        others = db.Region()
        for other, shapes in nets.items():
            if other != net:
                others += shapes.get(layer, db.Region())
        parts[f"{layer} area"] = own.area() / 1e6 * area_cap
        parts[f"{layer} fringe"] = own.perimeter() / 1e3 * perimeter_cap
        side = 0.0
        for pair in own.separation_check(others.merged(), SIDE_REACH, False,
                                         db.Metrics.Projection).each():
            facing = min(pair.first.length(), pair.second.length()) / 1e3
            side += side_cap * facing / (pair.distance() / 1e3 + offset)
        parts[f"{layer} sidewall"] = side
    lower = db.Region()
    upper = db.Region()
    for other, shapes in nets.items():
        if other != net:
            lower += shapes.get("Metal1", db.Region())
            upper += shapes.get("Metal2", db.Region())
    over = (nets[net].get("Metal2", db.Region()) & lower).area() / 1e6
    under = (nets[net].get("Metal1", db.Region()) & upper).area() / 1e6
    overlap_cap = nominal(tech, "defaultoverlap", "allm2 metal2 allm1 metal1")[0]
    area_cap = nominal(tech, "defaultareacap", "allm2 metal2")[0]
    parts["Metal2 over Metal1"] = over * (overlap_cap - area_cap) + under * overlap_cap
    return parts


def test_storage_bit_output_by_hand():
    """Q_T of ogbal_drbit_1 by hand, beside the bench's sum of Magic's capacitors."""
    cell = "ogbal_drbit_1"
    _, _, nets = cells.draw_solution(cells.load_solution(cell))
    parts = hand_capacitance(kit_tech(), nets, "Q_T")
    computed = sum(parts.values()) * 1e-18

    extracted_path = ROOT / "build" / "extracted" / f"{cell}.spice"
    _, totals = twins_bench.read_capacitance(extracted_path.read_text(), cell, extracted_path)
    ratio = totals["q_t"] / computed

    # The hand figure leaves out the fringe onto poly, diffusion and the
    # other metal, and the sidewall coupling beyond 1 um, so it comes in
    # low. A factor of 2 either way, in the bench's units or sums, falls
    # outside.
    detail = ", ".join(f"{name} {value / 1e3:.3f}" for name, value in parts.items())
    assert 0.8 < ratio < 1.6, (f"Q_T computed {computed / 1e-15:.4f} fF ({detail}), "
                               f"extracted {totals['q_t'] / 1e-15:.4f} fF")


def test_kit_value_missing_fails(tmp_path):
    tech = tmp_path / "extract.tech"
    tech.write_text("style ngspice\nvariants ()\n defaultareacap allm1 metal1 35.015\nvariants (lvs)\n")
    assert nominal(tech, "defaultareacap", "allm1 metal1") == [35.015]
    with pytest.raises(AssertionError, match="no defaultsidewall line"):
        nominal(tech, "defaultsidewall", "allm1 metal1")
