import json
import shutil
from pathlib import Path

import pytest

import routed
from liberty import LibertyError
from spicerun import SimulationError

CASES = Path(__file__).parent / "cases"
RUN = CASES / "routed_run"
FIGURES = CASES / "routed.json"


# Hand-written parasitics of the case run: net, total capacitance in pF, driver, loads with ohms
PARASITICS = [
    ("SCKL", 0.012, ("*P", "SCKL", "I"), [("_09_:CLK", 40), ("_10_:CLK", 40), ("_11_:CLK", 60), ("_12_:CLK", 60),
                                          ("stop_toggle\\$_DFF_PP0_:CLK", 80)]),
    ("count_a[1]", 0.006, ("*I", "_06_:Q", "O"), [("_04_:B", 30), ("_10_:D", 120)]),
]


def spef_text():
    """A SPEF of the case run, written when the tests run rather than kept as a file."""
    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "ramtof_ctrl"', '*DATE "none"', '*VENDOR "none"',
             '*PROGRAM "hand-written case"', '*VERSION "1"', '*DESIGN_FLOW "NONE"', "*DIVIDER /", "*DELIMITER :",
             "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    for net, cap, (kind, driver, direction), loads in PARASITICS:
        lines += ["*D_NET %s %g" % (net, cap), "*CONN", "%s %s %s" % (kind, driver, direction)]
        lines += ["*I %s I" % pin for pin, _ in loads]
        lines += ["*CAP", "1 %s %g" % (driver, cap), "*RES"]
        lines += ["%d %s %s %d" % (k, driver, pin, ohms) for k, (pin, ohms) in enumerate(loads, 1)]
        lines += ["*END", ""]
    return "\n".join(lines)


@pytest.fixture
def run(tmp_path):
    """The case run, with its parasitics beside the netlist."""
    folder = tmp_path / "case_run"
    shutil.copytree(RUN, folder)
    (folder / "6_final.spef").write_text(spef_text())
    return folder


@pytest.fixture
def netlist():
    return routed.Netlist((RUN / "6_final.v").read_text())


@pytest.fixture
def library():
    return routed.LibertyCells(CASES / "tiny.lib")


def checks(*paths):
    return json.dumps({"checks": list(paths)})


def path(endpoint, launch_ns, clock_ns, data_ns, capture_ns=0.0, margin_ns=0.1, edge_ns=0.0):
    """An OpenSTA JSON path: clock port at the edge, launch clock pin, data, capture clock pin."""
    return {
        "endpoint": endpoint,
        "source_clock_path": [{"pin": "CK0", "arrival": edge_ns * 1e-9}, {"pin": "f/CLK", "arrival": (edge_ns + clock_ns) * 1e-9}],
        "target_clock_path": [{"pin": "SCKL", "arrival": 0.0}, {"pin": "c/CLK", "arrival": capture_ns * 1e-9}],
        "data_arrival_time": (edge_ns + launch_ns) * 1e-9,
        "margin": margin_ns * 1e-9,
    }


# Netlist and run folder

def test_netlist_ports_cells_and_registers(netlist):
    assert ("output", "[1:0]", "CODE") in netlist.ports
    assert routed.output_bits(netlist) == ["ARM", "READY", "CODE[1]", "CODE[0]"]
    assert len(netlist.cells) == 26
    # Counter A is found by its Q nets, counter B by the flops' own names
    assert sorted(netlist.flops_of("count_a")) == ["_05_", "_06_"]
    assert len(netlist.flops_of("count_b")) == 2
    assert len(netlist.flops_of("captured_b")) == 2
    with pytest.raises(SimulationError):
        netlist.flops_of("count_c")
    with pytest.raises(SimulationError):
        routed.Netlist("module other (A); input A; endmodule")


def test_placed_design_adds_taps_fill_and_decaps(netlist):
    assert netlist.add_placed((RUN / "6_final.def").read_text()) == 6
    assert sum(1 for cell, _, _ in netlist.cells if routed.PHYSICAL.match(cell)) == 5
    short = (RUN / "6_final.def").read_text().replace("    - _17_ sky130_fd_sc_hd__and2_1", "    - _99_ sky130_fd_sc_hd__and2_1")
    with pytest.raises(SimulationError):
        routed.Netlist((RUN / "6_final.v").read_text()).add_placed(short)
    with pytest.raises(SimulationError):
        routed.Netlist((RUN / "6_final.v").read_text()).add_placed(short.replace("COMPONENTS 32", "COMPONENTS 33"))


