from pathlib import Path

import pytest

from liberty import LibertyError, arc_delay_ns, leakage_nw, nearest_liberty

TEXT = (Path(__file__).parent / "cases" / "tiny.lib").read_text()


def test_arc_delay_interpolates_rise_and_fall():
    # Rise 0.35 and fall 0.25 at the middle of the table
    assert arc_delay_ns(TEXT, "tiny_dff", "Q", "CLK", 0.2, 0.006) == pytest.approx(0.30, abs=1e-9)
    # Corner point: rise 0.20, fall 0.10
    assert arc_delay_ns(TEXT, "tiny_dff", "Q", "CLK", 0.1, 0.001) == pytest.approx(0.15, abs=1e-9)


def test_arc_delay_follows_load_not_slew_swapped():
    along_load = arc_delay_ns(TEXT, "tiny_dff", "Q", "CLK", 0.1, 0.011)
    along_slew = arc_delay_ns(TEXT, "tiny_dff", "Q", "CLK", 0.3, 0.001)
    assert along_load == pytest.approx(0.25)
    assert along_slew == pytest.approx(0.35)


def test_point_outside_table_fails():
    with pytest.raises(LibertyError):
        arc_delay_ns(TEXT, "tiny_dff", "Q", "CLK", 1.0, 0.006)


def test_missing_cell_and_arc_fail():
    with pytest.raises(LibertyError):
        arc_delay_ns(TEXT, "nokit_dff", "Q", "CLK", 0.2, 0.006)
    with pytest.raises(LibertyError):
        arc_delay_ns(TEXT, "tiny_dff", "Q", "RESET_B", 0.2, 0.006)


def test_truncated_table_fails():
    with pytest.raises(LibertyError):
        arc_delay_ns(TEXT, "broken_dff", "Q", "CLK", 0.2, 0.006)


def test_leakage_takes_worst_state_in_both_orders():
    assert leakage_nw(TEXT, "tiny_dff") == 30.0
    swapped = TEXT.replace("value : 20.0", "value : 31.0")
    assert leakage_nw(swapped, "tiny_dff") == 31.0
    assert leakage_nw(TEXT, "tiny_inv") == 4.5


def test_leakage_missing_fails():
    with pytest.raises(LibertyError):
        leakage_nw(TEXT, "broken_dff")


def test_nearest_liberty_follows_temperature_then_supply(tmp_path):
    for name in ("ss_100C_1v60", "ss_n40C_1v60", "ss_n40C_1v76", "ff_100C_1v65", "ff_100C_1v95", "ff_n40C_1v95"):
        (tmp_path / ("sky130_fd_sc_hd__%s.lib" % name)).write_text("")
    pick = lambda *corner: nearest_liberty(tmp_path, *corner).name
    assert pick("ss", 105, 1.62) == "sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert pick("ss", -40, 1.62) == "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    assert pick("ss", -40, 1.78) == "sky130_fd_sc_hd__ss_n40C_1v76.lib"
    assert pick("ff", 105, 1.62) == "sky130_fd_sc_hd__ff_100C_1v65.lib"
    assert pick("ff", -40, 1.98) == "sky130_fd_sc_hd__ff_n40C_1v95.lib"
    with pytest.raises(LibertyError):
        nearest_liberty(tmp_path, "nokit", 25, 1.8)
