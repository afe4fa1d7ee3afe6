import sys
from pathlib import Path

import pytest

pytest.importorskip("klayout.db")
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import drawing  # noqa: E402


def test_sizes_come_from_the_cell(tmp_path):
    deck = tmp_path / "cell.spice"
    deck.write_text(
        "* test\n.subckt one A B VDD VSS\n"
        "XM1 A B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=12 L=0.6 nf=1 ad=1 as=1 pd=1 ps=1 $ wide\n"
        "XM2 A B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=1 as=1 pd=1 ps=1\n"
        ".ends\n")
    devices = drawing.read_devices(deck, "one")
    assert [d["name"] for d in devices] == ["XM1", "XM2"]
    assert (devices[0]["w"], devices[0]["l"], devices[0]["model"]) == (12000, 600, "pfet_01v8_hvt")
    assert (devices[1]["d"], devices[1]["g"], devices[1]["s"], devices[1]["b"]) == ("A", "B", "VSS", "VSS")


def test_wide_devices_fold_into_equal_fingers():
    assert drawing.fingers(40000) == (8, 5000)
    count, finger = drawing.fingers(14000)
    assert count == 3 and abs(count * finger - 14000) <= 0.01 * 14000
    assert drawing.fingers(420) == (1, 420)


def test_missing_subcircuit_fails(tmp_path):
    deck = tmp_path / "cell.spice"
    deck.write_text("* test\n.subckt other A\n.ends\n")
    with pytest.raises(ValueError, match="no transistors"):
        drawing.read_devices(deck, "one")
