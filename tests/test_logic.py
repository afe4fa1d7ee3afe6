from pathlib import Path

import numpy as np
import pytest

import logic
import ramtof_model as model
from logic import Gap, Run, Stop
from spicerun import SimulationError

CASES = Path(__file__).resolve().parent / "cases" / "logic"
TYPICAL = logic.MEASURED["tt_1v80_25"]


def small_runs():
    """Two runs whose stops match the result files in tests/cases/logic."""
    first = Run("first", "corner", TYPICAL, TYPICAL.ref_to_ck0, TYPICAL.clock_to_q, True,
                events=[Stop("epoch", 40683, "must"), Stop("epoch", 92000, "must"), Stop("epoch", 100000, "ignore")])
    second = Run("second", "release_sweep", TYPICAL, TYPICAL.ref_to_ck0, TYPICAL.clock_to_q, False,
                 events=[Stop("epoch", t, "must") for t in (2047050, 2050550, 2075050)])
    return [logic.fill(first), logic.fill(second)]


# Stimulus

def test_code_of_a_hand_worked_stop():
    # Sampled 100 ps into fine code 3 of cycle 10, so counter B plus one gives coarse 10
    stop = 40000 + TYPICAL.t_inj + 3 * 250 + 100 - TYPICAL.sample
    assert stop == 40683
    assert logic.expected_codes([stop], TYPICAL)[0] == 163
    bits = [(int(logic.patterns([stop], TYPICAL)[0]) >> k) & 1 for k in range(16)]
    assert bits == [1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1]


def test_ideal_phases_give_a_straight_line():
    every = np.arange(12000, 2600000, 997)
    for timing in logic.MEASURED.values():
        # Leave out instants on a phase crossing, where rounding picks either code
        times = every[(every + timing.sample - timing.t_inj) % 250 != 0]
        codes = logic.expected_codes(times, timing)
        line = np.floor((times + timing.sample - timing.t_inj) / 250).astype(int) % 8192
        assert np.array_equal(codes, line)


def test_stimulus_is_fixed_by_its_seed():
    first, again = logic.stimulus(), logic.stimulus()
    assert logic.stimulus_text(first) == logic.stimulus_text(again)
    assert logic.stimulus_text(first) != logic.stimulus_text(logic.stimulus(seed=8))


def test_stimulus_covers_the_cases():
    runs = logic.stimulus()
    cases = {run.case for run in runs}
    assert cases == {"corner", "capture_margin", "release_sweep", "stop_in_pd", "stop_before_ready", "dead_time",
                     "runt", "ref_lost_acquire", "ref_lost_convert", "stop_rate", "bubble", "pd_pending"}
    sweep = [run for run in runs if run.case == "release_sweep"]
    assert [run.ref_to_ck0 for run in sweep] == list(range(125, 4000, 250))
    assert [run.ref_to_ck0 for run in sweep if run.exact] == [125, 375, 625, 875]
    margins = [run for run in runs if run.case == "capture_margin"]
    assert len(margins) == 6
    # Each moves the capture by 400 ps, later through SCKL's rise or earlier through its fall
    assert sorted(run.capture_delay - run.timing.capture + run.timing.pulse - run.pulse for run in margins) == [400] * 6
    assert all(run.counter_delay == run.timing.clock_to_q for run in margins)


def test_exact_runs_expect_the_model_code():
    for run in logic.stimulus():
        for stop in run.stops:
            checked = run.exact and stop.anchor == "epoch" and stop.kind != "ignore"
            assert stop.expected == (stop.model_code if checked else -1)
            assert 0 <= stop.pattern < 1 << 16


def test_patterns_hold_eight_ones_except_bubbles():
    for run in logic.stimulus():
        for stop in run.stops:
            ones = bin(stop.pattern).count("1")
            # Two samplers decide on one edge, so both may read 1 exactly on a crossing
            on_crossing = (stop.time_ps + run.timing.sample - run.timing.t_inj) % 250 == 0
            if run.case == "bubble":
                assert ones in (7, 9)
            else:
                assert ones == 8 or on_crossing and ones == 9


def test_pattern_and_code_agree_on_a_crossing():
    # Sampled exactly on PH2's crossing, where rounding decides the fine code
    stop = 156500 + TYPICAL.t_inj - TYPICAL.sample
    run = logic.fill(Run("crossing", "corner", TYPICAL, 431, 328, True, events=[Stop("epoch", stop, "must")]))
    bits = (run.stops[0].pattern >> np.arange(16)) & 1
    assert model.fine_code(bits[None, :].astype(bool))[0] == run.stops[0].expected % 16


def test_overlapping_stops_are_refused():
    run = Run("overlap", "runt", TYPICAL, 431, 328, True,
              events=[Stop("epoch", 20000, "must", width_ps=1000), Stop("epoch", 21100, "must")])
    with pytest.raises(SimulationError):
        logic.check_overlaps(run)


