# ------------------------------------------------------------------
# test_macro_timing.py    tests of the macro Liberty, model and stand-in
# ------------------------------------------------------------------

import dataclasses
import json
import pathlib
import shutil

import pytest

from agate.characterizer import liberty as leaf
from agate.macro import characterize, liberty, standin, verilog
from agate.macro.characterize import (INPUTS, ROWS, Edge, MacroCharError, Window, every_arc,
                                      plan, read_grid)

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases" / "macro_timing"

TT = "tt_025C_0v50"
SS = "ss_n40C_0v50"


# ==================================================================
# Synthetic runs
# ==================================================================

def base_ns(grid):
    return 1000.0 if grid.corner.process == "tt" else 100000.0


def made_up(grid, edge, slew, load):
    # Delay grows with the row, the slew and the load; rising outputs
    # are 50 ns slower, so a swapped edge shows
    delay = base_ns(grid) + 3 * edge.row + 0.5 * slew + 2 * load + (50 if edge.rises else 0)
    transition = base_ns(grid) / 10 + load + (7 if edge.rises else 0)
    return delay, transition


def synthetic_raw(name):
    grid = read_grid(name)
    jobs = []
    for job in plan(grid):
        edges = []
        for slew, load in job.points:
            for item in job.windows:
                for edge in item.edges:
                    delay, transition = made_up(grid, edge, slew, load)
                    edges.append({"pin": edge.pin, "row": edge.row, "rising": edge.rising,
                                  "out": "rise" if edge.rises else "fall",
                                  "slew_ns": slew, "load_ff": load,
                                  "delay_ns": delay, "transition_ns": transition,
                                  "supply_fc": 80.0, "enable": item.enable,
                                  "leakage_na": 0.2 if item.enable else 0.4,
                                  "rising_rows": sum(one.rises for one in item.edges),
                                  "capacitance_ff": 4.0 if edge.pin == "en_n" else 6.0})
        jobs.append({"job": job.name, "seconds": 1.0, "windows": len(job.windows),
                     "edges": edges})
    return {"corner": name, "seconds": 1.0, "slews_ns": list(grid.slews_ns),
            "loads_ff": list(grid.loads_ff), "window_ns": grid.window_ns,
            "reference_row": characterize.REFERENCE_ROW, "netlist": "synthetic",
            "jobs": jobs}


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("macro_lib")
    for name in (TT, SS):
        (folder / f"{characterize.MACRO}_{name}.json").write_text(json.dumps(synthetic_raw(name)))
    lef = ROOT / "lef" / f"{characterize.MACRO}.lef"
    assert liberty.main([TT, SS, "--raw", str(folder), "--lef", str(lef),
                         "--out", str(folder)]) == 0
    return folder


def cell_of(folder, name):
    return verilog.read_library(folder / f"{characterize.MACRO}_{name}.lib")


# ==================================================================
# Grid and schedules
# ==================================================================

def test_grid_centre_is_the_verilog_slew_and_first_load():
    grid = read_grid(TT)
    assert grid.centre == (90.0, 20.0)
    assert read_grid(SS).centre == (9000.0, 20.0)


def write_grid(tmp_path, slews, window, loads="[20, 64]"):
    path = tmp_path / "grid.toml"
    path.write_text(f"loads_ff = {loads}\n[{TT}]\nslews_ns = {slews}\nwindow_ns = {window}\n")
    return path


def test_grid_window_just_short_of_four_ramps_is_refused(tmp_path):
    # 270 ns slew is a 450 ns ramp
    assert read_grid(TT, write_grid(tmp_path, "[30, 90, 270]", 1800)).window_ns == 1800
    with pytest.raises(MacroCharError, match="four ramps"):
        read_grid(TT, write_grid(tmp_path, "[30, 90, 270]", 1799))


def test_grid_of_other_shapes_or_centres_is_refused(tmp_path):
    with pytest.raises(MacroCharError, match="3 slews by 2 loads"):
        read_grid(TT, write_grid(tmp_path, "[30, 90, 270, 810]", 6000))
    with pytest.raises(MacroCharError, match="3 slews by 2 loads"):
        read_grid(TT, write_grid(tmp_path, "[30, 90, 270]", 6000, "[6, 20, 64]"))
    with pytest.raises(MacroCharError, match="verilog_slew_ns"):
        read_grid(TT, write_grid(tmp_path, "[30, 60, 270]", 6000))


