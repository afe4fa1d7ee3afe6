"""Open-loop gain and phase margin of the replica loop"""
import numpy as np


def open_loop_gain(freq_hz, icp_a, z_ohm, h_bias, kvco_hz_per_v, delay_s):
    """Loop gain in phase units of the replica output, which runs at REF with no divider."""
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    detector = icp_a / (2 * np.pi)
    oscillator = 2 * np.pi * kvco_hz_per_v / s
    return detector * np.asarray(z_ohm) * np.asarray(h_bias) * oscillator * np.exp(-s * delay_s)


def phase_margin(freq_hz, gain):
    """Phase margin in degrees and unity-gain frequency in Hz of a type-2 loop gain."""
    freq = np.asarray(freq_hz, dtype=float)
    gain = np.asarray(gain, dtype=complex)

    # Reject garbled input before any arithmetic
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise ValueError("frequency and gain must be matching 1-D arrays")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise ValueError("frequency or gain holds NaN or infinity")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and rising")

    # Find the first unity crossing, interpolated in log-log
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError("loop gain never crosses 1")
    k = below[0]
    x0, x1 = np.log(freq[k - 1]), np.log(freq[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    fraction = -y0 / (y1 - y0)
    crossover = np.exp(x0 + fraction * (x1 - x0))

    # Unwrap the phase from the lowest frequency, where a type-2 loop sits near -180 degrees
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round((phase[0] + 180) / 360)
    phase_at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180 + phase_at, crossover


def worst_margin(margins):
    """The smallest phase margin over the gears; every gear must have one."""
    margins = [float(m) for m in margins]
    if not margins or not all(np.isfinite(margins)):
        raise ValueError("a gear has no phase margin")
    return min(margins)


def mismatch_pct(up, down):
    """Difference of the pump halves in percent of their mean."""
    if not (np.isfinite(up) and np.isfinite(down)) or up <= 0 or down <= 0:
        raise ValueError("pump halves of %r and %r uA are not both currents" % (up, down))
    return 100.0 * abs(up - down) / (0.5 * (up + down))
