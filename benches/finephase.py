"""Locked phase crossings and fine-code DNL"""
from pathlib import Path

import numpy as np

from spicerun import SimulationError, crossings

PERIOD = 4e-9
STEP = PERIOD / 16
DRIFT_LIMIT = 1e-12


def read_phases(path, vdd):
    """REF and the 16 differential phases from a wrdata file; a short or garbled file fails."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError("waveform file %s missing or empty" % path)
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise SimulationError("waveform file %s unreadable: %s" % (path, error))
    if data.ndim != 2 or data.shape[1] != 34:
        raise SimulationError("waveform file %s has shape %s, expected 34 columns" % (path, data.shape))
    if not np.all(np.isfinite(data)):
        raise SimulationError("waveform file %s holds values that are not numbers" % path)
    time_s = data[:, 0]
    if np.any(np.diff(time_s) <= 0):
        raise SimulationError("waveform file %s has a time axis that does not rise" % path)
    return time_s, data[:, 1], data[:, 3::2].T


def locked_delays(time_s, ref, phases, vdd, start, stop, period=PERIOD):
    """Delay of every phase's rising crossing after each REF edge in [start, stop - period]."""
    ref_edges = crossings(time_s, ref, vdd / 2)
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges <= stop - period)]
    if len(ref_edges) < 2:
        raise SimulationError("fewer than two REF edges between %.1f and %.1f ns" % (start * 1e9, stop * 1e9))
    if time_s[-1] < ref_edges[-1] + period:
        raise SimulationError("waveform ends %.2f ns before the measured window does" % ((ref_edges[-1] + period - time_s[-1]) * 1e9))
    count = len(phases)
    delays = np.zeros((len(ref_edges), count))
    slopes = np.zeros(count)
    for k, signal in enumerate(phases):
        edges = crossings(time_s, signal, 0.0)
        for row, edge in enumerate(ref_edges):
            after = edges[(edges > edge) & (edges <= edge + period)]
            if len(after) != 1:
                raise SimulationError("phase %d crosses %d times in the cycle after REF at %.3f ns"
                                      % (k, len(after), edge * 1e9))
            delays[row, k] = after[0] - edge

        # take the slope at the last measured crossing
        last = edges[edges <= ref_edges[-1] + period][-1]
        index = np.searchsorted(time_s, last)
        slopes[k] = (signal[index] - signal[index - 1]) / (time_s[index] - time_s[index - 1])
    if np.any(slopes <= 0):
        raise SimulationError("a phase crossing has no rising slope")
    return delays, slopes


def phase_figures(delays, slopes, offsets, period=PERIOD, drift_limit=DRIFT_LIMIT):
    """Skew, drift and DNL of a locked phase set; a ring that still moves gives no figure."""
    count = delays.shape[1]
    step = period / count
    delays = delays.copy()

    # unwrap so that every phase follows the one before it
    for k in range(1, count):
        while delays[:, k].mean() < delays[:, k - 1].mean():
            delays[:, k] += period
    if delays[:, -1].mean() - delays[:, 0].mean() >= period:
        raise SimulationError("phases are not in ring order")

    drift = np.abs(delays - delays[0]).max()
    if drift > drift_limit:
        raise SimulationError("PH delay drifts by %.2f ps over %d measured cycles, the ring is not locked"
                              % (drift * 1e12, len(delays)))
    mean = delays.mean(axis=0)
    skew = mean - mean[0] - step * np.arange(count)
    skew -= skew.mean()

    # A sampler flips when the phase difference passes its offset, later for a positive offset
    decisions = mean + np.asarray(offsets) / slopes
    steps = np.diff(np.append(decisions, decisions[0] + period)) / step - 1
    ring_steps = np.diff(np.append(mean, mean[0] + period)) / step - 1
    return {
        "t_inj": mean[0],
        "drift": drift,
        "skew": skew,
        "steps_lsb": steps,
        "dnl_lsb": np.abs(steps).max(),
        "dnl_rings_lsb": np.abs(ring_steps).max(),
    }
