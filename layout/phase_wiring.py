# Phase wiring of the extracted core
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "ramtof_ilo.spice"
PHASES = ["PH%d" % k for k in range(16)]
UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    match = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", text)
    if not match:
        raise ValueError("not a capacitance: %s" % text)
    number, suffix = match.groups()
    return float(number) * UNITS.get(suffix[:1].lower(), 1.0)


def wiring(path):
    """Total wiring capacitance of every net in fF, each coupling counted on both nets."""
    totals = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        value = farads(words[3]) * 1e15
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise ValueError("no capacitors in %s" % path)
    return totals


def couplings(path, net):
    """Capacitance of one net to each other net in fF."""
    result = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C") or net not in words[1:3]:
            continue
        other = words[2] if words[1] == net else words[1]
        result[other] = result.get(other, 0.0) + farads(words[3]) * 1e15
    return result


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else NETLIST
    if not path.exists():
        sys.exit("%s missing: run signoff extract signoff/ramtof_ilo.toml ramtof_ilo first" % path)
    totals = wiring(path)
    print("wiring per phase from %s" % path)
    for phase in PHASES:
        complement = PHASES[(PHASES.index(phase) + 8) % 16]
        to_complement = couplings(path, phase).get(complement, 0.0)
        print("%-5s %6.2f fF, %5.2f fF of it to %s" % (phase, totals.get(phase, 0.0), to_complement, complement))
    values = [totals.get(p, 0.0) for p in PHASES]
    print("phases %.2f to %.2f fF, mean %.2f fF" % (min(values), max(values), sum(values) / len(values)))


if __name__ == "__main__":
    main()
