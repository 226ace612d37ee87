import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import redirect_stdout
from io import StringIO
from pathlib import Path

from benches import stress

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("benches/crossings.toml")
OUTPUT = Path("build/crossings")
TIMEOUT = 3600
BENCHES = ("comparator_delay", "comparator_noise", "dac_settling", "dc_linearity", "stress")
COMMON_MODES = {"comparator_delay": "0.0,0.25,0.5", "comparator_noise": "0.0,0.25,0.5"}
STRESS_ROW = re.compile(r"^  \S+\s+(\S+)\s+(\S+)\s+([0-9.]+)\s+([0-9.]+)(?:  exceeds)?$", re.M)


# redirect_stdout swaps the one sys.stdout, so reports from two threads must not overlap
REPORTING = threading.Lock()


def corners():
    return {corner["name"]: corner for corner in tomllib.loads((ROOT / CONFIG).read_text())["corner"]}


def write_header(corner, kit):
    """A hand-run corner header for the stress bench, in the form the Makefile writes."""
    models = f"{kit}/libs.tech/ngspice/models"
    process = corner["process"]
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']} vref={corner['params']['vref']}",
    ]
    path = stress.HEADERS / f"{corner['name']}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def run_signoff(bench, corner):
    folder = OUTPUT / corner / bench
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    if bench in COMMON_MODES:
        command += ["--at", f"vcm={COMMON_MODES[bench]}"]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return " ".join(command), 1, f"ran past {TIMEOUT} s\n"
    return " ".join(command), done.returncode, done.stdout + done.stderr


def run_stress(corner):
    command = f"python3 -m benches.crossings --corner {corner} --bench stress"
    printed = StringIO()
    try:
        result = stress.run_corner(corner)
        with REPORTING, redirect_stdout(printed):
            failed = stress.report(*result, 1)
    except Exception as error:
        return command, 1, f"cannot run: {type(error).__name__}: {error}\n"
    return command, int(failed), printed.getvalue() + ("stress: FAIL\n" if failed else "stress: pass\n")


def job(bench, corner):
    start = time.monotonic()
    command, status, text = run_stress(corner) if bench == "stress" else run_signoff(bench, corner)
    minutes = (time.monotonic() - start) / 60
    log = OUTPUT / corner / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"$ {command}\nexit {status}, {minutes:.1f} min\n{text}")
    return bench, corner, status, minutes, log


def main(argv=None):
    known = corners()
    parser = argparse.ArgumentParser(prog="python3 -m benches.crossings")
    parser.add_argument("--corner", action="append", choices=sorted(known))
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("-j", "--jobs", type=int, default=4, help="simulations at once, one ngspice each")
    arguments = parser.parse_args(argv)
    chosen = arguments.corner or list(known)
    benches = arguments.bench or list(BENCHES)

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    for name in chosen:
        write_header(known[name], kit)

    # the long converter runs first, so the short ones fill in beside them
    order = sorted(((bench, corner) for corner in chosen for bench in benches), key=lambda pair: pair[0] != "dc_linearity")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda pair: job(*pair), order))

    failed = False
    for bench, corner, status, minutes, log in sorted(results, key=lambda row: (row[1], row[0])):
        text = log.read_text()
        figures = [line[len(bench) + len(corner) + 2:] for line in text.splitlines() if line.startswith(f"{bench} {corner}")]
        if bench == "stress" and STRESS_ROW.search(text):
            device, terminals, volts, limit = max(STRESS_ROW.findall(text), key=lambda row: float(row[2]))
            figures = [f"worst {device} {terminals} {volts} V, limit {limit} V"]
        print(f"{corner:<16} {bench:<17} exit {status} {minutes:5.1f} min")
        for line in figures or ["no figures"]:
            print(f"    {line}")
        failed |= status != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
