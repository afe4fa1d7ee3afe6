import numpy as np
import pytest

import fine
from spicerun import SimulationError

VDD = 1.8


def write_ramp(path, ramp_mv, thresholds_mv):
    """Clock, ramp and sampler outputs as the offset deck writes them; each Q rises where the ramp passes its threshold."""
    span = fine.ramp_clocks(ramp_mv) * fine.CLOCK
    time_s = np.arange(0, span, 10e-12)
    local = time_s % fine.CLOCK
    ck = np.where((local > fine.CLOCK / 2 + 50e-12) & (local < fine.CLOCK - 50e-12), VDD, 0.0)
    ramp = (-ramp_mv + 2 * ramp_mv * time_s / span) * 1e-3
    columns = [ck, ramp] + [np.where(ramp > t * 1e-3, VDD, 0.0) for t in thresholds_mv]
    np.savetxt(path, np.column_stack([c for column in columns for c in (time_s, column)]))
    return path


def test_offsets_sit_between_the_ramp_levels(tmp_path):
    thresholds = np.linspace(-60, 60, 16)
    offsets = fine.ramp_offsets(write_ramp(tmp_path / "offsets.txt", 80, thresholds), VDD, 80)
    print("offsets (mV): %s" % np.round(offsets * 1e3, 2))
    assert np.all(np.abs(offsets * 1e3 - thresholds) <= fine.RAMP_STEP_MV / 2 + 0.1)


def test_narrow_and_wide_ramps_read_the_same_levels(tmp_path):
    thresholds = [12.0, -40.0] + [0.0] * 14
    narrow = fine.ramp_offsets(write_ramp(tmp_path / "narrow.txt", 80, thresholds), VDD, 80)
    wide = fine.ramp_offsets(write_ramp(tmp_path / "wide.txt", 120, thresholds), VDD, 120)
    assert narrow == pytest.approx(wide, abs=1e-5)


def test_sampler_outside_the_ramp_gives_none(tmp_path):
    thresholds = [0.0] * 15 + [85.0]
    assert fine.ramp_offsets(write_ramp(tmp_path / "offsets.txt", 80, thresholds), VDD, 80) is None


def test_garbled_offset_file_fails(tmp_path):
    path = write_ramp(tmp_path / "offsets.txt", 80, [0.0] * 16)
    rows = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(row.split()[:20]) for row in rows))
    with pytest.raises(SimulationError):
        fine.ramp_offsets(path, VDD, 80)


def test_wide_ramp_follows_a_narrow_miss(tmp_path, monkeypatch):
    thresholds = [90.0] + [0.0] * 15
    decks = []

    def fake_run(env, name, text):
        ramp_mv = float(name.split("_")[1][:-2])
        decks.append(ramp_mv)
        write_ramp(env["dir"] / (name + ".txt"), ramp_mv, thresholds)
        return {"_wall_s": 1.0}

    monkeypatch.setattr(fine, "run", fake_run)
    env = {"dir": tmp_path, "vdd": VDD, "header": "header.spice", "netlist": "cells.spice"}
    offsets, wall = fine.sampler_offsets(env)
    print("ramps run: %s, offset of sampler 0 %.2f mV" % (decks, offsets[0] * 1e3))
    assert decks == list(fine.RAMPS_MV)
    assert offsets[0] * 1e3 == pytest.approx(92.4, abs=0.05)
    assert wall == 2.0


def test_sampler_outside_every_ramp_fails(tmp_path, monkeypatch):
    def fake_run(env, name, text):
        write_ramp(env["dir"] / (name + ".txt"), float(name.split("_")[1][:-2]), [200.0] + [0.0] * 15)
        return {"_wall_s": 1.0}

    monkeypatch.setattr(fine, "run", fake_run)
    with pytest.raises(SimulationError, match="widest ramp"):
        fine.sampler_offsets({"dir": tmp_path, "vdd": VDD, "header": "h", "netlist": "n"})