def test_grid_of_unknown_corner_or_garbled_file_is_refused(tmp_path):
    with pytest.raises(MacroCharError, match="nokit"):
        read_grid("nokit_025C_0v50")
    path = tmp_path / "grid.toml"
    path.write_text("loads_ff = [20, 64\n")
    with pytest.raises(MacroCharError):
        read_grid(TT, path)
    with pytest.raises(MacroCharError):
        read_grid(TT, tmp_path / "missing.toml")


def test_plan_times_every_arc_edge_once_at_the_centre():
    grid = read_grid(TT)
    seen = []
    for job in plan(grid):
        if grid.centre in job.points:
            for item in job.windows:
                seen += [(edge.pin, edge.row, edge.rises) for edge in item.edges]
    assert len(seen) == len(set(seen)) == 2 * len(every_arc()) == 896


def test_plan_gives_each_class_its_whole_grid_on_the_reference_row():
    grid = read_grid(SS)
    for pin in INPUTS:
        job = next(job for job in plan(grid) if job.name == f"grid_{characterize.node(pin)}")
        assert set(job.points) | {grid.centre} == set(grid.points)
        rows = {edge.row for item in job.windows for edge in item.edges if edge.pin == pin}
        assert characterize.REFERENCE_ROW in rows


def test_address_step_of_two_bits_is_refused():
    assert len(characterize.address_windows([(5, 4)])[0].edges) == 2
    with pytest.raises(MacroCharError, match="not one bit"):
        characterize.address_windows([(5, 6)])


def test_address_toggle_raises_the_row_left_and_lowers_the_row_reached():
    window = characterize.address_windows([(33, 32)])[0]
    assert window.pin == "addr[0]" and not window.rising
    assert {(edge.row, edge.rises) for edge in window.edges} == {(33, True), (32, False)}


def test_senses_follow_the_row_address():
    assert characterize.sense("addr[0]", 33) == "negative_unate"
    assert characterize.sense("addr[1]", 33) == "positive_unate"
    assert characterize.sense("en_n", 0) == "positive_unate"


# ==================================================================
# ngspice output
# ==================================================================

def test_parse_reads_every_kind_of_line():
    text = ("AGATE_WINDOW 0 1 -1e-14 2e-15 -2e-10\n"
            "AGATE_EDGE 0 1 33 1e-06 1e-07\n"
            "AGATE_LEVELS 0 1 " + " ".join(["0.5"] * ROWS) + "\n")
    windows, edges, levels = characterize.parse_output(text, "case")
    assert windows[(0, 1)] == (-1e-14, 2e-15, -2e-10)
    assert edges[(0, 1, 33)] == (1e-06, 1e-07)
    assert len(levels[(0, 1)]) == ROWS


@pytest.mark.parametrize("line", ["AGATE_EDGE 0 1 33 1e-06",
                                  "AGATE_EDGE 0 1 33 1e-06 nan",
                                  "AGATE_WINDOW 0 1 x 2e-15 -2e-10",
                                  "AGATE_WINDOW 0 1 -1e-14 2e-15",
                                  "AGATE_LEAK 9 1 2e-10",
                                  "AGATE_LEVELS 0 1 0.5",
                                  "AGATE_OTHER 1",
                                  "Error: no such vector v(wl_n_3)"])
def test_parse_refuses_a_short_garbled_or_failed_line(line):
    with pytest.raises(MacroCharError):
        characterize.parse_output(line + "\n", "case")


def settled_parse(job, grid, shift_row=None, shift=0.0):
    vdd = grid.corner.vdd
    windows, edges, levels = {}, {}, {}
    for index, item in enumerate(job.windows):
        address = item.change if item.change is not None else item.address
        want = characterize.expected_levels(address, item.enable)
        level = [vdd * bit for bit in want]
        if shift_row is not None:
            level[shift_row] += shift
        levels[(0, index)] = tuple(level)
        windows[(0, index)] = (-20e-15, 3e-15, -1e-10)
        for edge in item.edges:
            edges[(0, index, edge.row)] = (1e-6, 1e-7)
    return windows, edges, levels