def test_run_files_from_the_listing(tmp_path, run):
    files = routed.run_files(run)
    assert files["netlist"].name == "6_final.v" and files["def"].name == "6_final.def"
    assert {name: spef.name for name, spef in files["spef"].items()} == {"nominal": "6_final.spef"}
    with pytest.raises(SimulationError):
        routed.run_files(tmp_path)
    shutil.copytree(run, tmp_path / "run")
    listing = tmp_path / "run" / "flow_outputs.json"
    for text in ('{"netlist": "6_final.v"}', '{"netlist": "6_final.v", "spef": ["6_final.spef"]}',
                 '{"netlist": "6_final.v", "spef": "gone.spef"}', '{"netlist": '):
        listing.write_text(text)
        with pytest.raises(SimulationError):
            routed.run_files(tmp_path / "run")
    # Without a DEF in the listing, the one beside the netlist is taken
    listing.write_text('{"netlist": "6_final.v", "spef": "6_final.spef"}')
    assert routed.run_files(tmp_path / "run")["def"] == tmp_path / "run" / "6_final.def"
    (tmp_path / "run" / "6_final.def").unlink()
    with pytest.raises(SimulationError):
        routed.run_files(tmp_path / "run")


def test_each_liberty_corner_takes_its_extraction():
    files = {"spef": {"slow": Path("slow.spef"), "fast": Path("fast.spef")}}
    pick = lambda name: routed.spef_for(files, "/lib/sky130_fd_sc_hd__%s.lib" % name).name
    assert pick("ss_n40C_1v60") == "slow.spef" and pick("ss_100C_1v60") == "slow.spef"
    assert pick("ff_100C_1v95") == "fast.spef" and pick("tt_025C_1v80") == "slow.spef"
    files["spef"]["nominal"] = Path("nominal.spef")
    assert pick("tt_025C_1v80") == "nominal.spef"
    assert routed.spef_for({"spef": {"nominal": Path("one.spef")}}, "/lib/sky130_fd_sc_hd__ff_100C_1v95.lib").name == "one.spef"
    with pytest.raises(SimulationError):
        routed.spef_for({"spef": {"slow": Path("s"), "typical": Path("t")}}, "/lib/sky130_fd_sc_hd__ff_100C_1v95.lib")


# OpenSTA reports

LATENCY = """Clock ck0
rise -> rise
    min     max
 0.0000  0.0000 source latency
 0.2679         network latency a/CLK
         0.3128 network latency b/CLK
---------------
 0.2679  0.3128 latency
         0.0449 skew

fall -> fall
    min     max
 0.0000  0.0000 source latency
 0.2600         network latency a/CLK
         0.3000 network latency b/CLK
---------------
 0.2600  0.3000 latency
         0.0400 skew


Clock sckl
rise -> rise
    min     max
 0.2776  0.3203 latency
"""


def test_latency_takes_extremes_over_edges():
    trees = routed.read_latency(LATENCY)
    assert trees == {"CK0": {"min": 0.26, "max": 0.3128}, "SCKL": {"min": 0.2776, "max": 0.3203}}
    with pytest.raises(SimulationError):
        routed.read_latency(LATENCY.replace(" 0.2600  0.3000 latency", " 0.2600  0.3000 latncy"))
    with pytest.raises(SimulationError):
        routed.read_latency("no clocks here")


def test_counter_paths_split_clock_data_and_setup():
    longest = routed.read_checks(checks(path("c0/D", 0.75, 0.30, 0, 0.28, 0.11), path("c1/D", 0.70, 0.27, 0, 0.29, 0.12)), "setup")
    shortest = routed.read_checks(checks(path("c0/D", 0.60, 0.30, 0, 0.28, -0.03), path("c1/D", 0.55, 0.27, 0, 0.29, -0.03)), "hold")
    figures = routed.counter_timing(longest, shortest, 2)
    assert figures["clock_ns"] == {"min": 0.27, "max": 0.3}
    assert figures["data_ns"]["max"] == pytest.approx(0.45)
    assert figures["data_ns"]["min"] == pytest.approx(0.28)
    assert figures["setup_ns"] == pytest.approx(0.12)
    assert figures["capture_clock_ns"] == {"min": 0.28, "max": 0.29}
    with pytest.raises(SimulationError):
        routed.counter_timing(longest[:1], shortest, 2)


