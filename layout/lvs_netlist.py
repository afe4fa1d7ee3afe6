"""LVS netlists of the drawn core and of the two leaf cells that it draws"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["ramtof_ilo", "ramtof_ring_stage", "ramtof_pulse_gen"]
OUT = ROOT / "build" / "lvs"


def strip_wire_estimates(text, cell="ramtof_ilo"):
    """Drop the ideal capacitors, which in a cell of this project are only wire estimates that the
    layout now draws; every other line is kept as it is."""
    kept, dropped = [], []
    for line in text.splitlines():
        if re.match(r"\s*C\w*\s", line, re.I):
            dropped.append(line.split()[0])
        else:
            kept.append(line)
    if not any(re.match(r"\s*\.subckt\s+%s\b" % re.escape(cell), line, re.I) for line in kept):
        raise ValueError("no %s subcircuit in the source" % cell)
    return "\n".join(kept) + "\n", dropped


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        text, dropped = strip_wire_estimates((ROOT / "cells" / (cell + ".spice")).read_text(), cell)
        out = OUT / (cell + ".spice")
        out.write_text("* written by layout/lvs_netlist.py from cells/%s.spice\n" % cell + text)
        print("wrote %s without %d wire estimates (%s)" % (out.relative_to(ROOT), len(dropped), " ".join(dropped)))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit("lvs_netlist: %s" % error)
