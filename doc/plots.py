"""Writes the datasheet plots from the logs of a signoff run (make plots)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from ikabin import measure

RUNS = Path("build/signoff/ikabin/spec")
OUT = Path("doc")
CORNERS = ("typical", "slow", "fast")


def log(bench, corner, name="run.log"):
    path = RUNS / bench / corner / name
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run signoff first")
    return path.read_text(errors="replace")


def dc_transfer():
    figure, (transfer, error) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True, height_ratios=(2, 1))
    for corner in CORNERS:
        text = log("dc_linearity", corner)
        inputs = measure.levels(text)
        codes = measure.output_codes(measure.decisions(text)[0])
        transfer.plot(inputs, codes, "o-", label=corner)
        error.plot(inputs, measure.endpoint_deviation(inputs, codes)[0], "o-", label=corner)
    transfer.set_ylabel("output code")
    transfer.legend()
    transfer.set_title("dc_linearity, extracted front end, design weights")
    error.axhline(2, color="grey", linestyle="--")
    error.axhline(-2, color="grey", linestyle="--")
    error.set_ylabel("from endpoint line (LSB)")
    error.set_xlabel("differential input (V)")
    figure.tight_layout()
    figure.savefig(OUT / "dc_transfer.png", dpi=90)


def conversion():
    text = log("conversion", "typical", "command.log")
    _, cycles = measure.record(text)
    codes = measure.output_codes(measure.decisions(text)[0])
    fit, residual = measure.sine_fit(codes, cycles)
    index = np.arange(len(codes))
    fine = np.linspace(0, len(codes) - 1, 500)
    phase = 2 * np.pi * cycles * fine / len(codes)
    figure, (record, error) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True, height_ratios=(2, 1))
    record.plot(fine, fit[0] * np.sin(phase) + fit[1] * np.cos(phase) + fit[2], color="grey", linewidth=0.8)
    record.plot(index, codes, "o")
    record.set_ylabel("output code")
    record.set_title(f"conversion, extracted front end, typical: SINAD {measure.sinad_db(codes, cycles):.1f} dB")
    error.stem(index, residual)
    error.set_ylabel("residual (LSB)")
    error.set_xlabel("sample")
    figure.tight_layout()
    figure.savefig(OUT / "conversion.png", dpi=90)


if __name__ == "__main__":
    dc_transfer()
    conversion()
