"""Timing and leakage look-ups in a Liberty file"""
import re
from pathlib import Path

import numpy as np

LIBRARY = Path("/opt/pdk") / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBERTY = {
    "tt_1v80_25": "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "ss_1v62_m40": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "ff_1v98_105": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}


class LibertyError(ValueError):
    pass


def liberty_path(corner, pdk_root=None):
    """The hd Liberty file of a locked corner, or for another corner the nearest one of its process."""
    import os
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = root / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    if corner in CORNER_LIBERTY:
        path = folder / CORNER_LIBERTY[corner]
    elif corner == os.environ.get("SIGNOFF_CORNER") and os.environ.get("SIGNOFF_PROCESS"):
        path = nearest_liberty(folder, os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_TEMP"]),
                               float(os.environ["SIGNOFF_VDD"]))
    else:
        raise LibertyError("no Liberty file for corner %s" % corner)
    if not path.exists():
        raise LibertyError("Liberty file %s missing" % path)
    return path


def nearest_liberty(folder, process, temp, vdd):
    """The library of the same process nearest in temperature, then in supply."""
    pattern = re.compile(r"sky130_fd_sc_hd__%s_(n?)(\d+)C_(\d)v(\d+)\.lib$" % re.escape(process))
    choices = []
    for path in Path(folder).glob("sky130_fd_sc_hd__%s_*.lib" % process):
        match = pattern.match(path.name)
        if match:
            lib_temp = float(match.group(2)) * (-1 if match.group(1) else 1)
            lib_vdd = float("%s.%s" % (match.group(3), match.group(4)))
            choices.append((abs(lib_temp - temp), abs(lib_vdd - vdd), path))
    if not choices:
        raise LibertyError("no Liberty file for process %s in %s" % (process, folder))
    return min(choices)[2]


def _block(text, start):
    """Return the text of the brace block that opens at or after start."""
    open_at = text.index("{", start)
    depth = 0
    for index in range(open_at, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[open_at + 1:index]
    raise LibertyError("unbalanced braces after offset %d" % start)


def cell_text(text, cell):
    match = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)' % re.escape(cell), text)
    if not match:
        raise LibertyError("cell %s not found" % cell)
    return _block(text, match.end())


def _numbers(field, body):
    match = re.search(r'%s\s*\(\s*"([^"]*)"\s*\)' % field, body)
    if not match:
        raise LibertyError("%s missing" % field)
    try:
        return np.array([float(x) for x in match.group(1).split(",")])
    except ValueError as error:
        raise LibertyError("%s unparsable: %s" % (field, error))


def _table(body, name):
    match = re.search(r'\b%s\s*\(\s*"?[\w]*"?\s*\)' % name, body)
    if not match:
        raise LibertyError("table %s missing" % name)
    table = _block(body, match.end())
    slews = _numbers("index_1", table)
    loads = _numbers("index_2", table)
    rows = re.search(r'values\s*\((.*?)\)\s*;', table, re.S)
    if not rows:
        raise LibertyError("values of %s missing" % name)
    values = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', rows.group(1))]
    values = np.array(values)
    if values.shape != (len(slews), len(loads)):
        raise LibertyError("table %s is %s, index gives %dx%d" % (name, values.shape, len(slews), len(loads)))
    return slews, loads, values


def _interpolate(slews, loads, values, slew, load):
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise LibertyError("point (%g, %g) outside the table" % (slew, load))
    by_load = np.array([np.interp(load, loads, row) for row in values])
    return float(np.interp(slew, slews, by_load))


def arc_delay_ns(text, cell, pin, related, slew_ns, load_pf):
    """Mean of rise and fall delay of one arc at one slew and load."""
    body = cell_text(text, cell)
    match = re.search(r'\bpin\s*\(\s*"?%s"?\s*\)' % re.escape(pin), body)
    if not match:
        raise LibertyError("pin %s of %s not found" % (pin, cell))
    pin_body = _block(body, match.end())
    for timing in re.finditer(r'\btiming\s*\(\s*\)', pin_body):
        arc = _block(pin_body, timing.end())
        if re.search(r'related_pin\s*:\s*"?%s"?\s*;' % re.escape(related), arc):
            rise = _interpolate(*_table(arc, "cell_rise"), slew_ns, load_pf)
            fall = _interpolate(*_table(arc, "cell_fall"), slew_ns, load_pf)
            return 0.5 * (rise + fall)
    raise LibertyError("arc %s -> %s of %s not found" % (related, pin, cell))


def leakage_nw(text, cell):
    """Largest leakage over the cell's states, in the library's power unit."""
    body = cell_text(text, cell)
    states = [float(v) for v in re.findall(r'leakage_power\s*\(\s*\)\s*\{[^}]*?value\s*:\s*"?([-+\d.eE]+)"?', body)]
    if not states:
        match = re.search(r'cell_leakage_power\s*:\s*"?([-+\d.eE]+)"?', body)
        if not match:
            raise LibertyError("no leakage for %s" % cell)
        return float(match.group(1))
    return max(states)
