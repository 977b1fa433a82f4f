# ------------------------------------------------------------------------
# test_side_load.py   Storage-bit LACK bench with Q_x loaded
# ------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from ogbal.characterise import side_load, simulate
from ogbal.characterise.side_load import BenchError
from ogbal.characterise.simulate import CORNERS

ROOT  = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
PDK   = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
VDD   = 1.2

TABLE = """\
library (case) {
  cell (ogbal_drbit_1) {
    pin (LACK) {
      timing () {
        related_pin : "SEL";
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.2", "0.3, %s");
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.2", "0.3, 0.31");
        }
      }
    }
  }
%s}
"""

READ_BUFFER = """\
  cell (ogbal_drread_%d) {
    pin (Q_T) { capacitance : %s; }
    pin (Q_F) { capacitance : 0.001; }
  }
"""


def library(tmp_path, value="0.45", buffers=""):
    path = tmp_path / "case.lib"
    path.write_text(TABLE % (value, buffers))
    return side_load.read_library(path)


# ------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------

@pytest.mark.parametrize("sign", (1, -1))
def test_share_either_side(sign):
    assert not side_load.off_table(0.400, 0.400 + sign * 0.0199)
    assert side_load.off_table(0.400, 0.400 + sign * 0.0201)


@pytest.mark.parametrize("sign", (1, -1))
def test_floor_either_side(sign):
    assert not side_load.off_table(0.030, 0.030 + sign * 0.0019)
    assert side_load.off_table(0.030, 0.030 + sign * 0.0021)


def test_slowest_side_state_either_order():
    first = [("SEL", "fall", [0.30, 0.50]), ("SEL", "fall", [0.40, 0.20])]
    for runs in (first, first[::-1]):
        assert side_load.slowest(runs, 2) == {("SEL", "fall", 0): 0.40, ("SEL", "fall", 1): 0.50}


def test_slowest_refuses_a_short_run():
    with pytest.raises(BenchError, match="1 loads measured"):
        side_load.slowest([("SEL", "fall", [0.3])], 2)


# ------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------

def test_table_point(tmp_path):
    tables = side_load.lack_tables(library(tmp_path), "ogbal_drbit_1")
    assert tables == {("SEL", "rise"): 0.45, ("SEL", "fall"): 0.31}


def test_compare_counts_off_points(tmp_path):
    tables = side_load.lack_tables(library(tmp_path), "ogbal_drbit_1")
    delays = {("SEL", "rise", 0): 0.45, ("SEL", "rise", 1): 0.60,
              ("SEL", "fall", 0): 0.31, ("SEL", "fall", 1): 0.28}
    rows = side_load.compare("ogbal_drbit_1", tables, delays, (0.0, 0.3))
    assert [(row[2], row[3], row[-1]) for row in rows] == [
        ("fall", 0.0, False), ("fall", 0.3, True), ("rise", 0.0, False), ("rise", 0.3, True)]


def test_compare_refuses_an_arc_without_table(tmp_path):
    tables = side_load.lack_tables(library(tmp_path), "ogbal_drbit_1")
    delays = {("RACK", "rise", 0): 0.45, ("SEL", "rise", 0): 0.45, ("SEL", "fall", 0): 0.31}
    with pytest.raises(BenchError, match="no LACK table for RACK rise"):
        side_load.compare("ogbal_drbit_1", tables, delays, (0.0,))


def test_compare_refuses_a_table_not_measured(tmp_path):
    tables = side_load.lack_tables(library(tmp_path), "ogbal_drbit_1")
    with pytest.raises(BenchError, match="not measured: SEL rise"):
        side_load.compare("ogbal_drbit_1", tables, {("SEL", "fall", 0): 0.31}, (0.0,))


def test_garbled_value_stops(tmp_path):
    with pytest.raises(BenchError, match="unreadable value"):
        side_load.lack_tables(library(tmp_path, value="0.4x5"), "ogbal_drbit_1")


def test_garbled_liberty_stops(tmp_path):
    path = tmp_path / "case.lib"
    text = TABLE % ("0.45", "")
    path.write_text(text[:text.index("cell_fall")])
    with pytest.raises(BenchError, match="found .end of file."):
        side_load.read_library(path)


def test_missing_liberty_stops(tmp_path):
    with pytest.raises(BenchError, match="no Liberty"):
        side_load.read_library(tmp_path / "none.lib")


def test_missing_cell_stops(tmp_path):
    with pytest.raises(BenchError, match="0 cells named ogbal_drbit_2"):
        side_load.lack_tables(library(tmp_path), "ogbal_drbit_2")


def test_read_buffer_load_is_the_largest_either_order(tmp_path):
    one, two = READ_BUFFER % (1, "0.0028"), READ_BUFFER % (4, "0.0031")
    for buffers in (one + two, two + one):
        assert side_load.read_buffer_load(library(tmp_path, buffers=buffers)) == 0.0031


