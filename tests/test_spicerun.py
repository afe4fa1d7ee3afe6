import pytest

from spicerun import SimulationError, deck, run

def environment(tmp_path):
    (tmp_path / "header.spice").write_text("* empty corner header\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return {"corner": "tt_1v80_25", "dir": tmp_path, "header": str(tmp_path / "header.spice"),
            "netlist": str(tmp_path / "cells.spice"), "vdd": 1.8}


def test_divider_prints_its_figure(tmp_path):
    env = environment(tmp_path)
    body = "\n".join(["v1 a 0 1.8", "r1 a b 1k", "r2 b 0 3k", ".control", "op",
                      'let vb = v(b)', 'echo "divider_v = $&vb"', ".endc"])
    figures = run(env, "divider", deck(env, "* divider", body), log=False)
    assert figures["divider_v"] == pytest.approx(1.35, rel=1e-6)


def test_failed_measure_fails_the_run(tmp_path):
    env = environment(tmp_path)
    body = "\n".join(["v1 a 0 pulse(0 1 1n 1n 1n 1n 4n)", "r1 a 0 1k", ".tran 10p 3n", ".control", "run",
                      "meas tran never when v(a)=5 rise=1", ".endc"])
    with pytest.raises(SimulationError):
        run(env, "never", deck(env, "* unreachable level", body), log=False)


def test_broken_netlist_fails_the_run(tmp_path):
    env = environment(tmp_path)
    with pytest.raises(SimulationError):
        run(env, "broken", deck(env, "* broken", "x1 a b nokit_subcircuit\n.op"), log=False)


def test_node_named_error_is_not_a_failure(tmp_path):
    env = environment(tmp_path)
    body = "\n".join(["v1 error 0 1.0", "r1 error 0 1k", ".control", "op", "print v(error)",
                      'echo "level_v = 1"', ".endc"])
    figures = run(env, "named", deck(env, "* node named error", body), log=False)
    assert figures["level_v"] == 1.0