def test_judge_refuses_a_window_just_past_one_percent_of_vdd():
    grid = read_grid(TT)
    job = characterize.Job("case", TT, 45, 0, tuple(standin.windows()), (grid.centre,))
    assert len(characterize.judge_job(job, grid, settled_parse(job, grid, 0, 0.0049), "c")) == 14
    with pytest.raises(MacroCharError, match=r"wl_n\[0\] is at"):
        characterize.judge_job(job, grid, settled_parse(job, grid, 0, 0.0051), "c")


def test_judge_refuses_an_edge_that_was_not_printed():
    grid = read_grid(TT)
    job = characterize.Job("case", TT, 45, 0, tuple(standin.windows()), (grid.centre,))
    parsed = settled_parse(job, grid)
    del parsed[1][(0, 0, 45)]
    with pytest.raises(MacroCharError, match="was not printed"):
        characterize.judge_job(job, grid, parsed, "c")


def test_energy_by_hand():
    # 80 fC at 0.5 V is 40 fJ; leakage 0.2 nA for 6 us at 0.5 V is 0.6 fJ;
    # 20 fF at 0.5 V squared is 5 fJ
    grid = read_grid(TT)
    edge = {"supply_fc": 80.0, "leakage_na": 0.2, "rising_rows": 1, "load_ff": 20.0}
    assert characterize.energy(grid, edge) == pytest.approx(34.4)
    assert characterize.energy(grid, {**edge, "rising_rows": 0}) == pytest.approx(39.4)


def test_leakage_is_the_mean_of_settled_windows_by_en_n():
    # 0.2 nA with en_n high and 0.4 nA low, at 0.5 V
    summary = characterize.summarise(read_grid(TT), synthetic_raw(TT))
    assert summary["leakage_nw"] == {"en_n": pytest.approx(0.1), "!en_n": pytest.approx(0.2)}


def test_a_window_ending_with_no_supply_current_is_refused():
    raw = synthetic_raw(TT)
    for job in raw["jobs"]:
        for edge in job["edges"]:
            if edge["enable"] == 1:
                edge["leakage_na"] = -0.01
    with pytest.raises(MacroCharError, match="en_n 1 ends drawing"):
        characterize.summarise(read_grid(TT), raw)


# ==================================================================
# Tables
# ==================================================================

def test_scaled_entries_by_hand():
    grid = read_grid(TT)
    raw = synthetic_raw(TT)
    edges = [{**edge, "energy_fj": 10.0 + edge["row"]} for job in raw["jobs"]
             for edge in job["edges"]]
    tables = characterize.build_tables(grid, edges)
    # Row 0 sits 99 ns below row 33 in the made-up delays, at every point
    made = tables[("addr[0]", 0, "rise")]
    assert made["delay_ns"][2][1] == pytest.approx(1000 + 0 + 135 + 128 + 50)
    # Energy of row 0 is 10 against 43 at the reference, so it scales by 10/43
    assert made["energy_fj"][0][0] == pytest.approx(43.0 * 10 / 43)


def test_a_missing_or_doubled_centre_arc_is_refused():
    grid = read_grid(TT)
    edges = [edge for job in synthetic_raw(TT)["jobs"] for edge in job["edges"]]
    centre = [edge for edge in edges if (edge["slew_ns"], edge["load_ff"]) == grid.centre]
    with pytest.raises(MacroCharError, match="was not timed"):
        characterize.centre_figures(grid, [edge for edge in edges if edge is not centre[0]])
    with pytest.raises(MacroCharError, match="timed twice"):
        characterize.centre_figures(grid, edges + [centre[0]])


def test_class_without_a_grid_point_is_refused():
    grid = read_grid(TT)
    edges = [edge for job in synthetic_raw(TT)["jobs"] for edge in job["edges"]
             if not (edge["pin"] == "en_n" and edge["slew_ns"] == 270.0)]
    with pytest.raises(MacroCharError, match="class en_n"):
        characterize.class_tables(grid, edges)


# ==================================================================
# Liberty
# ==================================================================

def test_function_of_rows():
    assert liberty.function(0) == ("!(!en_n & !addr[5] & !addr[4] & !addr[3] & !addr[2] "
                                   "& !addr[1] & !addr[0])")
    assert liberty.function(33) == ("!(!en_n & addr[5] & !addr[4] & !addr[3] & !addr[2] "
                                    "& !addr[1] & addr[0])")