def test_read_buffer_load_missing_stops(tmp_path):
    with pytest.raises(BenchError, match="no read buffer"):
        side_load.read_buffer_load(library(tmp_path))


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def run_values(delay=3e-10, begin=VDD, end=0.0):
    row, column = (str(index) for index in side_load.POINT)
    return {(row, column, "0", "delay"): delay, (row, column, "0", "begin"): begin,
            (row, column, "0", "end"): end}


def fall_stimulus():
    cell = side_load.arc_model.storage_bit("ogbal_drbit_1", 1)
    arc = next(arc for arc in cell.arcs if arc.name == "SEL_LACK")
    return next(stimulus for stimulus in arc.stimuli if stimulus.edge == "fall")


def test_run_delay_in_ns():
    assert side_load.run_delay(run_values(), 0, fall_stimulus(), VDD, "case") == pytest.approx(0.3)


def test_run_off_its_rail_stops():
    with pytest.raises(BenchError, match="end of the window"):
        side_load.run_delay(run_values(end=0.05), 0, fall_stimulus(), VDD, "case")


def test_missing_measurement_stops():
    values = run_values()
    del values[next(key for key in values if key[-1] == "delay")]
    with pytest.raises(BenchError, match="delay is missing"):
        side_load.run_delay(values, 0, fall_stimulus(), VDD, "case")


def test_deck_loads_both_rails_and_lengthens_the_window(tmp_path):
    netlist = tmp_path / "bit.spice"
    netlist.write_text(".subckt ogbal_drbit_1 D_T D_F SEL RACK Q_T Q_F LACK VDD VSS\n"
                       "X0 LACK Q_T VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    cell = side_load.arc_model.storage_bit("ogbal_drbit_1", 1)
    arc = next(arc for arc in cell.arcs if arc.name == "SEL_LACK")
    plain = simulate.arc_deck(cell, arc, fall_stimulus(), CORNERS["tt"], "/kit", netlist,
                              points=[side_load.POINT])
    loaded = simulate.arc_deck(cell, arc, fall_stimulus(), CORNERS["tt"], "/kit", netlist,
                               points=[side_load.POINT], side_loads=(0.0, 0.3))
    assert "CSIDE" not in plain
    assert "alter CSIDE_Q_T = 0.3p" in loaded and "alter CSIDE_Q_F = 0.3p" in loaded
    ends = [float(text) for text in re.findall(r"alter V_WINDOW_END dc = (\S+)", loaded)]
    assert ends[1] - ends[0] == pytest.approx(18e3 * 0.3e-12 * 1e9)


def test_given_netlist_names_its_storage_bit(tmp_path):
    netlist = tmp_path / "given.spice"
    netlist.write_text(".SUBCKT ogbal_drbit_1 D_T D_F SEL RACK Q_T Q_F LACK VDD VSS\n.ENDS\n")
    assert side_load.given_cells(netlist) == {"ogbal_drbit_1"}


def test_given_netlist_without_storage_bit_stops(tmp_path):
    netlist = tmp_path / "given.spice"
    netlist.write_text(".subckt ogbal_drread_1 A B\n.ends\n")
    with pytest.raises(BenchError, match="holds no storage bit"):
        side_load.given_cells(netlist)


def test_missing_given_netlist_stops(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        side_load.given_cells(tmp_path / "none.spice")


# ------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------

def test_bench_against_a_separate_run(tmp_path):
    # The deck steps 1 ps and measures SEL to LACK fall with 0.0234 pF on Q_x
    netlist = BUILD / "extracted" / "ogbal_drbit_1.spice"
    assert netlist.exists(), "ogbal_drbit_1 is not extracted"
    deck = (ROOT / "tests" / "cases" / "lack_delay.sp").read_text()
    deck = deck.replace("{kit}", str(PDK)).replace("{netlist}", str(netlist))
    (tmp_path / "hand").mkdir()
    (tmp_path / "hand" / ".spiceinit").write_text(simulate.spiceinit(str(PDK)))
    (tmp_path / "hand" / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path / "hand",
                            capture_output=True, text=True, timeout=300)
    found = re.findall(r"^hand delay (\S+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and len(found) == 1, result.stdout[-2000:]
    hand = float(found[0]) * 1e9

    jobs = side_load.lack_jobs("ogbal_drbit_1", 1, CORNERS["tt"], netlist.resolve(),
                               tmp_path / "bench", (0.0234,))
    job = next(job for job in jobs if job.arc.related == "SEL" and job.stimulus.edge == "fall"
               and dict(job.stimulus.start)["D_T"] == 1)
    bench = side_load.run_delay(job.run(str(PDK)), 0, job.stimulus, VDD, job.what())
    assert abs(bench - hand) <= 0.01 * hand, (bench, hand)
