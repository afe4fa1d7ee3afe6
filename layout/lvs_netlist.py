"""LVS netlist of the drawn core"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "cells" / "ramtof_ilo.spice"
OUT = ROOT / "build" / "lvs" / "ramtof_ilo.spice"


def strip_wire_estimates(text):
    """Drop the ideal capacitors, which in a cell of this project are only wire estimates that the
    layout now draws; every other line is kept as it is."""
    kept, dropped = [], []
    for line in text.splitlines():
        if re.match(r"\s*C\w*\s", line, re.I):
            dropped.append(line.split()[0])
        else:
            kept.append(line)
    if not any(re.match(r"\s*\.subckt\s+ramtof_ilo\b", line, re.I) for line in kept):
        raise ValueError("no ramtof_ilo subcircuit in the source")
    return "\n".join(kept) + "\n", dropped


def main():
    text, dropped = strip_wire_estimates(SOURCE.read_text())
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("* written by layout/lvs_netlist.py from cells/ramtof_ilo.spice\n" + text)
    print("wrote %s without %d wire estimates (%s)" % (OUT.relative_to(ROOT), len(dropped), " ".join(dropped)))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit("lvs_netlist: %s" % error)
