import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
TESTBENCH = ROOT / "build/rtl/logic_reset_tb.vvp"
FIGURES = ("unknown_outputs", "outputs_checked", "codes_seen")
CONVERSIONS = 64
TIMEOUT = 600


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/engine_reset"))
    folder.mkdir(parents=True, exist_ok=True)
    if not TESTBENCH.exists():
        sys.exit(f"engine_reset: {TESTBENCH.relative_to(ROOT)} is missing; build it with make logic")

    try:
        done = subprocess.run(["vvp", "-n", str(TESTBENCH), f"+conversions={CONVERSIONS}"],
                              cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        sys.exit(f"engine_reset: vvp ran past {TIMEOUT} s")
    log = done.stdout + done.stderr
    (folder / "vvp.log").write_text(log)

    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", log, re.M)
        if len(found) != 1:
            sys.exit(f"engine_reset: {name} printed {len(found)} times in vvp.log, not once")
        figures[name] = int(found[0])
    if done.returncode != 0 or re.search(r"\b(error|fatal)\b", log, re.I):
        sys.exit(f"engine_reset: vvp failed (exit {done.returncode}), see vvp.log")

    # a run that gave no code never converted, so its outputs say nothing of the logic after reset
    if figures["codes_seen"] < CONVERSIONS // 2:
        sys.exit(f"engine_reset: only {figures['codes_seen']} codes in {CONVERSIONS} conversions")

    for line in log.splitlines():
        if line.startswith("unknown output bit"):
            print(line)
    for name in ("unknown_outputs", "outputs_checked"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