def test_output_delay_counts_from_the_launching_edge():
    # A path launched on REF falling (2 ns) counts from that edge
    paths = [path("READY", 1.4, 0.8, 0), path("ARM", 1.1, 0.8, 0, edge_ns=2.0), path("ARM", 0.9, 0.8, 0)]
    assert routed.output_delays(paths, ["READY", "ARM"]) == {"READY": 1.4, "ARM": 1.1}
    with pytest.raises(SimulationError):
        routed.output_delays(paths, ["READY", "ARM", "EN"])


def test_unreadable_sta_report_fails():
    for text in ("", "Error: no design", '{"checks": []}', '{"paths": [1]}'):
        with pytest.raises(SimulationError):
            routed.read_checks(text, "counter A setup")
    with pytest.raises(SimulationError):
        routed.read_report(Path("/nonexistent/latency.txt"))


POWER = (CASES / "sta_power.txt").read_text()


def test_power_total_needs_the_workload_activity():
    total, annotated, pins = routed.sta_power(POWER)
    assert total == pytest.approx(1000.0) and annotated == pins
    assert routed.sta_power(POWER.replace("1.00e-03 100.0%", "2.00e-03 100.0%"))[0] == pytest.approx(2000.0)
    guessed = POWER.replace("vcd          1666", "vcd            44").replace("unannotated     0", "unannotated  1622")
    with pytest.raises(SimulationError):
        routed.sta_power(guessed)
    with pytest.raises(SimulationError):
        routed.sta_power(POWER.replace("Total   ", "Totl   "))
    with pytest.raises(SimulationError):
        routed.sta_power(POWER, returncode=1)


# Leakage in the power-down state

def test_known_state_picks_its_group(library):
    assert library.voltage == 1.95
    assert library.leakage_nw("tiny_nand", {"A": "1", "B": "1"}) == (16.0, True)
    assert library.leakage_nw("tiny_nand", {"A": "0", "B": "1"}) == (2.0, True)
    assert library.leakage_nw("tiny_dff", {"CLK": "0", "D": "1", "Q": "0"}) == (20.0, True)
    assert library.leakage_nw("tiny_dff", {"CLK": "1", "D": "x", "Q": "x"}) == (25.0, False)
    assert library.leakage_nw("tiny_decap", {}) == (0.5, True)
    assert library.leakage_nw("tiny_partial", {"A": "0"}) == (5.0, True)


def test_unknown_pin_takes_its_worst_value(library):
    assert library.leakage_nw("tiny_nand", {"A": "0", "B": "x"}) == (2.0, False)
    assert library.leakage_nw("tiny_nand", {"A": "x", "B": "x"}) == (16.0, False)
    assert library.leakage_nw("tiny_dff", {"CLK": "0", "D": "x", "Q": "0"}) == (30.0, False)
    assert library.leakage_nw("tiny_nand", {}) == (16.0, False)


def test_leakage_view_missing_fails(library, tmp_path):
    with pytest.raises(LibertyError):
        library.leakage_nw("broken_cell", {"A": "0"})
    with pytest.raises(LibertyError):
        library.leakage_nw("nokit_nand", {})
    (tmp_path / "unitless.lib").write_text((CASES / "tiny.lib").read_text().replace('"1nW"', '"1pW"'))
    with pytest.raises(LibertyError):
        routed.LibertyCells(tmp_path / "unitless.lib")
    with pytest.raises(LibertyError):
        routed.may_hold("A ^ B", {"A": "1"})


def test_power_down_state_is_read_strictly():
    state = routed.read_pd_state("a A 1\na Y 0\nb CLK 0\nb Q x\nb D z\n", ["a", "b"])
    assert state == {"a": {"A": "1", "Y": "0"}, "b": {"CLK": "0", "Q": "x", "D": "x"}}
    with pytest.raises(SimulationError):
        routed.read_pd_state("a A 1\n", ["a", "b"])
    with pytest.raises(SimulationError):
        routed.read_pd_state("a A 1\nb Q maybe\n", ["a", "b"])


