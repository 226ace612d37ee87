import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ikabin import calibration, model

ROOT = Path.cwd()
HARNESS = ROOT / "build/rtl/engine_harness"
LENGTH = 3 * calibration.CONVERSIONS
SAMPLE_RATE = 1e6
BAND = 0.2 * SAMPLE_RATE
WORKERS = 2

GAUSSIAN_V = 0.3
SINE_V = 0.7

# 81.618 and 890.618 samples a cycle, so the sampled phases spread over the whole cycle
SINE_HZ = 12_252.3
SLOW_SINE_HZ = 1_122.8
NOISE_V = 400e-6

# about 2% of the conversions rest a few LSB below mid-scale, on a code inside the
# window of the d11 gap that no p_k sum takes
REST_V = -0.006
REST_PERIOD = 4096
REST_LENGTH = 82


@dataclass
class Stream:
    name: str
    inputs: object
    capacitor_set: int = None
    noise_v: float = 0.0
    offset_v: float = 0.0
    seed: int = 1
    case: str = ""


def gaussian(seed, sigma, mean=0.0):
    """Seeded Gaussian noise, band-limited to BAND, scaled to sigma exactly."""
    white = np.random.default_rng(seed).standard_normal(LENGTH)
    spectrum = np.fft.rfft(white)
    spectrum[np.fft.rfftfreq(LENGTH, 1 / SAMPLE_RATE) > BAND] = 0
    shaped = np.fft.irfft(spectrum, LENGTH)
    return mean + sigma * shaped / shaped.std()


def sine(amplitude, frequency, phase):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(LENGTH) / SAMPLE_RATE + phase)


def resting(seed):
    inputs = gaussian(seed, GAUSSIAN_V)
    for start in range(0, LENGTH, REST_PERIOD):
        inputs[start:start + REST_LENGTH] = REST_V
    return inputs


def streams():
    found = []
    for number in range(1, 13):
        noise = NOISE_V if number % 2 == 0 else 0.0
        found.append(Stream(f"gauss_{number:02d}", lambda n=number: gaussian(100 + n, GAUSSIAN_V), number, noise, seed=300 + number))
    found += [
        Stream("gauss_nominal", lambda: gaussian(201, GAUSSIAN_V), None, 0.0, seed=201),
        Stream("gauss_wide", lambda: gaussian(202, 0.45), 13, NOISE_V, seed=202),
        Stream("gauss_shifted", lambda: gaussian(203, GAUSSIAN_V, 0.2), 14, NOISE_V, seed=203),
        Stream("gauss_offset", lambda: gaussian(204, GAUSSIAN_V), 15, NOISE_V, 5e-3, seed=204),
        Stream("gauss_overlap", lambda: gaussian(205, GAUSSIAN_V), 16, 0.0, seed=205, case="overlap"),
        Stream("sine_quiet", lambda: sine(SINE_V, SINE_HZ, 0.3), 17, 0.0, seed=206),
        Stream("sine_noisy", lambda: sine(SINE_V, SINE_HZ, 1.1), 18, NOISE_V, seed=207),
        Stream("sine_turning", lambda: sine(SINE_V, SLOW_SINE_HZ, np.pi / 2), 19, 0.0, seed=208),
        Stream("rest_level", lambda: resting(209), 20, NOISE_V, seed=209, case="rest"),
        Stream("narrow", lambda: gaussian(210, 0.02), 21, NOISE_V, seed=210, case="narrow"),
    ]
    return found


def window_overlaps(result):
    """Pairs of windows that share a code, as (k, side, k, side)."""
    spans = []
    for k in calibration.GAPS:
        spans.append((k, "left", result.left[k] - calibration.WINDOW + 1, result.left[k]))
        spans.append((k, "right", result.right[k], result.right[k] + calibration.WINDOW - 1))
    return [(a[0], a[1], b[0], b[1]) for i, a in enumerate(spans) for b in spans[i + 1:] if a[2] <= b[3] and b[2] <= a[3]]