def test_library_holds_the_centre_entry_of_each_edge(libraries):
    cell, templates = cell_of(libraries, TT)
    grid = read_grid(TT)
    for pin, row in (("addr[3]", 17), ("en_n", 63)):
        for out, rises in (("rise", True), ("fall", False)):
            edge = Edge(pin, True, row, rises)
            delay, transition = made_up(grid, edge, *grid.centre)
            assert verilog.entry(cell, templates, row, pin, f"cell_{out}", 90, 0.02,
                                 "case") == pytest.approx(delay, rel=1e-5)
            assert verilog.entry(cell, templates, row, pin, f"{out}_transition", 90, 0.02,
                                 "case") == pytest.approx(transition, rel=1e-5)


def test_library_is_read_by_opensta_and_yosys(libraries, tmp_path):
    for name in (TT, SS):
        path = libraries / f"{characterize.MACRO}_{name}.lib"
        standin.read_with_opensta(path, tmp_path)
        standin.read_with_yosys(path)


def test_library_header_names_the_scaled_entries(libraries):
    text = (libraries / f"{characterize.MACRO}_{SS}.lib").read_text()
    assert "moved by the arc's own offset" in text
    assert "en_n to wl_n[63] rise delay" in text


def direct_case(delay_factor):
    # The direct job's edges moved off their made-up figures
    raw = synthetic_raw(SS)
    for job in raw["jobs"]:
        if job["job"] == "direct_en_n_63":
            for edge in job["edges"]:
                edge["delay_ns"] *= delay_factor
    grid = read_grid(SS)
    return grid, raw, characterize.summarise(grid, raw)["tables"]


def test_scaled_entry_just_past_five_percent_of_its_direct_run_is_refused():
    # The made-up delays are exactly additive, so the moved entry equals
    # the direct run until the run is shifted
    assert liberty.direct_lines(*direct_case(1 / 1.0499))
    with pytest.raises(MacroCharError, match="more than 5%"):
        liberty.direct_lines(*direct_case(1 / 1.0501))
    with pytest.raises(MacroCharError, match="more than 5%"):
        liberty.direct_lines(*direct_case(1 / 0.9499))


def test_missing_or_garbled_raw_run_is_refused(tmp_path):
    with pytest.raises(MacroCharError, match="missing"):
        liberty.read_raw(tmp_path / "none.json")
    path = tmp_path / "bad.json"
    path.write_text("{\"corner\": ")
    with pytest.raises(MacroCharError, match="JSON"):
        liberty.read_raw(path)
    path.write_text("{\"corner\": \"tt\"}")
    with pytest.raises(MacroCharError, match="no jobs"):
        liberty.read_raw(path)


def test_raw_run_on_another_grid_is_refused():
    raw = synthetic_raw(TT)
    raw["slews_ns"] = [30, 90, 810]
    with pytest.raises(MacroCharError, match="another grid"):
        liberty.check_grid(read_grid(TT), raw, "case")


# ==================================================================
# Verilog
# ==================================================================

def test_model_delays_are_tt_typ_and_ss_max_in_rise_fall_order(libraries):
    text = verilog.build(ROOT / verilog.SOURCE, libraries)
    assert text.startswith("// Generated by agate.macro.verilog")
    tt, ss = read_grid(TT), read_grid(SS)
    rise = made_up(tt, Edge("en_n", True, 5, True), *tt.centre)[0]
    fall = made_up(tt, Edge("en_n", False, 5, False), *tt.centre)[0]
    slow = made_up(ss, Edge("en_n", True, 5, True), *ss.centre)[0]
    line = next(line for line in text.splitlines() if "(en_n => wl_n[5])" in line)
    assert line.strip() == (f"(en_n => wl_n[5]) = ({rise:.3f}:{rise:.3f}:{slow:.3f}, "
                            f"{fall:.3f}:{fall:.3f}:"
                            f"{made_up(ss, Edge('en_n', False, 5, False), *ss.centre)[0]:.3f});")
    assert text.count(" => wl_n[") == 448


