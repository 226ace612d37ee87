import argparse
import os
import random
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ikabin import measure

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/dc_linearity.sp"
EXTRACTED = ROOT / "build/layout/frontend_extracted.spice"
LEAVES = (ROOT / "build/netlist/cdac.spice", ROOT / "build/netlist/dacdriver.spice")
HEADER = ROOT / "build/corners/fast.spice"
STARTUP = ROOT / "build/spice"
SEQUENCER = ROOT / "build/rtl/sar_cosim.vvp"
CONFIG = ROOT / "signoff/ikabin.toml"
OUTPUT = ROOT / "build/stop_rate"
SEEDS = range(1, 17)
# six inputs after one lead-in conversion
CONVERSIONS = 7
TIMEOUT = 3600

STOP = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)(?:, timestep = [-+0-9.eE]+)?(?:: trouble with (.*))?")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.I | re.M)


class StopRateError(Exception):
    pass


def shuffled(netlist, seed):
    """The netlist with its capacitor lines in a seeded order, in the places that capacitor lines held."""
    lines = netlist.splitlines()
    places = [index for index, line in enumerate(lines) if re.match(r"C\S*\s", line)]
    if not places:
        raise StopRateError("the extracted netlist holds no capacitor line")

    # Magic numbers and lists its capacitors differently in every build, so the order starts from their
    # nodes and values and they are numbered again, and a seed gives the same deck from every build
    order = sorted(lines[index].split()[1:] for index in places)
    random.Random(seed).shuffle(order)
    for number, (index, fields) in enumerate(zip(places, order)):
        lines[index] = " ".join([f"C{number}", *fields])
    return "\n".join(lines) + "\n"


def spice_options():
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options")
    if not options:
        raise StopRateError(f"{CONFIG} gives no [spice] options")
    return options


def deck(seed, frontend):
    """dc_linearity as the sign-off command runs it at the fast corner, on the given front end."""
    body = DECK.read_text().splitlines()[1:]
    replacements = {
        ".include ../spice/ikabin_core.spice": f".include {ROOT}/spice/ikabin_core.spice",
        ".include converter.spice": f".include {ROOT}/benches/converter.spice",
    }
    for old, new in replacements.items():
        if old not in body:
            raise StopRateError(f"{DECK} has no line '{old}'")
        body[body.index(old)] = new
    text = "\n".join(body).replace("$ROOT/build/rtl/sar_cosim.vvp", "./sar_cosim.vvp")
    if "./sar_cosim.vvp" not in text:
        raise StopRateError(f"{DECK} names no sequencer")
    return "\n".join([
        f"dc_linearity at the fast corner, extracted capacitors in seeded order {seed}",
        *HEADER.read_text().splitlines(),
        f".option {spice_options()}",
        f".include {frontend}",
        *(f".include {leaf}" for leaf in LEAVES),
        text,
    ]) + "\n"


def outcome(log, returncode):
    """('stopped', time, where) or ('finished', None, None); anything else raises."""
    stop = STOP.search(log)
    if stop:
        return "stopped", float(stop[1]), (stop[2] or "no element named").strip()
    errors = ERROR.findall(log)
    if returncode != 0 or errors or "aborted" in log:
        raise StopRateError(f"ngspice failed (exit {returncode}) without a timestep stop")
    rows, _ = measure.decisions(log)
    if len(rows) != CONVERSIONS:
        raise StopRateError(f"{len(rows)} conversions, not {CONVERSIONS}")
    return "finished", None, None


def run(seed):
    folder = OUTPUT / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    frontend = folder / "frontend_extracted.spice"
    frontend.write_text(shuffled(EXTRACTED.read_text(), seed))
    link = folder / "sar_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(SEQUENCER)
    (folder / "run.sp").write_text(deck(seed, frontend))
    started = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT, env={**os.environ, "SPICE_USERINIT_DIR": str(STARTUP)})
    except subprocess.TimeoutExpired:
        return seed, "failed", None, f"ran past {TIMEOUT} s", TIMEOUT / 60
    minutes = (time.monotonic() - started) / 60
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    try:
        kind, stopped_at, where = outcome(log, done.returncode)
    except (StopRateError, measure.MeasurementError) as error:
        return seed, "failed", None, f"{error}, see {folder / 'run.log'}", minutes
    return seed, kind, stopped_at, where, minutes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.stop_rate")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="simulations at once, one ngspice each")
    arguments = parser.parse_args(argv)
    for path in (DECK, EXTRACTED, *LEAVES, HEADER, STARTUP / ".spiceinit", SEQUENCER):
        if not path.is_file():
            print(f"stop_rate: missing {path}; run make all", file=sys.stderr)
            return 1
    try:
        spice_options()
    except StopRateError as error:
        print(f"stop_rate: {error}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(run, SEEDS))

    stopped = failed = 0
    for seed, kind, stopped_at, where, minutes in results:
        if kind == "stopped":
            stopped += 1
            print(f"seed {seed:2d}: timestep too small at {stopped_at * 1e9:.3f} ns, {where} ({minutes:.1f} min)")
        elif kind == "finished":
            print(f"seed {seed:2d}: ran to the end, {CONVERSIONS} conversions ({minutes:.1f} min)")
        else:
            failed += 1
            print(f"seed {seed:2d}: FAILED, {where} ({minutes:.1f} min)")
    print(f"stopped {stopped} of {len(results)} seeded orders, {failed} other failures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
