"""Numpy reference of cal_engine, bit for bit: "Blind SAR ADC Capacitor Mismatch Calibration" (Sections IV and V)."""

from dataclasses import dataclass, field

import numpy as np

from ikabin.measure import UNITS

BITS = 12
CONVERSIONS = 65536
GAPS = range(2, BITS)
WINDOW = 11
RAW = (UNITS[0], *(2 * size for size in UNITS))
RAW_SUM = sum(RAW)

COUNT_LIMIT = 255
GAP_LIMIT = 65535
FRACTION = 8
WEIGHT_LIMIT = 1 << 24
OUTPUT_SCALE = 1023 << 6

# schedule in clock cycles, counted from the first rising edge after reset
FIRST_PULSE = 16
CONVERSION_CYCLES = 16
CHECK_CYCLES = 13
GAP_CYCLES = 23 + 8 * 22 + 22 + 22 + 25 + 12
NORMALIZE_CYCLES = 26
ANALYSIS_CYCLES = 12 + len(GAPS) * GAP_CYCLES + BITS * NORMALIZE_CYCLES


class StreamError(ValueError):
    pass


@dataclass
class Calibration:
    weights: np.ndarray
    error: bool
    cycles: int
    reason: str = ""
    left: dict = field(default_factory=dict)
    right: dict = field(default_factory=dict)
    bins: dict = field(default_factory=dict)
    peak_level: dict = field(default_factory=dict)
    ends: dict = field(default_factory=dict)
    solved: dict = field(default_factory=dict)