def test_power_down_bench_names_every_input_level(netlist):
    text = routed.pd_bench(netlist, {"sky130_fd_sc_hd__inv_1": ["A", "Y"]})
    assert "reg [1:0] SQ = {2{1'bx}};" in text and "reg  REF = {1{1'b0}};" in text
    assert "#1000 PD = 1'b1;" in text
    assert '$fdisplay(out, "_01_ A %b", dut._01_.A);' in text
    with pytest.raises(SimulationError):
        routed.pd_bench(netlist, {}, inputs={"REF": "0", "PD": "1"})


def test_summary_counts_physical_cells_apart(netlist, library):
    netlist.add_placed((RUN / "6_final.def").read_text())

    class Flat:
        voltage = 1.95

        def leakage_nw(self, cell, levels):
            return 2.0, bool(levels)

    summary = routed.leakage_summary(netlist, {"_01_": {"A": "1", "Y": "0"}}, Flat())
    assert summary["cells"] == 27 and summary["physical"] == 5 and summary["flops"] == 12
    assert summary["nw"] == pytest.approx(54.0)
    assert summary["unknown_state"] == 26
    assert summary["by_type"]["tapvpwrvgnd_1"] == {"count": 2, "nw": 0.0}


# Generator output and its check

def test_check_ignores_the_command_only():
    old = json.loads(FIGURES.read_text())
    new = json.loads(FIGURES.read_text())
    new["command"] = "python3 benches/routed.py elsewhere --write"
    assert routed.differences(old, new) == []
    new["timing"]["tt_025C_1v80"]["sckl_to_arm_ns"] = 1.7
    del new["power"]["pins"]
    assert routed.differences(old, new) == ["power.pins", "timing.tt_025C_1v80.sckl_to_arm_ns"]


def test_check_mode_fails_on_a_missing_or_other_file(tmp_path, run, monkeypatch, capsys):
    monkeypatch.setattr(routed, "generate", lambda folder, work: json.loads(FIGURES.read_text()))
    assert routed.main([str(run), "--check", "--out", str(FIGURES)]) == 0
    changed = json.loads(FIGURES.read_text())
    changed["power"]["logic_uw"] = 451.0
    (tmp_path / "routed.json").write_text(json.dumps(changed))
    assert routed.main([str(run), "--check", "--out", str(tmp_path / "routed.json")]) == 1
    assert "power.logic_uw" in capsys.readouterr().err
    assert routed.main([str(run), "--check", "--out", str(tmp_path / "none.json")]) == 1


def test_routed_case_runs_through_sta_and_icarus(netlist, tmp_path, run):
    """The hand-written run at the tt Liberty: clock trees, counter paths, outputs and the
    power-down state from a gate-level run."""
    files = routed.run_files(run)
    liberty = routed.liberty_path("tt_1v80_25")
    (tmp_path / "timing").mkdir()
    timing = routed.corner_timing(files, netlist, liberty, tmp_path / "timing")
    # SCKL's extracted net gives the capture flops a later clock than the launch flops
    assert timing["counters"]["A"]["capture_clock_ns"]["min"] > timing["counters"]["A"]["clock_ns"]["max"]
    assert 0.1 < timing["counters"]["A"]["data_ns"]["max"] < 1.0
    assert set(timing["outputs_ns"]) == {"ARM", "READY", "CODE[1]", "CODE[0]"}
    assert timing["sckl_to_arm_ns"] > 0

    netlist.add_placed(files["def"].read_text())
    (tmp_path / "pd").mkdir()
    down = routed.pd_leakage(files, netlist, tmp_path / "pd", liberty.parent)
    fast = down["leakage"]["ff_100C_1v95"]
    assert fast["cells"] == 27 and fast["physical"] == 5 and fast["flops"] == 12
    # The flops with a clear and the gates they drive are known; the counters are not
    assert fast["unknown_state"] < fast["cells"]
    state = (tmp_path / "pd" / "pd_state.txt").read_text()
    assert "ready$_DFF_PP0_ RESET_B 0" in state and "_05_ Q x" in state


