import os
import sys
from pathlib import Path

from ikabin import measure

LEAD_IN = 1


def measured(text):
    """Inputs and output codes of a dc_linearity log, without its lead-in conversion."""
    inputs = measure.levels(text)
    rows, _ = measure.decisions(text)
    if len(rows) != len(inputs) + LEAD_IN:
        raise measure.MeasurementError(f"{len(inputs)} levels after {LEAD_IN} lead-in but {len(rows)} conversions")
    return inputs, measure.output_codes(rows[LEAD_IN:])


def main():
    text = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    try:
        inputs, codes = measured(text)
        error, full_scale = measure.endpoint_line(inputs, codes)
    except measure.MeasurementError as error:
        sys.exit(f"dc_linearity: {error}")
    for level, code in zip(inputs, codes):
        print(f"input {level:+.3f} V gives code {code}")
    print(f"endpoint_error_lsb = {abs(error):.3f}")
    print(f"full_scale_vpp = {full_scale:.4f}")


if __name__ == "__main__":
    main()
