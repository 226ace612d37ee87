import os
import sys
from pathlib import Path

from ikabin import measure


def main():
    text = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    samples, cycles = measure.record(text)
    rows, _ = measure.decisions(text)
    if len(rows) != samples:
        sys.exit(f"conversion: {samples} samples asked, {len(rows)} converted")
    codes = measure.output_codes(rows)
    print("codes " + " ".join(map(str, codes)))
    print(f"sinad_db = {measure.sinad_db(codes, cycles):.2f}")

    # a voltage source's current is positive flowing into its + node, so the reference reads negative
    supply, reference = measure.figure(text, "supply_amps"), -measure.figure(text, "reference_amps")
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    print(f"analog_uw = {measure.power_uw(supply, vdd, reference, vref):.2f}")


if __name__ == "__main__":
    main()
