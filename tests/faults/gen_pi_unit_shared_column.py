#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_pi_unit_shared_column.py   writes the interpolator column-line fault patch
# ------------------------------------------------------------------------------
import difflib
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
SHEET  = "xschem/phase_interp.sch"
PATCH  = Path(__file__).resolve().parent / "pi_unit_shared_column.patch"
HEADER = ("Deliberate test bug: unit 13's select gate reads column line 4 instead of 5,\n"
          "so units 12 and 13 switch at the same code and the next code adds no unit.\n"
          "Written by tests/faults/gen_pi_unit_shared_column.py from the generated sheet.\n")


def faulty(lines):
    """The sheet with both gates of unit 13's column input moved from column5 to column4."""
    out, changed = list(lines), 0
    for index, line in enumerate(out):
        if "lab=column5}" in line and any("unit_b13" in later for later in out[index + 1:index + 3]):
            out[index] = line.replace("lab=column5}", "lab=column4}")
            changed += 1
    if changed != 2:
        raise SystemExit(f"found {changed} column5 gates of unit 13, expected two")
    return out


def main():
    lines = (ROOT / SHEET).read_text().splitlines(keepends=True)
    diff = difflib.unified_diff(lines, faulty(lines), f"a/{SHEET}", f"b/{SHEET}")
    PATCH.write_text(HEADER + "".join(diff))
    return 0


if __name__ == "__main__":
    sys.exit(main())
