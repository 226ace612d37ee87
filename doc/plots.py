"""Writes the datasheet plots from the logs of a signoff run (make plots)."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import dc_linearity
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
        inputs, codes = dc_linearity.measured(text)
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


def model_spectrum():
    """The calibrated model's sine at the corner with the lowest model SNDR."""
    figures = {corner: measure.figure(log("model", corner, "command.log"), "sndr_db") for corner in CORNERS}
    worst = min(figures, key=figures.get)
    path = RUNS / "model" / worst / "model_sine_codes.txt"
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run signoff first")
    codes = np.loadtxt(path)
    window = np.fft.rfft(codes - codes.mean()) / len(codes)
    power = np.abs(window) ** 2
    level = 10 * np.log10(np.maximum(power / power.max(), 1e-14))
    frequency = np.arange(len(power)) / len(codes)
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    axis.plot(frequency, level, linewidth=0.7)
    axis.set_xlabel("frequency (fraction of the sample rate)")
    axis.set_ylabel("power (dB below the sine)")
    axis.set_ylim(-120, 5)
    axis.set_title(f"model after calibration, {worst} corner: SNDR {figures[worst]:.2f} dB")
    figure.tight_layout()
    figure.savefig(OUT / "model_spectrum.png", dpi=90)


def calibration_sets():
    """ENOB of the 20 capacitor sets before calibration, after it and with their true weights."""
    pattern = re.compile(r"^set (\d+) seed \d+: true ([0-9.]+) calibrated ([0-9.]+) uncalibrated ([0-9.]+) bits", re.M)
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(7.5, 3), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        found = np.array([[float(value) for value in row] for row in pattern.findall(log("calibration_sets", corner, "command.log"))])
        if found.shape != (20, 4):
            sys.exit(f"plots: calibration_sets at {corner} lists {len(found)} sets, not 20")
        axis.plot(found[:, 0], found[:, 1], "o", label="true weights")
        axis.plot(found[:, 0], found[:, 2], "s", label="calibrated")
        axis.plot(found[:, 0], found[:, 3], "^", label="design weights")
        axis.set_title(corner)
        axis.set_xlabel("capacitor set")
    axes[0].set_ylabel("ENOB (bits)")
    axes[0].legend(fontsize=7)
    figure.suptitle("model, 20 sets at 5% unit sigma")
    figure.tight_layout()
    figure.savefig(OUT / "calibration_sets.png", dpi=90)


def comparator_noise():
    commons = (0.0, 0.25, 0.5)
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    for corner in CORNERS:
        noise = [measure.figure(log("comparator_noise", f"{corner}_vcm_{common}"), "noise_uv") for common in commons]
        axis.plot(commons, noise, "o-", label=corner)
    axis.axhline(400, color="grey", linestyle="--")
    axis.set_xlabel("common mode (V)")
    axis.set_ylabel("input-referred noise (uV rms)")
    axis.set_title("comparator_noise, extracted front end, estimate from .noise")
    axis.legend()
    figure.tight_layout()
    figure.savefig(OUT / "comparator_noise.png", dpi=90)


if __name__ == "__main__":
    dc_transfer()
    conversion()
    model_spectrum()
    calibration_sets()
    comparator_noise()
