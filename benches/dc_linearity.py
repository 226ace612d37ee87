import os
import sys
from pathlib import Path

from ikabin import measure


def main():
    text = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    inputs = measure.levels(text)
    rows, _ = measure.decisions(text)
    if len(rows) != len(inputs):
        sys.exit(f"dc_linearity: {len(inputs)} levels but {len(rows)} conversions")
    codes = measure.output_codes(rows)
    error, full_scale = measure.endpoint_line(inputs, codes)
    for level, code in zip(inputs, codes):
        print(f"input {level:+.3f} V gives code {code}")
    print(f"endpoint_error_lsb = {abs(error):.3f}")
    print(f"full_scale_vpp = {full_scale:.4f}")


if __name__ == "__main__":
    main()
