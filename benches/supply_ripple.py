import os
import sys
from pathlib import Path

import numpy as np

from benches.conversion import PERIOD, RunError, header, kept_rows, link_sequencer, side_by_side
from ikabin import measure

NOMINAL_LSB = 2.0 / 1024
# seven levels 0.5 LSB apart hold two or three transitions, and place the input
# within 0.25 LSB of the middle of a code
STAIRCASE = np.arange(-1.5, 1.51, 0.5) * NOMINAL_LSB
STAIRCASE_RUNS = ((0, 4), (4, 7))
RIPPLE_CONVERSIONS = 6
RIPPLE_RUNS = ((0, 3), (3, 6))
RIPPLE_VPP = 0.03
VCM = 0.5


def level_sources(levels):
    """Input sources that hold each differential level for one conversion, changing early in its tracking."""
    points_p, points_n = [], []
    for index, level in enumerate(levels):
        begin = 0 if index == 0 else index * PERIOD + 6e-9
        end = (index + 1) * PERIOD + 5e-9
        points_p += [f"{begin:.4e} {VCM + level / 2:.6f}", f"{end:.4e} {VCM + level / 2:.6f}"]
        points_n += [f"{begin:.4e} {VCM - level / 2:.6f}", f"{end:.4e} {VCM - level / 2:.6f}"]
    return ["vinp input_p 0 pwl(" + " ".join(points_p) + ")", "vinn input_n 0 pwl(" + " ".join(points_n) + ")"]


def deck(title, levels, ripple=0.0, start=0.0):
    """A converter deck that holds each differential level for one conversion.

    start is the time of the first level on the unsplit record, so that the ripple keeps its phase.
    """
    return "\n".join(header(title) + [
        f".param ripple={ripple} ripple_delay={-start:.4e}",
        *level_sources(levels),
        ".save v(vinp) v(vinn)",
        ".control",
        "set num_threads=1",
        f"tran 10n {len(levels) * PERIOD - 10e-9:.4e} uic",
        ".endc",
        ".end",
    ]) + "\n"


def split(name, levels, runs, ripple=0.0):
    """Decks for levels converted in runs side by side, each run led in by the level before it."""
    decks = []
    for first, last in runs:
        lead = levels[max(first - 1, 0)]
        title = f"supply ripple {name}, conversions {first} to {last - 1}"
        decks.append((f"{name}{first}", deck(title, [lead, *levels[first:last]], ripple, (first - 1) * PERIOD), last - first))
    return decks


def convert(folder, decks):
    """Run the decks at once and join the kept decision rows of each name in order."""
    logs = side_by_side(folder, [(run, text) for run, text, _ in decks])
    return np.vstack([kept_rows(log, run, count)[0] for (run, _, count), log in zip(decks, logs)])


def middle_of_step(levels, codes):
    """Input mid-way between the two transitions nearest mid-scale, and the code between them."""
    jumps = np.abs(np.diff(codes))
    if len(jumps) and jumps.max() > 1:
        raise measure.MeasurementError(f"the staircase jumps by {jumps.max()} codes between neighbouring levels: {list(codes)}")
    edges = [(index, (levels[index] + levels[index + 1]) / 2) for index in range(len(codes) - 1) if codes[index + 1] != codes[index]]
    pairs = [(abs(low + high), low, high, codes[index + 1])
             for (index, low), (_, high) in zip(edges, edges[1:])]
    if not pairs:
        raise measure.MeasurementError(f"the staircase shows fewer than two transitions: {list(codes)}")
    _, low, high, code = min(pairs)
    return (low + high) / 2, code


def code_shift(quiet, rippled):
    """Mean unrounded code under ripple less the mean of the same conversions without it, in LSB."""
    quiet, rippled = np.atleast_2d(quiet), np.atleast_2d(rippled)
    if len(quiet) != RIPPLE_CONVERSIONS or len(rippled) != RIPPLE_CONVERSIONS:
        raise measure.MeasurementError(
            f"need {RIPPLE_CONVERSIONS} conversions with and without ripple, got {len(rippled)} and {len(quiet)}")
    return float(np.mean(measure.reconstruct(rippled)) - np.mean(measure.reconstruct(quiet)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    link_sequencer(folder)
    try:
        codes = measure.output_codes(convert(folder, split("staircase", STAIRCASE, STAIRCASE_RUNS)))
        print("staircase " + " ".join(map(str, codes)))
        level, code = middle_of_step(STAIRCASE, codes)
        print(f"input {level * 1e3:.3f} mV between transitions, code {code} on the staircase")

        levels = [level] * RIPPLE_CONVERSIONS
        quiet = split("quiet", levels, RIPPLE_RUNS)
        rippled = split("ripple", levels, RIPPLE_RUNS, RIPPLE_VPP)
        rows = convert(folder, quiet + rippled)
        quiet_rows, rippled_rows = rows[:RIPPLE_CONVERSIONS], rows[RIPPLE_CONVERSIONS:]
        for name, part in (("quiet", quiet_rows), ("ripple", rippled_rows)):
            print(name + " " + " ".join(f"{value:.2f}" for value in measure.reconstruct(part)))
        print(f"code_shift_lsb = {abs(code_shift(quiet_rows, rippled_rows)):.3f}")
    except (RunError, measure.MeasurementError) as error:
        sys.exit(f"supply_ripple: {error}")


if __name__ == "__main__":
    main()