def design_weights():
    """The design weights in the engine's output format, rounded half up."""
    return np.array([(raw * OUTPUT_SCALE + RAW_SUM // 2) // RAW_SUM for raw in RAW], dtype=np.int64)


def check_stream(words, length):
    words = np.asarray(words)
    if words.ndim != 1 or len(words) != length:
        raise StreamError(f"need {length} decision words, got shape {words.shape}")
    if words.dtype.kind not in "iu":
        raise StreamError(f"decision words must be integers, got {words.dtype}")
    if len(words) and (words.min() < 0 or words.max() >= 1 << BITS):
        raise StreamError(f"decision words must lie in 0 to {(1 << BITS) - 1}")
    return words.astype(np.int64)


def read_stream(path):
    """A stream file, one word a line as three lower-case hex digits."""
    lines = open(path).read().split()
    if not all(len(line) == 3 and all(c in "0123456789abcdef" for c in line) for line in lines):
        raise StreamError(f"{path}: every line must hold three lower-case hex digits")
    return np.array([int(line, 16) for line in lines], dtype=np.int64)


def write_stream(path, words):
    with open(path, "w") as out:
        out.write("".join(f"{int(word):03x}\n" for word in words))


def bit(words, k):
    return (words >> k) & 1


def distance(words):
    """Distance of the design-weight code from mid-scale, as |2 raw - 2141|."""
    raw = sum(bit(words, k) * RAW[k] for k in range(BITS))
    return np.abs(2 * raw - RAW_SUM)


def gap_context(words, k):
    """Upper bits that give no run of four equal decisions within k to 11, with dk at 0 or at 1."""
    ok = np.ones(len(words), dtype=bool)
    for low in range(k + 1, BITS - 3):
        run = (words >> low) & 15
        ok &= (run != 0) & (run != 15)
    if k + 3 < BITS:
        above = (words >> (k + 1)) & 7
        ok &= (above != 0) & (above != 7)
    return ok


def left_vectors(words):
    """Phase one: running maximum of the low k+1 bits, ties to the code nearest mid-scale, then the earlier."""
    found = {}
    gaps = distance(words)
    for k in GAPS:
        index = np.flatnonzero((bit(words, k) == 0) & gap_context(words, k))
        if not len(index):
            continue
        low = words[index] & ((2 << k) - 1)
        index = index[low == low.max()]
        found[k] = int(words[index[np.argmin(gaps[index])]])
    return found


def right_vectors(words, left):
    """Phase two: running minimum among words with dk = 1 and the upper bits of the left vector."""
    found = {}
    for k, vector in left.items():
        match = words[(words >> k) == ((vector >> k) | 1)]
        if len(match):
            found[k] = int(match.min())
    return found


def windows(histogram, left, right):
    """The 22 saturated bins of a gap: theta(left) - 10 to theta(left), then theta(right) to theta(right) + 10."""
    thetas = list(range(left - WINDOW + 1, left + 1)) + list(range(right, right + WINDOW))
    counts = [int(histogram[theta]) if 0 <= theta < len(histogram) else 0 for theta in thetas]
    return [min(count, COUNT_LIMIT) for count in counts], thetas


def peaks(bins):
    """Non-zero bins not below a neighbour inside their own window."""
    found = []
    for i, count in enumerate(bins):
        first, last = i % WINDOW == 0, i % WINDOW == WINDOW - 1
        if count and (first or count >= bins[i - 1]) and (last or count >= bins[i + 1]):
            found.append(count)
    return found


def lower_median(values):
    return sorted(values)[(len(values) - 1) // 2]


def gap_ends(bins, thetas, left, right, k, level):
    """Last bin above level/2 at or before the left vector, first at or after the right one, same bits k to 11."""
    end_left = end_right = None
    for i in range(WINDOW):
        if 2 * bins[i] > level and thetas[i] >= 0 and thetas[i] >> k == left >> k:
            end_left = i
    for i in range(WINDOW, 2 * WINDOW):
        if 2 * bins[i] > level and thetas[i] < 1 << BITS and thetas[i] >> k == right >> k:
            end_right = i
            break
    return end_left, end_right


def calibrate(words, conversions=CONVERSIONS):
    """Weights in Q10.6, cal_error and the cycle at which cal_done is first seen high, with the
    intermediates of every gap up to the first reason for cal_error."""
    words = check_stream(words, 3 * conversions)
    phases = words[:conversions], words[conversions:2 * conversions], words[2 * conversions:]
    result = Calibration(design_weights(), True, 0)
    last_pulse = FIRST_PULSE + CONVERSION_CYCLES * (2 * conversions - 1)
    result.cycles = last_pulse + CHECK_CYCLES

    result.left = left_vectors(phases[0])
    result.right = right_vectors(phases[1], result.left)
    missing = [k for k in GAPS if k not in result.right]
    if missing:
        result.reason = f"no gap vector for k = {missing}"
        return result

    last_pulse = FIRST_PULSE + CONVERSION_CYCLES * (3 * conversions - 1)
    result.cycles = last_pulse + ANALYSIS_CYCLES
    histogram = np.bincount(phases[2], minlength=1 << BITS)
    solved = [1 << FRACTION, 2 << FRACTION]

    for k in GAPS:
        left, right = result.left[k], result.right[k]
        bins, thetas = windows(histogram, left, right)
        result.bins[k] = bins
        found = peaks(bins)
        if len(found) < 3:
            result.reason = f"k = {k}: {len(found)} peaks"
            return result
        level = lower_median(found)
        result.peak_level[k] = level

        end_left, end_right = gap_ends(bins, thetas, left, right, k, level)
        if end_left is None or end_right is None:
            result.reason = f"k = {k}: no gap end above half the peak level"
            return result
        result.ends[k] = (thetas[end_left], thetas[end_right])

        summed = bins[end_left:WINDOW] + bins[WINDOW:end_right]
        between = min(int(histogram[left + 1:right].sum()), GAP_LIMIT)
        if COUNT_LIMIT in summed or between == GAP_LIMIT:
            result.reason = f"k = {k}: a saturated count enters p{k}"
            return result

        weight = ((sum(summed) + between) << FRACTION) // level
        low_end, high_end = result.ends[k]
        for i in range(k):
            weight += solved[i] * (((low_end >> i) & 1) - ((high_end >> i) & 1))
        if not 0 < weight < WEIGHT_LIMIT:
            result.reason = f"k = {k}: solved weight {weight / (1 << FRACTION):.3f} out of range"
            return result
        solved.append(weight)
        result.solved[k] = weight

    total = sum(solved)
    if total >= WEIGHT_LIMIT:
        result.reason = f"weights sum to {total / (1 << FRACTION):.3f}, out of range"
        return result
    result.weights = np.array([(weight * OUTPUT_SCALE + total // 2) // total for weight in solved], dtype=np.int64)
    result.error = False
    return result


def codes(words, weights):
    """Output codes, min(1023, (sum of dk weight_k + 32) >> 6)."""
    weights = np.asarray(weights)
    if weights.shape != (BITS,) or weights.dtype.kind not in "iu" or weights.min() < 0 or weights.max() >= 1 << 16:
        raise StreamError(f"need {BITS} unsigned 16-bit weights, got {weights!r}")
    words = check_stream(words, len(np.asarray(words)))
    total = sum(bit(words, k) * int(weights[k]) for k in range(BITS))
    return np.minimum(1023, (total + 32) >> 6)