def test_model_compiles_in_icarus(libraries, tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on the PATH")
    path = tmp_path / "model.v"
    path.write_text(verilog.build(ROOT / verilog.SOURCE, libraries))
    import subprocess
    done = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "model.vvp"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_model_refuses_a_missing_library_or_source(libraries, tmp_path):
    with pytest.raises(MacroCharError, match="missing"):
        verilog.build(ROOT / verilog.SOURCE, tmp_path)
    with pytest.raises(MacroCharError, match="missing"):
        verilog.build(tmp_path / "none.v", libraries)


def test_model_refuses_an_entry_off_the_grid(libraries):
    cell, templates = cell_of(libraries, TT)
    with pytest.raises(MacroCharError, match="no index point"):
        verilog.entry(cell, templates, 0, "en_n", "cell_rise", 100, 0.02, "case")


def test_model_refuses_a_source_with_two_modules():
    with pytest.raises(MacroCharError, match="exactly one module"):
        verilog.model("module a; endmodule\nmodule b; endmodule\n", {}, {}, 20, "case")


# ==================================================================
# Stand-in
# ==================================================================

def test_standin_walk_toggles_each_class_once():
    found = standin.windows()
    assert [item.pin for item in found] == [f"addr[{bit}]" for bit in range(6)] + ["en_n"] * 2
    assert {edge.rises for item in found for edge in item.edges} == {True, False}


@pytest.mark.parametrize("table, simulated, good", [(1050.0, 1000.0, True),
                                                     (1050.2, 1000.0, False),
                                                     (949.9, 1000.0, False),
                                                     (0.0215, 0.020, True),
                                                     (0.0221, 0.020, False)])
def test_standin_bound_is_five_percent_or_two_ps(table, simulated, good):
    assert standin.agrees(table, simulated) == good


def measured_edges():
    return [{"pin": "addr[0]", "row": 45, "out": "rise", "delay_ns": 900.0,
             "transition_ns": 80.0},
            {"pin": "addr[0]", "row": 44, "out": "fall", "delay_ns": 1100.0,
             "transition_ns": 100.0}]


def test_standin_passes_matching_entries_and_fails_a_swapped_edge():
    table = {("addr[0]", 45, "cell_rise"): 905.0, ("addr[0]", 45, "rise_transition"): 81.0,
             ("addr[0]", 44, "cell_fall"): 1090.0, ("addr[0]", 44, "fall_transition"): 99.0}
    lines, misses = standin.compare(measured_edges(), lambda pin, row, kind: table[(pin, row, kind)])
    assert misses == 0 and len(lines) == 4

    swapped = {(pin, row, kind.replace("rise", "x").replace("fall", "rise").replace("x", "fall")):
               value for (pin, row, kind), value in table.items()}
    swapped[("addr[0]", 45, "cell_rise")] = 1090.0
    swapped[("addr[0]", 45, "rise_transition")] = 99.0
    swapped[("addr[0]", 44, "cell_fall")] = 905.0
    swapped[("addr[0]", 44, "fall_transition")] = 81.0
    lines, misses = standin.compare(measured_edges(),
                                    lambda pin, row, kind: swapped[(pin, row, kind)])
    assert misses == 4


def test_standin_fails_a_factor_of_two():
    lines, misses = standin.compare(measured_edges()[:1], lambda pin, row, kind: {
        "cell_rise": 1800.0, "rise_transition": 80.0}[kind])
    assert misses == 1 and lines[0].startswith("FAIL")


def test_standin_refuses_a_garbled_or_warned_liberty(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text("library (bad) {\n  cell (x) {\n    area : 1;\n")
    with pytest.raises(MacroCharError):
        standin.read_with_opensta(bad, tmp_path)
    warned = tmp_path / "warned.lib"
    warned.write_text((CASES / "warned.lib").read_text())
    with pytest.raises(MacroCharError, match="OpenSTA"):
        standin.read_with_opensta(warned, tmp_path)
    with pytest.raises(MacroCharError):
        standin.read_with_yosys(bad)


def test_standin_refuses_a_missing_liberty(tmp_path):
    assert standin.main(["--lib-dir", str(tmp_path), "--workdir", str(tmp_path / "work"),
                         "--netlist", str(tmp_path / "none.spice")]) == 1


# ==================================================================
# Stand-in from the decode bench's session
# ==================================================================

def session_file(folder, name=TT, netlist=None, **changes):
    # A standin.json as agate.macro.session writes it, for a made-up netlist
    grid = read_grid(name)
    netlist = netlist or folder / "macro.spice"
    if not netlist.exists():
        netlist.write_text("* made up\n.subckt agate_decoder_6to64 a\n.ends\n")
    edges = []
    for item in standin.windows():
        for edge in item.edges:
            delay, transition = made_up(grid, edge, *grid.centre)
            edges.append({"pin": edge.pin, "row": edge.row,
                          "out": "rise" if edge.rises else "fall",
                          "delay_ns": delay, "transition_ns": transition})
    found = {"corner": name, "netlist": str(netlist),
             "circuit_sha256": standin.circuit_digest(netlist),
             "centre": list(grid.centre), "edges": edges, **changes}
    (folder / name).mkdir(parents=True, exist_ok=True)
    (folder / name / standin.RESULT).write_text(json.dumps(found))
    return netlist, grid


def test_session_figures_are_read_back(tmp_path):
    netlist, grid = session_file(tmp_path)
    result = standin.read_session(tmp_path, TT, netlist, grid)
    assert len(result["edges"]) == 14


def test_session_digest_ignores_comment_lines(tmp_path):
    netlist, grid = session_file(tmp_path)
    copy = tmp_path / "copy.spice"
    copy.write_text("* The cells of bench decode\n" + netlist.read_text())
    assert standin.read_session(tmp_path, TT, copy, grid)


@pytest.mark.parametrize("changes, message", [
    ({"error": "wl_n[3] is at 120.0 mV at the end of window 2"}, "wl_n\\[3\\] is at 120.0 mV"),
    ({"corner": SS},                                            "of corner ss_n40C_0v50"),
    ({"circuit_sha256": "0" * 64},                              "another netlist"),
    ({"centre": [30, 20]},                                      "not at the centre point"),
    ({"edges": []},                                             "holds 0 edges, not 14"),
    ({"edges": None},                                           "holds no edges"),
])
def test_session_of_another_run_or_with_an_error_is_refused(tmp_path, changes, message):
    netlist, grid = session_file(tmp_path, **changes)
    with pytest.raises(MacroCharError, match=message):
        standin.read_session(tmp_path, TT, netlist, grid)


def test_session_with_an_edge_of_another_row_is_refused(tmp_path):
    netlist, grid = session_file(tmp_path)
    path = tmp_path / TT / standin.RESULT
    found = json.loads(path.read_text())
    found["edges"][0]["row"] += 1
    path.write_text(json.dumps(found))
    with pytest.raises(MacroCharError, match="other edges than the stand-in's walk"):
        standin.read_session(tmp_path, TT, netlist, grid)


def test_session_edge_without_figures_is_refused(tmp_path):
    netlist, grid = session_file(tmp_path)
    path = tmp_path / TT / standin.RESULT
    found = json.loads(path.read_text())
    del found["edges"][3]["transition_ns"]
    path.write_text(json.dumps(found))
    with pytest.raises(MacroCharError, match="lacks its figures"):
        standin.read_session(tmp_path, TT, netlist, grid)


def test_missing_or_garbled_session_is_refused(tmp_path):
    netlist, grid = session_file(tmp_path)
    with pytest.raises(MacroCharError, match="is missing"):
        standin.read_session(tmp_path, SS, netlist, read_grid(SS))
    (tmp_path / TT / standin.RESULT).write_text('{"corner": "tt_025C_0v50", ')
    with pytest.raises(MacroCharError, match="unreadable"):
        standin.read_session(tmp_path, TT, netlist, grid)


def test_session_adds_the_toggles_with_the_characteriser_numerics(tmp_path):
    from agate.macro import session
    grid = read_grid(TT)
    (tmp_path / standin.RESULT).write_text("stale")
    lines = session.Standin().lines(grid.corner, tmp_path)
    assert not (tmp_path / standin.RESULT).exists()
    assert lines[:2] == ["destroy all", f"option {characterize.NUMERICS}"]
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert sum(line.startswith("echo AGATE_EDGE") for line in lines) == 14
    assert lines[-2:] == ["destroy all", "rusage all"]
