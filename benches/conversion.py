import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ikabin import measure

ROOT = Path.cwd()
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PERIOD = 1e-6
TIMEOUT = 1800

# the isolbox of the sampling switch can stop a run with "Timestep too small" at the onset of
# the comparator's regeneration, where a step of about 0.17 ns lets the Newton iterates run away;
# forced time points over the 2.5 ns before the stop carry the run through
REFINEMENTS = 3
GRID_STEP = 20e-12
GRID_BEFORE = 2.5e-9
GRID_AFTER = 0.5e-9

# -1 dBFS of the 2.0 Vpp differential full scale, 13 cycles in 32 samples
# an ideal 10-bit quantizer gives 60.9 to 61.2 dB on this record, sampled 0 to 250 ns into each period,
# near its median of 61.6 dB over all phases
VCM = 0.5
AMPLITUDE = 0.5 * 10 ** (-1 / 20)
SAMPLES = 32
CYCLES = 13
FREQUENCY = CYCLES / SAMPLES / PERIOD
PHASE_DEGREES = 17.19
RUNS = 4


class RunError(Exception):
    pass


def header(title):
    """Title, corner, cells and the converter environment, up to the inputs."""
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {KIT_CELLS}",
        f".include {ROOT}/spice/ikabin_core.spice",
        f".include {ROOT}/benches/converter.spice",
        '.model sequencer d_cosim simulation="ivlng" sim_args=["./sar_cosim.vvp"] delay=0.3n',
    ]


def link_sequencer(folder):
    link = folder / "sar_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/rtl/sar_cosim.vvp")


def time_grid(stops):
    """A source whose corners force time points every GRID_STEP around each stop, on a node of its own."""
    windows = []
    for stop in sorted(stops):
        begin, end = max(stop - GRID_BEFORE, GRID_STEP), stop + GRID_AFTER
        if windows and begin <= windows[-1][1] + GRID_STEP:
            windows[-1][1] = max(windows[-1][1], end)
        else:
            windows.append([begin, end])
    points = ["0 0"]
    for begin, end in windows:
        count = int(round((end - begin) / GRID_STEP))
        points += [f"{begin + index * GRID_STEP:.7e} {index % 2}m" for index in range(count + 1)]
        if count % 2:
            points.append(f"{begin + (count + 1) * GRID_STEP:.7e} 0")
    return ["* time points forced around earlier stops", "vgrid time_grid 0 pwl(" + " ".join(points) + ")", "rgrid time_grid 0 1meg"]


def simulate(folder, name, text):
    """One ngspice run in folder, returning its log. Raises RunError on any failure.

    A run that stops with "Timestep too small" is run again, up to REFINEMENTS times, with
    time points forced over the few nanoseconds before each stop.
    """
    stops = []
    lines = text.splitlines()
    # ngspice reads no element after .end, so the grid goes ahead of the control block or of .end
    control = next((index for index, line in enumerate(lines) if line.strip().lower() in (".control", ".end")), len(lines))
    while True:
        path = folder / f"{name}.sp"
        path.write_text("\n".join(lines[:control] + (time_grid(stops) if stops else []) + lines[control:]) + "\n")
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise RunError(f"{name} ran past {TIMEOUT} s") from None
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I) or "aborted" in line]
        if done.returncode == 0 and not errors:
            return log
        stop = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", log)
        if stop is None or len(stops) == REFINEMENTS:
            raise RunError(f"ngspice failed on {name} (exit {done.returncode}): {errors[:2]}"
                           + (f" after {len(stops)} runs with forced time points" if stops else ""))
        stops.append(float(stop.group(1)))
        (folder / f"{name}.stop{len(stops)}.log").write_text(log)
        print(f"{name}: timestep too small at {stops[-1] * 1e9:.3f} ns, run again with time points "
              f"every {GRID_STEP * 1e12:.0f} ps around it", flush=True)


def side_by_side(folder, runs):
    """Run (name, deck) pairs at once, one ngspice each, and return their logs in order."""
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = [pool.submit(simulate, folder, name, text) for name, text in runs]
    failures = [str(job.exception()) for job in jobs if job.exception()]
    if failures:
        raise RunError("; ".join(failures))
    return [job.result() for job in jobs]


def kept_rows(log, name, conversions):
    """Decision rows and times of a run that starts one conversion early, without that first conversion."""
    rows, times = measure.decisions(log)
    if len(rows) != conversions + 1:
        raise measure.MeasurementError(f"{name} converted {len(rows)} times, not {conversions + 1}")
    return rows[1:], times[1:]


def sine_deck(first, count):
    """Conversions first to first+count-1 of the record, after one lead-in conversion on the same sine."""
    start = (first - 1) * PERIOD
    phase = (PHASE_DEGREES + 360 * FREQUENCY * start) % 360
    stop = (count + 1) * PERIOD
    return "\n".join(header(f"conversion, samples {first} to {first + count - 1}") + [
        f".param vcm={VCM}",
        f"vinp input_p 0 sin({VCM} {AMPLITUDE:.9f} {FREQUENCY:.6g} 0 0 {phase:.6f})",
        f"vinn input_n 0 sin({VCM} {-AMPLITUDE:.9f} {FREQUENCY:.6g} 0 0 {phase:.6f})",
        ".save v(vinp) i(vdda) i(vref)",
        ".control",
        "set num_threads=1",
        f"tran 10n {stop + 20e-9:.4e} uic",
        "",
        "* analog blocks and drivers over the kept conversions",
        f"meas tran supply_amps avg i(vdda) from={PERIOD:.4e} to={stop:.4e}",
        f"meas tran reference_amps avg i(vref) from={PERIOD:.4e} to={stop:.4e}",
        ".endc",
        ".end",
    ]) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    link_sequencer(folder)
    count = SAMPLES // RUNS
    runs = [(f"samples{index * count}", sine_deck(index * count, count)) for index in range(RUNS)]
    try:
        logs = side_by_side(folder, runs)
        # decision lines at their times on the unsplit record, for the plots
        print(f"record {SAMPLES} {CYCLES}")
        kept = [kept_rows(log, name, count) for (name, _), log in zip(runs, logs)]
        for index, (rows, times) in enumerate(kept):
            for row, time in zip(rows, times + (index * count - 1) * PERIOD):
                print(f"decision {''.join(map(str, row[::-1]))} at {time * 1e9:.3f} ns")
        rows = np.vstack([rows for rows, _ in kept])
        codes = measure.output_codes(rows)
        print("codes " + " ".join(map(str, codes)))
        print(f"sinad_db = {measure.sinad_db(codes, CYCLES):.2f}")

        # a voltage source's current is positive flowing into its + node, so the reference reads negative
        supply = np.mean([measure.figure(log, "supply_amps") for log in logs])
        reference = -np.mean([measure.figure(log, "reference_amps") for log in logs])
        vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
        print(f"analog_uw = {measure.power_uw(supply, vdd, reference, vref):.2f}")
    except (RunError, measure.MeasurementError) as error:
        sys.exit(f"conversion: {error}")


if __name__ == "__main__":
    main()
