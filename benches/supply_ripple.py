import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ikabin import measure

ROOT = Path.cwd()
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NOMINAL_LSB = 2.0 / 1024
STAIRCASE = np.arange(-1.5, 1.51, 0.25) * NOMINAL_LSB
RIPPLE_CONVERSIONS = 6
RIPPLE_VPP = 0.03
VCM = 0.5


def deck(title, levels, ripple):
    """A converter deck that holds each differential level for one conversion."""
    points_p, points_n = [], []
    for index, level in enumerate(levels):
        start = 0 if index == 0 else index * 1e-6 + 6e-9
        points_p += [f"{start:.4e} {VCM + level / 2:.6f}", f"{(index + 1) * 1e-6 + 5e-9:.4e} {VCM + level / 2:.6f}"]
        points_n += [f"{start:.4e} {VCM - level / 2:.6f}", f"{(index + 1) * 1e-6 + 5e-9:.4e} {VCM - level / 2:.6f}"]
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {KIT_CELLS}",
        f".include {ROOT}/spice/ikabin_core.spice",
        f".include {ROOT}/benches/converter.spice",
        '.model sequencer d_cosim simulation="ivlng" sim_args=["./sar_cosim.vvp"] delay=0.3n',
        f".param ripple={ripple}",
        "vinp input_p 0 pwl(" + " ".join(points_p) + ")",
        "vinn input_n 0 pwl(" + " ".join(points_n) + ")",
        ".save v(vinp) v(vinn)",
        ".control",
        "set num_threads=1",
        f"tran 10n {len(levels) * 1e-6 - 10e-9:.4e}",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(folder, name, text, conversions):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I) or "aborted" in line]
    if done.returncode != 0 or errors:
        sys.exit(f"supply_ripple: ngspice failed on {name} (exit {done.returncode}): {errors[:2]}")
    rows, _ = measure.decisions(log)
    if len(rows) != conversions:
        sys.exit(f"supply_ripple: {name} converted {len(rows)} times, not {conversions}")
    return measure.output_codes(rows)


def middle_of_step(levels, codes):
    """Input mid-way between the two transitions nearest mid-scale, and the code between them."""
    edges = [(index, (levels[index] + levels[index + 1]) / 2) for index in range(len(codes) - 1) if codes[index + 1] != codes[index]]
    pairs = [(abs(low + high), low, high, codes[index + 1])
             for (index, low), (_, high) in zip(edges, edges[1:])]
    if not pairs:
        raise measure.MeasurementError(f"the staircase shows fewer than two transitions: {list(codes)}")
    _, low, high, code = min(pairs)
    return (low + high) / 2, code


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    link = folder / "sar_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/rtl/sar_cosim.vvp")

    codes = simulate(folder, "staircase", deck("supply ripple staircase", STAIRCASE, 0), len(STAIRCASE))
    print("staircase " + " ".join(map(str, codes)))
    level, quiet_code = middle_of_step(STAIRCASE, codes)
    print(f"input {level * 1e3:.3f} mV between transitions, code {quiet_code} without ripple")

    rippled = simulate(folder, "ripple", deck("supply ripple", [level] * RIPPLE_CONVERSIONS, RIPPLE_VPP), RIPPLE_CONVERSIONS)
    print("ripple " + " ".join(map(str, rippled)))
    print(f"code_shift_lsb = {abs(np.mean(rippled) - quiet_code):.3f}")


if __name__ == "__main__":
    main()
