"""Liberty files of the kit's corners and their cell groups"""
import re
from pathlib import Path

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


def block(text, start):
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
    return block(text, match.end())
