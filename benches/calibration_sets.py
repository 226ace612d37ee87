import math
import os
import sys
from pathlib import Path

import numpy as np

from benches import model as model_bench
from benches.conversion import RunError
from ikabin import calibration, measure, model

SETS = 20
UNIT_SIGMA = 0.05
FIRST_SEED = 101
SINE_CYCLES = model_bench.SINE_CYCLES


def true_weights(parameters):
    """Weights of the set's own steps in Q10.6, w0 = w1 / 2.

    wk is the differential change when ck switches: its own half's step and the drift of the
    other half, which rises as the switching half falls, from both halves and over the levels.
    """
    steps = (parameters.step + parameters.drift[::-1]).mean(axis=1).sum(axis=0)
    raw = np.array([steps[0] / 2, *steps])
    return raw * (1023 << 6) / raw.sum()


def enob_bits(codes):
    codes = np.asarray(codes, dtype=float)
    if codes.shape != (model_bench.SINE_SAMPLES,) or not np.all(np.isfinite(codes)):
        raise measure.MeasurementError(f"a sine record needs {model_bench.SINE_SAMPLES} finite codes")
    return (measure.sinad_db(codes, SINE_CYCLES) - 1.76) / 6.02


def real_codes(words, weights):
    """Output codes for weights that need not be integers, rounded as the logic rounds."""
    rows = model.rows(words)
    return np.minimum(1023, np.floor((rows @ np.asarray(weights, dtype=float) + 32) / 64)).astype(int)


def one_set(parameters, index, folder):
    seed = FIRST_SEED + index
    values = model.scaled(parameters, model.set_scale(seed, UNIT_SIGMA))
    stream = model.convert(values, model_bench.calibration_input(seed, 3 * model_bench.PHASE_CONVERSIONS), seed, folder)
    result = calibration.calibrate(stream)

    samples = model_bench.SINE_SAMPLES
    phase = 2 * math.pi * SINE_CYCLES * np.arange(samples) / samples + 0.1 * index
    sine = model.convert(values, model_bench.SINE_AMPLITUDE * np.sin(phase), seed, folder)
    true = enob_bits(real_codes(sine, true_weights(values)))
    uncalibrated = enob_bits(calibration.codes(sine, calibration.design_weights()))
    # after cal_error the engine keeps the design weights, so the converter's codes are those
    calibrated = enob_bits(calibration.codes(sine, result.weights))
    return true, calibrated, uncalibrated, result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        parameters = model_bench.measure_blocks(folder)
        model_bench.print_parameters(parameters)
        gaps, uncalibrated_enobs = [], []
        for index in range(SETS):
            true, calibrated, uncalibrated, result = one_set(parameters, index, folder / f"set{index}")
            state = f"cal_error ({result.reason})" if result.error else "calibrated"
            print(f"set {index} seed {FIRST_SEED + index}: true {true:.3f} calibrated {calibrated:.3f} "
                  f"uncalibrated {uncalibrated:.3f} bits, {state}")
            gaps.append(true - calibrated)
            uncalibrated_enobs.append(uncalibrated)
        worst = int(np.argmax(gaps))
        print(f"worst set {worst}, gap {gaps[worst]:.3f} bits")
        print(f"enob_gap_bits = {max(gaps):.3f}")
        print(f"uncalibrated_enob_bits = {min(uncalibrated_enobs):.3f}")
    except (RunError, measure.MeasurementError, model.ModelError, calibration.StreamError) as error:
        sys.exit(f"calibration_sets: {error}")


if __name__ == "__main__":
    main()
