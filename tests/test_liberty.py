import pytest

from liberty import LibertyError, nearest_liberty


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
