# ------------------------------------------------------------------------
# test_netlist.py   CDL reader on good and broken input
# ------------------------------------------------------------------------

from pathlib import Path

import pytest

from ogbal import netlist
from ogbal.netlist import CdlError

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------
# Good file
# ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def nand():
    return netlist.read_cdl(CASES / "netlist_good.cdl")["nand2_wide"]


def test_good_ports(nand):
    assert nand.ports == ["A", "B", "Y", "VDD", "VSS"]


def test_good_devices(nand):
    sizes = {device.name: (device.row, device.width, device.length, device.fingers,
                           device.multiplier, device.line)
             for device in nand.devices}
    assert sizes == {
        "MPA": ("P", 1240, 130, 1, 1,  7),
        "MPB": ("P",  620, 130, 1, 2,  8),
        "MNA": ("N", 2960, 130, 4, 1,  9),
        "MNB": ("N", 2960, 130, 4, 1, 10),
    }


def test_good_fingers(nand):
    split = {}
    for finger in nand.fingers():
        split.setdefault(finger.device, []).append((finger.name, finger.width))
    assert split["MNA"] == [("MNA.0", 740), ("MNA.1", 740), ("MNA.2", 740), ("MNA.3", 740)]
    assert split["MPB"] == [("MPB.0", 620), ("MPB.1", 620)]
    assert split["MPA"] == [("MPA", 1240)]
    assert len(split["MNB"]) == 4


# ------------------------------------------------------------------------
# Broken files
# ------------------------------------------------------------------------

BROKEN = [
    # file                        line  reason
    ("netlist_no_value.cdl",      7,    "w has no value"),
    ("netlist_no_length.cdl",     7,    "MN has no l"),
    ("netlist_bad_value.cdl",     7,    "cannot read l=0..13u"),
    ("netlist_garbled.cdl",       7,    "cannot read 'Y A VSS"),
    ("netlist_model.cdl",         7,    "unknown model nokit_nmos"),
    ("netlist_floating.cdl",      7,    "stray is not a port and joins nothing else"),
    ("netlist_off_grid.cdl",      7,    "grid"),
    ("netlist_continuation.cdl",  5,    "continuation"),
]


@pytest.mark.parametrize("name, line, reason", BROKEN, ids=[row[0] for row in BROKEN])
def test_broken(name, line, reason):
    path = CASES / name
    with pytest.raises(CdlError) as caught:
        netlist.read_cdl(path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: ")
    assert reason in message
