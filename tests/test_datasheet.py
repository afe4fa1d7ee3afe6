import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases"
RUN = CASES / "datasheet_run"
MODEL = CASES / "datasheet_model"
MACRO_LOG = (RUN / "spec" / "macro" / "tt_1v80_25" / "command.log").read_text()
BUILT = {"macro", "wake", "power"}


def write_case(tmp_path, configured, folders, codes=64):
    run = datasheet.Run(folders)
    pending = datasheet.read_pending(datasheet.ROOT / "signoff" / "pending")
    return datasheet.write_datasheet(run, tmp_path, "the test run", None, configured, pending, model_codes=codes)


def test_macro_sweep_is_read_with_its_lost_stops():
    rows, lost = datasheet.read_macro_sweep(MACRO_LOG)
    assert len(rows) == 62
    assert [m[0] for m in lost] == [7, 40]
    index, interval, code, fine, residual = rows[0]
    assert (index, interval, code, fine) == (0, 50.2, 51, 3)
    assert residual == pytest.approx(0.08 + 0.5 * np.sin(2 * np.pi * 2.2 / 16), abs=0.006)


def test_truncated_or_missing_sweep_fails():
    cut = "\n".join(MACRO_LOG.splitlines()[:40]) + "\n"
    with pytest.raises(ValueError):
        datasheet.read_macro_sweep(cut)
    with pytest.raises(ValueError):
        datasheet.read_macro_sweep(MACRO_LOG.replace("stop  true_lsb", "stop true_lsb"))
    garbled = MACRO_LOG.replace("\n 10 ", "\n 10x ", 1)
    with pytest.raises(ValueError):
        datasheet.read_macro_sweep(garbled)


def test_fine_dnl_folds_the_code_density():
    density = datasheet.read_density(MODEL / "spec" / "model" / "tt_1v80_25" / "density.csv", codes=64)
    low, mean, high = datasheet.fine_dnl(density)
    assert (low[0], mean[0], high[0]) == pytest.approx((0.2, 0.25, 0.4))
    assert (low[1], mean[1], high[1]) == pytest.approx((-0.2, -0.2, -0.2))
    assert (low[5], mean[5], high[5]) == pytest.approx((-0.2, -0.05, 0.0))
    assert density["inl"][-1] == pytest.approx(0.0, abs=1e-3)


def test_density_of_the_wrong_size_or_garbled_fails(tmp_path):
    source = MODEL / "spec" / "model" / "tt_1v80_25" / "density.csv"
    with pytest.raises(ValueError):
        datasheet.read_density(source)
    lines = source.read_text().splitlines()
    cases = {
        "swapped.csv": ["code,hits,inl_lsb,dnl_lsb"] + lines[1:],
        "nan.csv": lines[:10] + ["9,100,nan,0.1"] + lines[11:],
        "short.csv": lines[:-1],
        "order.csv": lines[:2] + [lines[3], lines[2]] + lines[4:],
    }
    for name, text in cases.items():
        (tmp_path / name).write_text("\n".join(text) + "\n")
        with pytest.raises(ValueError):
            datasheet.read_density(tmp_path / name, codes=64)
    with pytest.raises(ValueError):
        datasheet.read_density(tmp_path / "absent.csv", codes=64)


def test_crossings_are_read_by_phase(tmp_path):
    source = MODEL / "spec" / "model" / "tt_1v80_25" / "crossings.csv"
    crossing = datasheet.read_crossings(source)
    assert crossing["model"][4] - crossing["macro"][4] == pytest.approx(1.0)
    (tmp_path / "cut.csv").write_text("\n".join(source.read_text().splitlines()[:9]) + "\n")
    with pytest.raises(ValueError):
        datasheet.read_crossings(tmp_path / "cut.csv")


