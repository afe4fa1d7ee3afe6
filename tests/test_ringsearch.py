import pytest

import ringsearch
from spicerun import deck, run

PERIOD = ringsearch.PERIOD
FIRST = 0.8275
NOMINAL = 878e6
STOP = 68e-9


def environment(tmp_path):
    (tmp_path / "header.spice").write_text("* empty corner header\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return {"corner": "tt_1v80_25", "dir": tmp_path, "header": str(tmp_path / "header.spice"),
            "netlist": str(tmp_path / "cells.spice"), "vdd": 1.8}


def linear(target, slope):
    """Ring frequency that passes 250 MHz at target with a fixed slope in Hz/V."""
    return "%g + %g * (vc - %g)" % (1 / PERIOD, slope, target)


def search(tmp_path, frequency, bend=0.0):
    """Slope search from FIRST on two sine sources, the replica at frequency and the main ring 1% faster."""
    env = environment(tmp_path)
    body = [
        ".param vc=0.85 refamp=1.8",
        ".param freq={%s}" % frequency,
        "vr r0 0 sin(0.9 0.9 {freq})",
        "vm m0 0 sin(0.9 0.9 {1.01 * freq})",
        "rr r0 0 1k",
        "rm m0 0 1k",
        ".control",
    ]
    body += ringsearch.slope_search(env, FIRST, NOMINAL, bend, STOP, 2)
    body += ["if $?found", 'echo "vctrl_v = $found"', 'echo "main_s = $main_s"', "end", ".endc"]
    figures = run(env, "search", deck(env, "* search on ideal rings", "\n".join(body)), log=False)
    print("%s: %s" % (frequency, {k: v for k, v in figures.items() if not k.startswith("_")}))
    return figures


def test_nominal_slope_lands_on_the_second_run(tmp_path):
    figures = search(tmp_path, linear(0.8391, NOMINAL))
    assert figures["search_steps"] == 1
    assert figures["vctrl_v"] == pytest.approx(0.8391, abs=1e-4)
    assert figures["main_s"] == pytest.approx(PERIOD / 1.01, abs=1e-12)


def test_wrong_slope_still_converges_by_secant(tmp_path):
    figures = search(tmp_path, linear(0.8150, 1.3 * NOMINAL))
    assert figures["search_steps"] >= 2
    assert figures["vctrl_v"] == pytest.approx(0.8150, abs=1e-4)


def test_bend_takes_the_second_guess_onto_a_curved_ring(tmp_path):
    # 250 MHz 20 mV above the first guess, on a slope that falls by 3 MHz/V a millivolt
    bend = -3e9
    start = 1 / PERIOD - (NOMINAL * 0.02 + bend / 2 * 0.02 ** 2)
    curve = "%g + %g * (vc - %g) + %g * (vc - %g) * (vc - %g)" % (start, NOMINAL, FIRST, bend / 2, FIRST, FIRST)
    assert search(tmp_path, curve)["search_steps"] >= 2
    figures = search(tmp_path, curve, bend)
    assert figures["search_steps"] == 1
    assert figures["vctrl_v"] == pytest.approx(FIRST + 0.02, abs=1e-4)


def test_first_guess_on_target_ends_the_search(tmp_path):
    figures = search(tmp_path, linear(FIRST, NOMINAL))
    assert figures["search_steps"] == 0
    assert figures["vctrl_v"] == pytest.approx(FIRST, abs=1e-9)


def test_ring_out_of_reach_finds_nothing(tmp_path):
    # 20 MHz/V cannot close 23 MHz in seven steps of at most 50 mV
    figures = search(tmp_path, linear(2.0, 20e6))
    assert figures["search_steps"] == ringsearch.STEPS
    assert "vctrl_v" not in figures