def read_result(text):
    """(cycles, error, weights) from the harness's one result line. Raises ValueError otherwise."""
    lines = [line.split() for line in text.splitlines() if line.startswith("result ")]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} result lines")
    fields = lines[0]
    if len(fields) != 18 or fields[1] != "cycles" or fields[3] != "error" or fields[5] != "weights" or fields[4] not in "01":
        raise ValueError(f"unreadable result line: {' '.join(fields)}")
    return int(fields[2]), fields[4] == "1", np.array([int(value) for value in fields[6:]])


def run_harness(path):
    """The RTL engine's result, or None and the reason. The harness stops itself by a cycle limit."""
    done = subprocess.run([str(HARNESS), f"+stream={path}"], capture_output=True, text=True)
    try:
        if done.returncode != 0:
            raise ValueError(f"exit {done.returncode}")
        return read_result(done.stdout), ""
    except ValueError as problem:
        last = (done.stdout + done.stderr).strip().splitlines() or ["no output"]
        return None, f"no result ({problem}): {last[-1]}"


def check(stream, folder):
    """One stream through the model, the RTL engine and the reference. Returns (line, failed, ran)."""
    unit_scale = None if stream.capacitor_set is None else model.set_scale(stream.capacitor_set, 0.05)
    parameters = model.nominal_parameters(unit_scale=unit_scale, noise_v=stream.noise_v, offset_v=stream.offset_v)
    work = folder / stream.name
    words = model.convert(parameters, stream.inputs(), stream.seed, work)
    path = work / "stream.hex"
    calibration.write_stream(path, words)
    reference = calibration.calibrate(words)
    engine, reason = run_harness(path)

    shown = "error" if reference.error else " ".join(str(value) for value in reference.weights)
    notes = []
    failed = engine is None
    if engine is not None:
        cycles, error, weights = engine
        if cycles != reference.cycles or error != reference.error or not np.array_equal(weights, reference.weights):
            failed = True
            notes.append(f"rtl gives cycles {cycles} error {int(error)} weights {' '.join(map(str, weights))}")
    else:
        notes.append(reason)
    if reference.error:
        notes.append(f"reference: {reference.reason}")

    if stream.case == "narrow" and not (reference.error and engine is not None and engine[1]):
        failed = True
        notes.append("the narrow input must raise cal_error")
    if stream.case == "overlap":
        pairs = [] if reference.error else window_overlaps(reference)
        if not pairs:
            failed = True
            notes.append("no two windows overlap")
        else:
            notes.append(f"{len(pairs)} window pairs overlap, first k {pairs[0][0]} {pairs[0][1]} with k {pairs[0][2]} {pairs[0][3]}")
    if stream.case == "rest":
        saturated = [k for k, bins in reference.bins.items() if calibration.COUNT_LIMIT in bins]
        if reference.error or not saturated:
            failed = True
            notes.append("the rest level must saturate a window counter without cal_error")
        else:
            notes.append(f"window counters of k {saturated} saturated")

    verdict = "FAIL" if failed else "agree"
    line = f"{stream.name:14s} {shown} cycles {reference.cycles} {verdict}"
    if notes:
        line += " (" + "; ".join(notes) + ")"
    return line, failed, engine is not None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/engine_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    if not HARNESS.is_file():
        print(f"engine harness {HARNESS} is missing; run make engine", file=sys.stderr)
        return 1

    chosen = streams()
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(check, stream, folder) for stream in chosen]
        results = []
        for stream, job in zip(chosen, jobs):
            try:
                results.append(job.result())
            except (model.ModelError, calibration.StreamError, OSError) as problem:
                results.append((f"{stream.name:14s} FAIL (no result: {problem})", True, False))

    for line, _, _ in results:
        print(line)
    print(f"failures = {sum(failed for _, failed, _ in results)}")
    print(f"streams = {sum(ran for _, _, ran in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
