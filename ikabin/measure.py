"""Measurements of the converter's benches: reconstruction, DC line, sine-fit SINAD, power."""

import math
import re

import numpy as np

UNITS = (1, 2, 3, 6, 12, 22, 41, 77, 143, 267, 496)
BITS = 12
CODES = 1024

DECISION = re.compile(r"decision ([01]{12}) at ([0-9.]+) ns")
LEVEL = re.compile(r"^\s*level (\d+) (\S+)\s*$", re.M)


class MeasurementError(ValueError):
    pass


def design_weights(units=UNITS):
    """w0 = c1 and wk = 2 ck, scaled to sum to 1023, index k for decision dk."""
    if len(units) != BITS - 1 or min(units) <= 0:
        raise MeasurementError(f"need {BITS - 1} positive capacitor sizes, got {units}")
    raw = np.array([units[0], *(2 * size for size in units)], dtype=float)
    return raw * (CODES - 1) / raw.sum()


def decisions(text):
    """The decision words that the sequencer printed, as rows of 0/1 with column k holding dk."""
    found = DECISION.findall(text)
    if not found:
        raise MeasurementError("the log holds no decision line")
    rows = np.array([[int(bit) for bit in reversed(word)] for word, _ in found], dtype=int)
    times = np.array([float(time) for _, time in found]) * 1e-9
    return rows, times


def levels(text):
    """The 'level N VALUE' lines that a deck echoes, in order of N."""
    found = {}
    for index, value in LEVEL.findall(text):
        try:
            found[int(index)] = float(value)
        except ValueError:
            raise MeasurementError(f"level {index} is not a number: {value!r}") from None
    if not found or sorted(found) != list(range(len(found))):
        raise MeasurementError(f"levels are missing or out of order: {sorted(found)}")
    return np.array([found[index] for index in range(len(found))])


def reconstruct(rows, weights=None):
    """Weighted sum of decisions, before rounding."""
    weights = design_weights() if weights is None else np.asarray(weights, dtype=float)
    rows = np.atleast_2d(rows)
    if rows.shape[1] != len(weights) or not np.isin(rows, (0, 1)).all():
        raise MeasurementError(f"decision rows must be 0/1 with {len(weights)} columns")
    return rows @ weights


def output_codes(rows, weights=None):
    """The converter's 10-bit output."""
    return np.clip(np.rint(reconstruct(rows, weights)), 0, CODES - 1).astype(int)


def endpoint_deviation(inputs, codes):
    """Each code less the line through the lowest and highest input, and the line's slope in codes/V."""
    inputs, codes = np.asarray(inputs, dtype=float), np.asarray(codes, dtype=float)
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise MeasurementError(f"need three or more inputs with one code each, got {len(inputs)} and {len(codes)}")
    low, high = int(np.argmin(inputs)), int(np.argmax(inputs))
    slope = (codes[high] - codes[low]) / (inputs[high] - inputs[low])
    if not slope > 0:
        raise MeasurementError(f"codes do not rise with the input (slope {slope:g} codes/V)")
    return codes - (codes[low] + slope * (inputs - inputs[low])), slope


def endpoint_line(inputs, codes):
    """Line through the lowest and highest input. Returns (largest deviation of the others in LSB, full scale in V)."""
    deviation, slope = endpoint_deviation(inputs, codes)
    inner = np.delete(deviation, [int(np.argmin(inputs)), int(np.argmax(inputs))])
    return float(inner[np.argmax(np.abs(inner))]), float(CODES / slope)


def record(text):
    """The 'record SAMPLES CYCLES' line that the conversion deck echoes."""
    found = re.search(r"^\s*record (\d+) (\d+)\s*$", text, re.M)
    if not found:
        raise MeasurementError("the log has no record line")
    return int(found[1]), int(found[2])


def sine_fit(samples, cycles):
    """Three-parameter least-squares fit at a known frequency of cycles per record."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 4 or not 0 < cycles < count / 2:
        raise MeasurementError(f"need four or more samples and 0 < cycles < {count / 2}")
    phase = 2 * math.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(count)])
    fit, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return fit, samples - basis @ fit


def sinad_db(samples, cycles):
    fit, residual = sine_fit(samples, cycles)
    amplitude = math.hypot(fit[0], fit[1])
    noise = math.sqrt(np.mean(residual ** 2))
    if noise == 0:
        raise MeasurementError("the record fits the sine exactly, so SINAD is unbounded")
    return 20 * math.log10(amplitude / math.sqrt(2) / noise)


def figure(text, name):
    """The last value that a deck printed as 'name = number'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise MeasurementError(f"the log has no figure {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasurementError(f"{name} = {found[-1]!r} is not a number") from None


def power_uw(supply_amps, supply_volts, reference_amps, reference_volts):
    """Mean power drawn from the analog supply and the reference, in uW. Currents flow into the circuit."""
    for name, value in (("supply current", supply_amps), ("reference current", reference_amps)):
        if not math.isfinite(value) or value < 0:
            raise MeasurementError(f"{name} {value!r} is not a current drawn by the circuit")
    return (supply_amps * supply_volts + reference_amps * reference_volts) * 1e6
