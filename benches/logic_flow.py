import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def figure(text, name, source):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{source} printed {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{name} in {source} is not a number: {found[0]!r}") from None
    # OpenSTA gives a slack of about 1e30 where no path is timed
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{name} in {source} is {found[0]}, so nothing was timed")
    return value


def synthesised_cells(path):
    text = path.read_text()
    found = re.search(r"^\s*(\d+)\s+\S+\s+cells$", text, re.M)
    if not found:
        raise FlowError(f"no cell count in {path.name}")
    return int(found.group(1))


def route_violations(path):
    """The detailed router's last count of violations."""
    found = re.findall(r"Number of violations = (\d+)", path.read_text())
    if not found:
        raise FlowError(f"no count of violations in {path.name}")
    return int(found[-1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/logic_flow"))
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    logs = work / "logs/ihp-sg13g2/ikabin_logic/base"
    reports = work / "reports/ihp-sg13g2/ikabin_logic/base"

    try:
        start = time.monotonic()
        with open(folder / "flow.log", "w") as log:
            done = subprocess.run([str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        minutes = (time.monotonic() - start) / 60
        if done.returncode != 0:
            raise FlowError(f"the flow failed (exit {done.returncode}), see flow.log")

        figures = {}
        for corner in CORNERS:
            path = work / f"report_{corner}.log"
            text = path.read_text() if path.exists() else ""
            for name in ("setup_slack", "hold_slack"):
                figures[f"{name}_{corner}_ns"] = figure(text, f"{name}_{corner}_ns", path.name)
            for name in ("slew_violations", "capacitance_violations", "fanout_violations"):
                figures[f"{name}_{corner}"] = figure(text, f"{name}_{corner}", path.name)
            figures["antenna_violations"] = figure(text, "antenna_violations", path.name)

        cells = synthesised_cells(reports / "synth_stat.txt")
        route_drc = route_violations(logs / "5_2_route.log")
    except (FlowError, OSError) as error:
        sys.exit(f"logic_flow: {error}")

    print(f"cells = {cells}")
    print(f"flow_minutes = {minutes:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    print(f"route_drc = {route_drc}")
    print(f"setup_slack_ns = {min(figures[f'setup_slack_{corner}_ns'] for corner in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(figures[f'hold_slack_{corner}_ns'] for corner in CORNERS):.3f}")
    print(f"violations = {route_drc + int(figures['antenna_violations'])}")


if __name__ == "__main__":
    main()
