"""Error model of the ramtof conversion"""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PERIOD = 4e-9
PHASES = 16
LSB = PERIOD / PHASES
CODES = 8192
RANGE = CODES * LSB

PHASE = np.arange(PHASES)
PARTNER = (PHASE + 8) % PHASES

# Coarse select of the conversion logic, by fine code: A for 2..9, B for 10..15, B + 1 for 0..1
USES_B = (PHASE < 2) | (PHASE > 9)
CARRY = (PHASE < 2).astype(np.int64)

CHUNK = 1 << 16
GOLDEN = (np.sqrt(5.0) - 1.0) / 2.0


class ModelInputError(Exception):
    pass


def vector(values, name, length=PHASES):
    values = np.array(values, dtype=float)
    if values.shape != (length,):
        raise ModelInputError("%s has shape %s, expected (%d,)" % (name, values.shape, length))
    if not np.all(np.isfinite(values)):
        raise ModelInputError("%s holds values that are not numbers" % name)
    return values


def scalar(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelInputError("%s is not a number: %r" % (name, value))
    if not np.isfinite(value):
        raise ModelInputError("%s is not a number: %r" % (name, value))
    return value


@dataclass
class FineStage:
    crossing_s: np.ndarray
    slope_v_per_s: np.ndarray
    offset_v: np.ndarray
    stage_jitter_s: float

    def __post_init__(self):
        self.crossing_s = vector(self.crossing_s, "crossing_s")
        self.slope_v_per_s = vector(self.slope_v_per_s, "slope_v_per_s")
        self.offset_v = vector(self.offset_v, "offset_v")
        self.stage_jitter_s = scalar(self.stage_jitter_s, "stage_jitter_s")
        if np.any(np.diff(self.crossing_s) <= 0) or self.crossing_s[-1] - self.crossing_s[0] >= PERIOD:
            raise ModelInputError("phase crossings are not in ring order within one period")
        if np.any(self.slope_v_per_s <= 0):
            raise ModelInputError("a crossing slope is not positive")
        if self.stage_jitter_s < 0:
            raise ModelInputError("stage jitter is negative")


@dataclass
class CounterTiming:
    sample_delay_s: float
    capture_delay_s: float
    ck0_delay_s: float
    ck8_delay_s: float
    clock_to_q_s: float

    def __post_init__(self):
        for name in ("sample_delay_s", "capture_delay_s", "ck0_delay_s", "ck8_delay_s", "clock_to_q_s"):
            setattr(self, name, scalar(getattr(self, name), name))


# Fine stage

def decision_times(fine):
    """Time after REF at which sampler k turns to 1: its phase crossing, later by offset over slope."""
    return fine.crossing_s + fine.offset_v / fine.slope_v_per_s


def release_times(fine):
    """Time at which sampler k turns back to 0, when PH k+8 rises through PH k.

    The difference falls through the sampler's offset there, so a positive offset releases early.
    """
    wrapped = np.where(PHASE >= 8, PERIOD, 0.0)
    return fine.crossing_s[PARTNER] + wrapped - fine.offset_v / fine.slope_v_per_s[PARTNER]


def bin_widths(fine):
    """Width of each fine code in seconds, from one decision to the next."""
    decisions = decision_times(fine)
    return np.append(decisions[1:], decisions[0] + PERIOD) - decisions


def phase_jitter(fine):
    """Rms timing jitter of each phase crossing, accumulated over the stages since injection.

    The stage jitter is an estimate from .noise of a ring stage, because ngspice has no periodic
    noise analysis and its devices are silent in transient. Injection is taken to reset the
    accumulated jitter every REF cycle, and PH k is k + 1 stage delays after the injection point.
    """
    return fine.stage_jitter_s * np.sqrt(PHASE + 1.0)


def held_samples(sample_s, fine, jitter=None):
    """Sampler outputs SQ[15:0] at each sampling instant, shape (stops, 16).

    jitter holds one draw per stop and phase crossing. Crossing k moves both sampler k's rise and
    sampler k-8's release, because both are decided by the same edge.
    """
    rise = decision_times(fine)
    release = release_times(fine)
    if jitter is not None:
        rise = rise + jitter
        release = release + jitter[:, PARTNER]
    since = sample_s[:, None] - rise
    since -= PERIOD * np.floor(since / PERIOD)
    return since < release - rise


def fine_code(samples):
    """Fine code as the logic decodes it: majority of three neighbours, then the last one.

    The logic keeps the lowest k whose corrected bit is 1 and whose next bit is 0, and 0 when
    there is none.
    """
    before = np.roll(samples, 1, axis=1)
    after = np.roll(samples, -1, axis=1)
    corrected = (before & samples) | (samples & after) | (before & after)
    last = corrected & ~np.roll(corrected, -1, axis=1)
    return np.argmax(last, axis=1)


# Counters

def counter_changes(fine, timing):
    """Time after the epoch at which counters A and B take each new count, in their first cycle."""
    change_a = fine.crossing_s[0] + timing.ck0_delay_s + timing.clock_to_q_s
    change_b = fine.crossing_s[8] + timing.ck8_delay_s + timing.clock_to_q_s
    return change_a, change_b


def counts(capture_s, change_s):
    """Count held at each capture; a counter holds n from its change in cycle n to the next."""
    return np.floor((capture_s - change_s) / PERIOD).astype(np.int64)


def capture_margin(fine, timing):
    """Smallest distance between a capture and a change of the counter that its fine code selects.

    Fine code f is produced for sampling instants from decision f to decision f + 1, and its
    capture window lies capture_delay - sample_delay later. The selected count must not change
    inside that window and must agree with the other codes. A whole REF cycle added to both
    counters only moves the offset, so the best common shift is taken, and a negative margin
    means a wrong coarse count for some stops.
    """
    decisions = decision_times(fine)
    ends = decisions + bin_widths(fine)
    change_a, change_b = counter_changes(fine, timing)
    change = np.where(USES_B, change_b, change_a) - CARRY * PERIOD
    shift = timing.capture_delay_s - timing.sample_delay_s
    first = decisions + shift - change
    last = ends + shift - change

    # Try every common whole-cycle shift of the counts and keep the best
    cycles = np.arange(-8, 9)[:, None] * PERIOD
    margins = np.minimum(first + cycles, PERIOD - (last + cycles)).min(axis=1)
    return float(margins.max())


# Conversion

def convert(stop_s, fine, timing, rng=None):
    """Codes of stops at STOP-pin times after the epoch, a REF rising edge at t = 0."""
    stop_s = np.atleast_1d(np.asarray(stop_s, dtype=float))
    if stop_s.ndim != 1 or not np.all(np.isfinite(stop_s)):
        raise ModelInputError("stop times must be a finite vector")
    change_a, change_b = counter_changes(fine, timing)
    sigma = phase_jitter(fine)
    codes = np.empty(len(stop_s), dtype=np.int64)

    for start in range(0, len(stop_s), CHUNK):
        stops = stop_s[start:start + CHUNK]

        # Resolve the fine code at the sampling instant
        jitter = None
        if rng is not None and fine.stage_jitter_s > 0:
            jitter = rng.standard_normal((len(stops), PHASES)) * sigma
        fine_codes = fine_code(held_samples(stops + timing.sample_delay_s, fine, jitter))

        # Select the coarse count as the logic does
        capture = stops + timing.capture_delay_s
        count_a = counts(capture, change_a)
        count_b = counts(capture, change_b)
        coarse = np.where(USES_B[fine_codes], count_b + CARRY[fine_codes], count_a)

        codes[start:start + len(stops)] = np.mod(PHASES * coarse + fine_codes, CODES)
    return codes


def code_density(fine, timing, stops_per_code=64, seed=1):
    """Code histogram of stops on a uniform grid over the whole range."""
    count = CODES * int(stops_per_code)
    if count <= 0:
        raise ModelInputError("stops_per_code must be positive")
    stops = (np.arange(count) + 0.5) * (RANGE / count)
    codes = convert(stops, fine, timing, np.random.default_rng(seed))
    return np.bincount(codes, minlength=CODES)


def dnl_inl(histogram):
    """DNL and INL in LSB from a code-density histogram over the whole range.

    inl[k] is the error of the lower edge of code k (positive for a late edge), with the
    least-squares line over the range removed.
    """
    histogram = np.asarray(histogram, dtype=float)
    if histogram.shape != (CODES,):
        raise ModelInputError("histogram has shape %s, expected (%d,)" % (histogram.shape, CODES))
    if not np.all(np.isfinite(histogram)) or np.any(histogram < 0) or histogram.sum() <= 0:
        raise ModelInputError("histogram holds negative or missing counts")
    widths = histogram / histogram.mean()
    dnl = widths - 1.0

    # Sum the widths into transition errors and remove the best-fit line
    index = np.arange(CODES)
    edges = np.concatenate(([0.0], np.cumsum(widths)[:-1])) - index
    slope, intercept = np.polyfit(index, edges, 1)
    return dnl, edges - (slope * index + intercept)


def precision(fine, timing, stops=131072, seed=1):
    """Rms error of single conversions spread over the range, after the mean offset, in seconds."""
    if int(stops) < 2:
        raise ModelInputError("precision needs at least two stops")

    # Place the stops by the golden-ratio sequence, so that any count covers the range and every
    # part of an LSB evenly. A grid would alias with the LSB for counts that share its factors.
    times = RANGE * np.mod((np.arange(int(stops)) + 0.5) * GOLDEN, 1.0)
    codes = convert(times, fine, timing, np.random.default_rng(seed))
    error = np.mod(codes * LSB - times + RANGE / 2, RANGE) - RANGE / 2
    return float(np.std(error))


def crossing_error(model_crossing_s, macro_crossing_s):
    """Largest difference between two sets of 16 phase crossings, taken within one REF period."""
    difference = vector(model_crossing_s, "model crossings") - vector(macro_crossing_s, "macro crossings")
    difference = np.mod(difference + PERIOD / 2, PERIOD) - PERIOD / 2
    return float(np.abs(difference).max())


# Noise

def integrate_noise(freq_hz, density_v_per_rthz, f_low, f_high):
    """Rms noise in volts between f_low and f_high from a spectral density in V/rtHz.

    Each interval is integrated as a power law between its end points, which is exact for
    white and 1/f noise and for a single pole's tail.
    """
    freq = np.asarray(freq_hz, dtype=float)
    power = np.asarray(density_v_per_rthz, dtype=float) ** 2
    if freq.ndim != 1 or freq.shape != power.shape or len(freq) < 2:
        raise ModelInputError("noise spectrum needs two matching vectors of at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(power))):
        raise ModelInputError("noise spectrum holds values that are not numbers")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0) or np.any(power <= 0):
        raise ModelInputError("noise spectrum must have rising positive frequencies and positive density")
    f_low, f_high = scalar(f_low, "f_low"), scalar(f_high, "f_high")
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise ModelInputError("band %.3g to %.3g Hz lies outside the spectrum, %.3g to %.3g Hz"
                              % (f_low, f_high, freq[0], freq[-1]))

    # Cut the spectrum to the band, interpolating on log scales at its edges
    inside = (freq > f_low) & (freq < f_high)
    log_freq = np.log(freq)
    edges = np.exp(np.interp(np.log([f_low, f_high]), log_freq, np.log(power)))
    freq = np.concatenate(([f_low], freq[inside], [f_high]))
    power = np.concatenate(([edges[0]], power[inside], [edges[1]]))

    # Integrate S = S1 (f / f1)^a over each interval
    ratio = freq[1:] / freq[:-1]
    exponent = np.log(power[1:] / power[:-1]) / np.log(ratio) + 1.0
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    area = np.where(flat, power[:-1] * freq[:-1] * np.log(ratio),
                    power[:-1] * freq[:-1] * (ratio ** safe - 1.0) / safe)
    return float(np.sqrt(area.sum()))


def stage_jitter(noise_v_rms, slope_v_per_s):
    """Rms timing jitter of one stage, its output noise referred to time through its crossing slope.

    The noise comes from .noise at the stage's operating point, so this is an estimate, because
    ngspice has no periodic noise analysis.
    """
    noise = scalar(noise_v_rms, "noise_v_rms")
    slope = scalar(slope_v_per_s, "slope_v_per_s")
    if noise < 0 or slope <= 0:
        raise ModelInputError("noise must not be negative and the slope must be positive")
    return noise / slope


# Simulator files

def read_text(path, what):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ModelInputError("%s %s is missing or empty" % (what, path))
    text = path.read_text(errors="replace")
    # A file cut short by a crash or a full disk ends inside a line
    if not text.endswith("\n"):
        raise ModelInputError("%s %s ends inside a line, it was cut short" % (what, path))
    return text


def number(token, path):
    try:
        value = float(token)
    except ValueError:
        raise ModelInputError("%s holds %r where a number belongs" % (path, token))
    if not np.isfinite(value):
        raise ModelInputError("%s holds %r where a number belongs" % (path, token))
    return value


def read_raw(path):
    """Vectors of a real transient ASCII raw file from ngspice, by name."""
    text = read_text(path, "raw file")
    lines = text.splitlines()

    # Read the header up to the variable list
    header = {}
    row = 0
    while row < len(lines) and lines[row].strip() != "Variables:":
        key, colon, value = lines[row].partition(":")
        if not colon:
            raise ModelInputError("%s: header line %d is not 'key: value': %r" % (path, row + 1, lines[row]))
        header[key.strip().lower()] = value.strip()
        row += 1
    if row == len(lines):
        raise ModelInputError("%s has no variable list, it is not an ASCII raw file" % path)
    if "real" not in header.get("flags", "").lower():
        raise ModelInputError("%s holds no real data (flags %r)" % (path, header.get("flags")))
    try:
        variables = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise ModelInputError("%s does not give its variable and point counts" % path)
    if variables < 2 or points < 1:
        raise ModelInputError("%s gives %d variables and %d points" % (path, variables, points))

    # Take the names in order
    names = []
    for line in lines[row + 1:row + 1 + variables]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise ModelInputError("%s: variable line %r is not 'index name type'" % (path, line))
        names.append(fields[1])
    if len(names) != variables or len(set(names)) != variables:
        raise ModelInputError("%s lists %d distinct variables, its header gives %d" % (path, len(set(names)), variables))
    if names[0] != "time":
        raise ModelInputError("%s is not a transient: its first variable is %s" % (path, names[0]))
    row += 1 + variables
    if row >= len(lines) or lines[row].strip() != "Values:":
        raise ModelInputError("%s has no values section after its variables" % path)

    # Each point is its index followed by one value a variable
    tokens = " ".join(lines[row + 1:]).split()
    expected = points * (variables + 1)
    if len(tokens) != expected:
        raise ModelInputError("%s holds %d values, its header gives %d points of %d variables"
                              % (path, len(tokens), points, variables))
    try:
        table = np.array(tokens, dtype=float)
    except ValueError:
        for token in tokens:
            number(token, path)
        raise
    if not np.all(np.isfinite(table)):
        raise ModelInputError("%s holds values that are not numbers" % path)
    table = table.reshape(points, variables + 1)
    if np.any(table[:, 0] != np.arange(points)):
        raise ModelInputError("%s numbers its points out of order" % path)
    data = table[:, 1:]
    if np.any(np.diff(data[:, 0]) < 0):
        raise ModelInputError("%s has a time axis that falls" % path)
    return {name: data[:, k] for k, name in enumerate(names)}


def read_noise_spectrum(path):
    """Frequency and output noise density from 'wrdata FILE onoise_spectrum'."""
    text = read_text(path, "noise spectrum")
    rows = []
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ModelInputError("%s line %d has %d columns, expected 2" % (path, line_number, len(fields)))
        rows.append([number(f, path) for f in fields])
    if len(rows) < 2:
        raise ModelInputError("%s holds %d points, too few for a spectrum" % (path, len(rows)))
    data = np.array(rows)
    if data[0, 0] <= 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise ModelInputError("%s has frequencies that are not positive and rising" % path)
    if np.any(data[:, 1] < 0):
        raise ModelInputError("%s has a negative noise density" % path)
    return data[:, 0], data[:, 1]
