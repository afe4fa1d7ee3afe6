import pytest

import fine_sensitivity
from spicerun import SimulationError

CELL = """.subckt cell A B Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down
XM2 Y B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up
.ends
"""


def test_short_nfet_sigma_follows_the_kit_factors():
    sigma = fine_sensitivity.mismatch_sigma("sky130_fd_pr__nfet_01v8", 1.0, 0.15)
    area_law = 3.356e-3 / 0.15 ** 0.5
    print("nfet W=1 L=0.15: %.2f mV, %.2f times the area law" % (sigma * 1e3, sigma / area_law))
    assert sigma == pytest.approx(20.4e-3, rel=0.01)
    assert sigma / area_law == pytest.approx(2.36, abs=0.02)


def test_pfet_sigma_is_the_area_law():
    assert fine_sensitivity.mismatch_sigma("sky130_fd_pr__pfet_01v8", 40.0, 0.6) == pytest.approx(5.856e-3 / 24 ** 0.5)


def test_lvt_is_not_taken_for_the_regular_device():
    regular = fine_sensitivity.mismatch_sigma("sky130_fd_pr__nfet_01v8", 1.0, 0.15)
    lvt = fine_sensitivity.mismatch_sigma("sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.15)
    assert lvt != pytest.approx(regular, rel=0.05)


def test_unknown_device_fails():
    with pytest.raises(SimulationError):
        fine_sensitivity.mismatch_sigma("sky130_fd_pr__nfet_g5v0d10v5", 1.0, 0.5)


def test_only_the_listed_gate_is_shifted():
    text, sizes = fine_sensitivity.shifted_cell(CELL, "cell", "cell_t", {"XM2": "d_up"})
    lines = text.splitlines()
    print("\n".join(lines))
    assert lines[0].startswith(".subckt cell_t ")
    assert "XM1 Y A VSS VSS" in text
    assert any(l.startswith("XM2 Y g_xm2 VDD VDD") for l in lines)
    assert "VXM2 g_xm2 B {d_up}" in lines
    assert sizes == {"XM2": ("sky130_fd_pr__pfet_01v8", 2.0, 0.15)}