def test_power_line_adds_the_stop_energy_at_the_rate():
    assert datasheet.power_line(1.6, 0.002, 0.7, 1e6) == pytest.approx(2.302)
    assert datasheet.power_line(1.6, 0.002, 0.7, 1e7) == pytest.approx(2.32)
    assert datasheet.power_line(1.6, 0.002, 0.7, 0) == pytest.approx(2.3)


def test_conversion_latency_from_the_wake_log():
    text = (RUN / "spec" / "wake" / "tt_1v80_25" / "command.log").read_text()
    assert datasheet.conversion_latency(text) == pytest.approx([15.4375, 19.375])


def test_pending_line_without_reason_fails(tmp_path):
    (tmp_path / "pending").write_text("ramtof:spec:inl   no figure yet\nmodel\n")
    with pytest.raises(ValueError):
        datasheet.read_pending(tmp_path / "pending")


def test_missing_model_run_is_stated(tmp_path):
    text = write_case(tmp_path, BUILT, [RUN])
    assert "The model run is missing" in text
    assert "plots of the error model are not made, because the run has no model bench" in text
    assert not (tmp_path / "datasheet_model_density.png").exists()
    for plot in ("transfer", "wake", "power"):
        assert (tmp_path / datasheet.PLOTS[plot]).stat().st_size > 5000
    assert "| inl | not built yet |" in text
    assert "no figure (note 1)" in text and "READY did not rise by 700 ns" in text
    assert "Generated" not in text and "`doc/datasheet.py`" in text


def test_model_run_is_plotted(tmp_path):
    text = write_case(tmp_path, BUILT | {"model"}, [RUN, MODEL])
    assert "![model code density](datasheet_model_density.png)" in text
    assert (tmp_path / "datasheet_model_crossings.png").exists()
    assert "| Full-range INL from code density, error model | inl | at most 0.5 LSB | 0.4 |" in text


def test_model_run_without_its_files_fails(tmp_path):
    shutil.copytree(MODEL, tmp_path / "model")
    (tmp_path / "model" / "spec" / "model" / "tt_1v80_25" / "crossings.csv").unlink()
    with pytest.raises(SystemExit):
        write_case(tmp_path / "out", BUILT | {"model"}, [RUN, tmp_path / "model"])


def test_wake_run_without_its_waveform_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run" / "spec" / "wake" / "tt_1v80_25" / "wake_wave.txt").write_text("0 1 0 1\n")
    with pytest.raises(SystemExit):
        write_case(tmp_path / "out", BUILT, [tmp_path / "run"])


def test_missing_or_partial_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.main([str(tmp_path / "absent")])
    with pytest.raises(SystemExit):
        datasheet.main([str(RUN), "--name", "the test run", "--out", str(tmp_path)])
    with pytest.raises(SystemExit):
        datasheet.Run([RUN, RUN])


def test_core_row_is_extracted_and_missed_values_are_bold(tmp_path):
    run = datasheet.Run([RUN], CASES / "datasheet_core")
    pending = datasheet.read_pending(datasheet.ROOT / "signoff" / "pending")
    text = datasheet.write_datasheet(run, tmp_path, "the test run", None, BUILT, pending, model_codes=64)
    assert "| tuning | at most 4 ns | 3.403 | **5.457** | 2.614 | extracted |" in text
    assert "| tuning | missed at ss_1v62_m40 |" in text


def test_report_gives_the_verdict_and_a_garbled_one_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run" / "report.json").write_text('{"verdict": "SIGNOFF OPEN"}')
    name, verdict = datasheet.run_name(tmp_path / "run", None)
    assert verdict == "SIGNOFF OPEN" and name.startswith("the signoff run of commit ")
    assert datasheet.run_name(tmp_path / "run", "CI run X") == ("CI run X", "SIGNOFF OPEN")
    (tmp_path / "run" / "report.json").write_text('{"verdict": "SIGNOFF OPEN"')
    with pytest.raises(SystemExit):
        datasheet.run_name(tmp_path / "run", None)
