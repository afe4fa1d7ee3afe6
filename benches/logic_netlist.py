"""Synthesised ramtof_ctrl for the logic bench's gate-level run"""
import subprocess

from liberty import liberty_path
from spicerun import ROOT, SimulationError


def synthesize(env, corner):
    """Map the RTL onto the hd library of one Liberty corner with yosys."""
    liberty = liberty_path(corner)
    netlist = env["dir"] / "ramtof_ctrl_synth.v"
    script = "; ".join([
        "read_slang %s" % (ROOT / "rtl" / "ramtof_ctrl.sv"),
        "synth -top ramtof_ctrl -flatten",
        "dfflibmap -liberty %s" % liberty,
        "abc -liberty %s" % liberty,
        "opt_clean",
        "hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "write_verilog -noattr %s" % netlist,
    ])
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if result.returncode != 0 or not netlist.exists():
        raise SimulationError("yosys failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    print("%s: logic synthesised on %s" % (env["corner"], liberty.name), flush=True)
    return netlist, liberty
