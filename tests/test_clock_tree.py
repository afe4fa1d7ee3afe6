from pathlib import Path

import pytest

from logic_netlist import add_clock_tree
from spicerun import SimulationError

TEXT = (Path(__file__).parent / "cases" / "tiny_ctrl.v").read_text()


def test_every_load_moves_to_the_buffered_net():
    text, trees = add_clock_tree(TEXT, ports=("REF", "CK0"))
    # REF clocks two flops and feeds one data pin; CK0 clocks one flop
    assert trees == {"REF": ("REF_tree", 3), "CK0": ("CK0_tree", 1)}
    assert ".CLK(REF)" not in text and ".D(REF)" not in text
    assert text.count(".CLK(REF_tree)") == 2 and ".D(REF_tree)" in text
    assert ".A(REF)" in text and ".X(REF_tree)" in text


def test_buffer_follows_fanout_in_both_orders():
    small, _ = add_clock_tree(TEXT, ports=("CK0",))
    wide = TEXT.replace("endmodule", "".join(
        "  sky130_fd_sc_hd__dfxtp_1 w%d (\n    .CLK(CK0),\n    .D(D),\n    .Q()\n  );\n" % k for k in range(30)) + "endmodule")
    large, trees = add_clock_tree(wide, ports=("CK0",))
    assert trees["CK0"][1] == 31
    assert "clkbuf_2 tree_ck0" in small and "clkbuf_8 tree_ck0" in large


def test_unused_or_garbled_input_fails():
    with pytest.raises(SimulationError):
        add_clock_tree(TEXT, ports=("CKR",))
    with pytest.raises(SimulationError):
        add_clock_tree(TEXT.replace("endmodule", ""), ports=("REF",))
