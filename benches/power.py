"""Active power at a 1 MS/s stop rate"""
import re
import subprocess

from logic_netlist import WIRE_PER_SINK_FF, add_clock_tree, synthesize
from macro_netlist import compile_logic, logic_shell, macro_core, read_events
from replica import MAX_STEP, filter_ic, locked_vctrl
from spicerun import ROOT, SimulationError, deck, main, report, run

PD_RELEASE_NS = 6.0
BASE_WINDOW_NS = (300.0, 360.0)
STOP_NS = 370.0
STOP_WINDOW_NS = (368.0, 408.0)
STOP_RATE_HZ = 1e6
STATE_CONVERT = 4


def analog_power(env):
    """Supply power of the macro in a locked window, plus one stop's charge at the stop rate."""
    vlock = locked_vctrl(env)
    vvp, _ = compile_logic(env)
    body = "\n".join([
        macro_core(env, PD_RELEASE_NS, [STOP_NS], stop_width_ns=4.0),
        logic_shell(env, vvp),
        filter_ic(vlock),
        ".tran 20p %.1fn 0 %s" % (STOP_WINDOW_NS[1] + 2.0, MAX_STEP),
        ".control",
        "set num_threads=1",
        "save i(vdd) v(ready_mon)",
        "run",
        "meas tran base avg i(vdd) from=%.1fn to=%.1fn" % BASE_WINDOW_NS,
        "meas tran stop_total integ i(vdd) from=%.1fn to=%.1fn" % STOP_WINDOW_NS,
        "let base_uw = -base * %.4f * 1e6" % env["vdd"],
        "let stop_fc = -(stop_total - base * %.4e) * 1e15" % ((STOP_WINDOW_NS[1] - STOP_WINDOW_NS[0]) * 1e-9),
        'echo "base_uw = $&base_uw"',
        'echo "stop_fc = $&stop_fc"',
        ".endc",
    ])
    figures = run(env, "power", deck(env, "* ramtof active power", body, parents=["ramtof_loop", "ramtof_analog"]))
    events = read_events(env["dir"] / "ctrl_events.txt")
    convert = [e[0] for e in events["state"] if e[1] == STATE_CONVERT]
    if not convert or convert[0] > BASE_WINDOW_NS[0]:
        raise SimulationError("READY not up before the power window")
    if len(events["code"]) != 1:
        raise SimulationError("the power run converted %d stops, expected 1" % len(events["code"]))
    for key in ("base_uw", "stop_fc"):
        if key not in figures:
            raise SimulationError("power run printed no %s" % key)
    stop_uw = figures["stop_fc"] * 1e-15 * env["vdd"] * STOP_RATE_HZ * 1e6
    return figures["base_uw"], stop_uw


def logic_power(env):
    """OpenSTA power of the synthesised logic and its clock nets, every net annotated from a
    gate-level run of the workload."""
    netlist, liberty = synthesize(env, env["corner"])
    folder = env["dir"]

    # Buffer each clock port, because OpenSTA counts no switching on a net that a port drives
    text, trees = add_clock_tree(netlist.read_text())
    netlist = folder / "ramtof_ctrl_tree.v"
    netlist.write_text(text)
    loads = ["set_load %.5f [get_nets %s]" % (sinks * WIRE_PER_SINK_FF * 1e-3, net) for net, sinks in trees.values()]
    print("%s: clock nets %s" % (env["corner"], ", ".join("%s %d sinks" % (port, sinks) for port, (_, sinks) in trees.items())), flush=True)

    # Run the workload on the gate netlist, with 300 ps flop delays so that no clock race decides it
    models = liberty.parent.parent / "verilog"
    result = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.3", "-o", "workload.vvp", "-s", "power_workload",
         str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"), str(netlist),
         str(ROOT / "benches" / "power_workload.sv")],
        cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("workload compile failed:\n" + result.stderr[-2000:])
    result = subprocess.run(["vvp", "-n", "workload.vvp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "workload done" not in result.stdout:
        raise SimulationError("workload run failed:\n" + result.stdout[-1000:] + result.stderr[-1000:])
    script = "\n".join([
        "read_liberty %s" % liberty,
        "read_verilog %s" % netlist,
        "link_design ramtof_ctrl",
        "create_clock -name ref -period 4 [get_ports REF]",
        "create_clock -name ck0 -period 4 [get_ports CK0]",
        "create_clock -name ck8 -period 4 [get_ports CK8]",
        "create_clock -name ckr -period 4 [get_ports CKR]",
    ] + loads + [
        "read_vcd -scope power_workload/dut workload.vcd",
        "report_activity_annotation",
        "report_power",
        "exit",
    ])
    (folder / "power.tcl").write_text(script + "\n")
    result = subprocess.run(["sta", "-no_init", "-exit", "power.tcl"], cwd=folder, capture_output=True, text=True)
    (folder / "sta_power.log").write_text(result.stdout + result.stderr)
    return sta_total_uw(result.stdout, result.returncode)


def sta_total_uw(report, returncode=0):
    """Total power from an OpenSTA report, in uW; the activity of nearly every pin must come from the run."""
    match = re.search(r"^Total\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)", report, re.M)
    annotated = re.search(r"^vcd\s+(\d+)\s*$", report, re.M)
    missing = re.search(r"^unannotated\s+(\d+)\s*$", report, re.M)
    if returncode != 0 or not match or not annotated or not missing:
        raise SimulationError("OpenSTA power report unreadable, see sta_power.log")
    annotated, missing = int(annotated.group(1)), int(missing.group(1))
    if missing > 0.02 * (annotated + missing):
        raise SimulationError("only %d of %d pins annotated from the workload" % (annotated, annotated + missing))
    print("power activity annotated on %d of %d pins" % (annotated, annotated + missing), flush=True)
    return float(match.group(4)) * 1e6


def bench(env):
    logic_uw = logic_power(env)
    base_uw, stop_uw = analog_power(env)
    report("analog_locked_mw", base_uw / 1000, "%.4f")
    report("stop_mw", stop_uw / 1000, "%.5f")
    report("logic_mw", logic_uw / 1000, "%.4f")
    report("active_mw", (base_uw + stop_uw + logic_uw) / 1000, "%.4f")


if __name__ == "__main__":
    main(bench)