# Readers for the benches

def test_readers_take_the_corner_liberty():
    paths = routed.counter_paths_ns("tt_1v80_25", FIGURES)
    assert paths == pytest.approx({"ck0_tree": 0.27, "ck8_tree": 0.25, "count_to_setup": 0.6, "sckl_tree": 0.28})
    assert routed.counter_delays_ps("tt_1v80_25", FIGURES) == {"ck0": 590, "ck8": 570, "sckl": 280}
    assert routed.output_delay_ps("tt_1v80_25", FIGURES) == 1600
    assert routed.leakage("ff_1v98_105", FIGURES)["nw"] == 3900.0
    assert routed.logic_power_uw("tt_1v80_25", FIGURES) == 450.0


def test_missing_corner_fails():
    with pytest.raises(SimulationError, match="ss_1v62_m40"):
        routed.counter_delays_ps("ss_1v62_m40", FIGURES)
    with pytest.raises(SimulationError):
        routed.output_delay_ps("ff_1v98_105", FIGURES)
    with pytest.raises(SimulationError):
        routed.leakage("tt_1v80_25", FIGURES)
    with pytest.raises(SimulationError):
        routed.logic_power_uw("ff_1v98_105", FIGURES)
    with pytest.raises(LibertyError):
        routed.counter_delays_ps("nokit_1v80_25", FIGURES)


def test_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        routed.counter_delays_ps("tt_1v80_25", tmp_path / "routed.json")
    (tmp_path / "routed.json").write_text('{"timing": {')
    with pytest.raises(SimulationError, match="unreadable"):
        routed.leakage("ff_1v98_105", tmp_path / "routed.json")
    (tmp_path / "routed.json").write_text('{"timing": {}}')
    with pytest.raises(SimulationError):
        routed.logic_power_uw("tt_1v80_25", tmp_path / "routed.json")


def test_counter_before_the_stop_pulse_fails(tmp_path):
    figures = json.loads(FIGURES.read_text())
    for counter in ("A", "B"):
        figures["timing"]["tt_025C_1v80"]["counters"][counter]["capture_clock_ns"]["min"] = 2.0
    (tmp_path / "routed.json").write_text(json.dumps(figures))
    with pytest.raises(SimulationError):
        routed.counter_delays_ps("tt_1v80_25", tmp_path / "routed.json")


def test_cosim_wrapper_takes_the_routed_counter_delays(tmp_path, monkeypatch, capsys):
    import macro_netlist
    monkeypatch.setattr(routed, "ROUTED_JSON", FIGURES)
    vvp, delays = macro_netlist.compile_logic({"corner": "tt_1v80_25", "dir": tmp_path}, top="macro_cosim",
                                              sources=("macro_cosim.sv",), parameters=[("macro_cosim.CODES", 3)])
    assert vvp.exists() and delays == {"ck0": 590, "ck8": 570, "sckl": 280}
    assert "590 and 570 ps" in capsys.readouterr().out
    shell = macro_netlist.logic_shell({"corner": "tt_1v80_25", "vdd": 1.8}, vvp)
    assert "delay=1.6e-09" in shell
    with pytest.raises(SimulationError):
        macro_netlist.compile_logic({"corner": "ss_1v62_m40", "dir": tmp_path})


def test_power_down_levels_are_held_to_the_routed_state():
    import pd
    figures = {"%s_%s_v" % (name.lower(), end): 0.0 for name in pd.LEVELS for end in ("min", "max")}
    figures.update(pd_min_v=1.98, pd_max_v=1.98)
    inputs = {"REF": "0", "PD": "1", "CK0": "0", "CK8": "0", "CKR": "0", "SCKL": "0", "LOCK": "0", "SQ": "x"}
    pd.check_levels(figures, inputs, 1.98)
    with pytest.raises(SimulationError):
        pd.check_levels(dict(figures, ck0_max_v=1.9), inputs, 1.98)
    with pytest.raises(SimulationError):
        pd.check_levels({k: v for k, v in figures.items() if not k.startswith("lock")}, inputs, 1.98)
    with pytest.raises(SimulationError):
        pd.check_levels(figures, {k: v for k, v in inputs.items() if k != "SQ"}, 1.98)