def test_stimulus_text_lines():
    timing = logic.Timing(t_inj=146, pickoff=285, clock_to_q=328, sample=313, capture=426, pulse=920, arm=563)
    run = logic.fill(Run("one", "ref_lost_convert", timing, 431, 328, True,
                         events=[Stop("epoch", 40683, "drop", width_ps=1000), Gap("epoch", 40883, 200000, 1, "convert")]))
    assert logic.stimulus_text([run]).splitlines() == [
        "run one 60000 431 328 313 426 920 563 0",
        "stop epoch 40683 1000 f00f drop 163",
        "gap epoch 40883 200000 1 convert",
    ]
    run.events.append(Stop("later", 90000, "must"))
    with pytest.raises(SimulationError):
        logic.stimulus_text([run])


# Simulator output

def test_results_are_read_by_run():
    runs = small_runs()
    parsed = logic.parse_results((CASES / "results_ok.txt").read_text(), runs)
    assert parsed["codes"] == {0: 163, 1: 371, 2: 380, 3: 8190, 4: 12, 5: 110}
    assert parsed["fails"] == [(0, 2, 700001, "stop_converted")]
    by_case, offsets = logic.judge(runs, parsed)
    assert by_case["corner"]["failures"] == 1
    assert by_case["release_sweep"]["failures"] == 0
    (run, offset, disagree), = offsets
    assert run.name == "second" and disagree == 0
    assert offset == pytest.approx(2.3, abs=0.5)


@pytest.mark.parametrize("name", ["results_unfinished.txt", "results_garbled.txt", "results_miscounted.txt",
                                  "results_other_stimulus.txt"])
def test_bad_results_fail(name):
    with pytest.raises(SimulationError):
        logic.parse_results((CASES / name).read_text(), small_runs())


def test_missing_results_fail():
    with pytest.raises(SimulationError):
        logic.parse_results("", small_runs())
    with pytest.raises(SimulationError):
        logic.parse_results("error no_stimulus\n", small_runs())


def test_offset_fit_across_the_wrap():
    times = np.array([12000, 400000, 2047050, 2050550, 2600000])
    codes = np.floor(times / 250 + 2.3).astype(int) % 8192
    offset, disagree = logic.offset_fit(times, codes)
    assert disagree == 0
    assert 2.0 < offset <= 3.0
    codes[2] += 16
    assert logic.offset_fit(times, codes)[1] == 1
    assert logic.whole_cycles(offset + 16, TYPICAL) == 1


def test_reset_figures():
    assert logic.parse_reset((CASES / "reset_ok.txt").read_text(), "RTL") == 0
    assert logic.parse_reset((CASES / "reset_unknown.txt").read_text(), "RTL") == 7
    with pytest.raises(SimulationError):
        logic.parse_reset((CASES / "reset_cut_short.txt").read_text(), "RTL")
    with pytest.raises(SimulationError):
        logic.parse_reset("", "RTL")


# Icarus runs of a short stimulus

def short_run(tmp_path, wrong=False):
    run = logic.fill(Run("short", "corner", TYPICAL, TYPICAL.ref_to_ck0, TYPICAL.clock_to_q, True,
                         events=[Stop("pd", 20000, "ignore")] + [Stop("epoch", t, "must") for t in (40683, 92000, 151234)]))
    if wrong:
        run.stops[2].expected = (run.stops[2].expected + 16) % model.CODES
    (tmp_path / logic.STIMULUS).write_text(logic.stimulus_text([run]))
    return logic.conversion_bench({"dir": tmp_path, "corner": "tt_1v80_25"}, [run], "RTL", [logic.RTL])


def test_short_run_passes(tmp_path):
    assert short_run(tmp_path) == (0, [])


def test_wrong_expected_code_is_a_failure(tmp_path):
    assert short_run(tmp_path, wrong=True)[0] == 1


def test_missing_stimulus_fails(tmp_path):
    run = Run("short", "corner", TYPICAL, 431, 328, True, events=[Stop("epoch", 40683, "must")])
    with pytest.raises(SimulationError):
        logic.conversion_bench({"dir": tmp_path, "corner": "tt_1v80_25"}, [logic.fill(run)], "RTL", [logic.RTL])


def test_routed_delays_are_read_for_every_corner():
    timings = logic.measured()
    print({corner: (t.clock_to_q, t.arm) for corner, t in timings.items()})
    assert set(timings) == set(logic.ANALOG)
    assert timings["ss_1v62_m40"].clock_to_q > timings["tt_1v80_25"].clock_to_q > timings["ff_1v98_105"].clock_to_q
    assert all(t.arm > 0 for t in timings.values())


def test_routed_figures_without_a_corner_fail():
    # The case file holds the typical corner's timing only
    with pytest.raises(SimulationError):
        logic.measured(CASES.parent / "routed.json")
