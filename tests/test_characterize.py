# ------------------------------------------------------------------
# test_characterize.py    tests of the characteriser and its views
# ------------------------------------------------------------------

import json
import os
import pathlib
import re
import subprocess

import pytest

from agate.characterizer import characterize, common, liberty, spice, verilog
from agate.characterizer.common import Arc, CharError
from agate.characterizer.characterize import Point

ROOT      = pathlib.Path(__file__).parent.parent
CASES     = ROOT / "tests" / "cases" / "characterize"
EXTRACTED = ROOT / "build" / "extracted"
MODELS    = "sky130A/libs.tech/combined/sky130.lib.spice"


@pytest.fixture(scope="module")
def corners():
    return common.read_corners(ROOT / common.CORNERS)


@pytest.fixture(scope="module")
def cells():
    return common.read_cells(ROOT / common.CELLS)[0]


LEVELS = {"0": 0.5, "1": 0.0}    # agate_inv_1's output at A low and A high


def aoi21():
    # Pin C passes its edge under three side states, which exercises
    # the pick of the slowest
    return common.Cell("test_aoi21", "!(A&B|C)", (1.0, 2.0), "test cell")


# ==================================================================
# Functions and arcs
# ==================================================================

@pytest.mark.parametrize("function, truth", [
    ("!A",        {(0,): 1, (1,): 0}),
    ("!(A&B&C)",  {(1, 1, 1): 0, (0, 1, 1): 1, (1, 1, 0): 1}),
    ("!(A|B|C)",  {(0, 0, 0): 1, (0, 0, 1): 0, (1, 0, 0): 0}),
    ("!(A&B|C)",  {(1, 1, 0): 0, (0, 1, 0): 1, (0, 0, 1): 0}),
])
def test_functions(function, truth):
    pins = common.pins_of(function)
    for levels, expected in truth.items():
        assert common.evaluate(function, dict(zip(pins, levels))) == bool(expected)


@pytest.mark.parametrize("function", ["!(A&", "A&&B", "A B", "!(A", "A+B", ""])
def test_garbled_function_fails(function):
    with pytest.raises(CharError):
        common.evaluate(function, {"A": 1, "B": 0})


def test_nand3_arcs(cells):
    found = common.arcs(cells["agate_nand3_1"])
    assert len(found) == 6
    for arc in found:
        assert all(level == 1 for _, level in arc.side)
        assert common.output_rises(cells["agate_nand3_1"], arc) != arc.rising
    assert common.unateness(cells["agate_nor3_1"], "B") == "negative_unate"


@pytest.mark.parametrize("cell, b1_sides", [
    ("agate_aoi21_1", {(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))}),
    ("agate_oai21_1", {(("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0)), (("A1", 1), ("A2", 1))}),
])
def test_select_leaves_have_arcs_for_every_pin(cells, cell, b1_sides):
    found = common.arcs(cells[cell])
    assert {arc.pin for arc in found} == {"A1", "A2", "B1"}
    assert {arc.side for arc in found if arc.pin == "B1" and arc.rising} == b1_sides
    assert len([arc for arc in found if arc.pin == "A1"]) == 2
    for pin in ("A1", "A2", "B1"):
        assert common.unateness(cells[cell], pin) == "negative_unate"


def test_kit_pairs_follow_the_table(cells):
    pairs = common.kit_pairs(cells)
    assert ("agate_aoi21_1", "sky130_fd_sc_hd__a21oi_1") in pairs
    assert ("agate_oai21_1", "sky130_fd_sc_hd__o21ai_1") in pairs
    assert [ours for ours, _ in pairs] == [name for name in cells if cells[name].function]


def test_hd_name_that_is_no_string_fails(tmp_path):
    table = tmp_path / "cells.toml"
    table.write_text((ROOT / common.CELLS).read_text().replace('hd          = "nor2_1"',
                                                               "hd          = 2"))
    with pytest.raises(CharError, match="agate_nor2_1 hd is not a cell name"):
        common.read_cells(table)


def test_nand3_holds():
    # Each input has three side states that keep the output high
    found = common.holds(common.Cell("x", "!(A&B&C)", (1.0,), "x"))
    assert len(found) == 3 * 3 * 2
    assert not any(all(level == 1 for _, level in arc.side) for arc in found)


def test_capacitance_is_the_mean_over_side_states():
    cell = common.Cell("x", "!(A&B)", (1.0, 2.0), "x")
    corner = common.Corner("test", "tt", 0.5, 25, (10.0, 20.0), 10.0, 1.0)
    result = fake_result(cell, {})
    for point in result["points"]:
        point["capacitance_ff"] = 3.0 if point["slew_ns"] == 10.0 and point["load_ff"] == 1.0 \
            else 100.0
    result["holds"] = [{"pin": pin, "side": [[other, 0]], "rising": rising,
                        "capacitance_ff": 1.0}
                       for pin, other in (("A", "B"), ("B", "A")) for rising in (True, False)]
    found = common.capacitance(cell, corner, result)
    assert found[("A", "rise")] == pytest.approx(2.0)
    result["holds"].pop()
    with pytest.raises(CharError, match="capacitance figures"):
        common.capacitance(cell, corner, result)


def test_side_states_of_aoi21():
    sides = {arc.side for arc in common.arcs(aoi21()) if arc.pin == "C" and arc.rising}
    assert sides == {(("A", 0), ("B", 0)), (("A", 0), ("B", 1)), (("A", 1), ("B", 0))}


# ==================================================================
# Tables
# ==================================================================

def fake_result(cell, delays):
    # delays maps (pin, side, rising) to a delay in ns at every point
    points = []
    for arc in common.arcs(cell):
        for slew in (10.0, 20.0):
            for load in cell.loads_ff:
                delay = delays.get((arc.pin, arc.side, arc.rising), 1.0)
                points.append({"pin": arc.pin, "side": [list(pair) for pair in arc.side],
                               "rising": arc.rising, "slew_ns": slew, "load_ff": load,
                               "window_ns": 100.0, "delay_ns": delay,
                               "transition_ns": 2 * delay, "capacitance_ff": delay,
                               "energy_fj": 0.5})
    return {"points": points}


@pytest.mark.parametrize("first, second", [(5.0, 7.0), (7.0, 5.0)])
def test_slowest_side_state_in_both_orders(first, second):
    cell = aoi21()
    corner = common.Corner("test", "tt", 0.5, 25, (10.0, 20.0), 10.0, 1.0)
    slow_side = (("A", 0), ("B", 1))
    fast_side = (("A", 1), ("B", 0))
    result = fake_result(cell, {("C", slow_side, True): first,
                                ("C", fast_side, True): second})
    made = common.tables(cell, corner, result)
    # C rising makes the output fall
    assert made[("C", "fall")]["delay_ns"][0][0] == max(first, second)
    assert made[("C", "fall")]["transition_ns"][1][1] == 2 * max(first, second)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_worst_in_every_order(values):
    assert common.worst(values) == 3.0


def test_worst_of_nothing_fails():
    with pytest.raises(CharError):
        common.worst([])


def test_missing_table_point_fails(cells):
    cell = cells["agate_inv_1"]
    corner = common.Corner("test", "tt", 0.5, 25, (10.0, 20.0), 10.0, 1.0)
    result = fake_result(cell, {})
    result["points"].pop()
    with pytest.raises(CharError):
        common.tables(cell, corner, result)


# ==================================================================
# max_capacitance
# ==================================================================

LOADS = (1.0, 2.0, 4.0)
TRANSITIONS = [[10.0, 20.0, 40.0],
               [12.0, 22.0, 38.0]]


@pytest.mark.parametrize("limit, load", [
    (11.9, 1.0),                # below the first load's slowest: held to the grid
    (12.0, 1.0),
    (17.0, 1.5),                # halfway between 12 and 22
    (31.0, 3.0),                # halfway between 22 and 40
    (40.0, 4.0),
    (40.1, 4.0),                # past the last load's slowest: held to the grid
])
def test_max_capacitance_just_past_each_bound(limit, load):
    assert common.max_capacitance((10.0, 20.0), LOADS, TRANSITIONS, limit) == \
        pytest.approx(load)


def test_output_pin_limit_reads_every_slew_row_and_edge():
    # Only the fall's last slew row reaches the limit of 20 ns, between
    # 1 fF (3 ns) and 2 fF (25 ns): 1 + 17 / 22 fF
    cell = common.Cell("x", "!A", (1.0, 2.0), "x")
    corner = common.Corner("test", "tt", 0.5, 25, (10.0, 20.0), 10.0, 1.0)
    quiet = [[1.0, 2.0], [1.0, 2.0]]
    made = {("A", "rise"): {"delay_ns": quiet, "transition_ns": quiet, "energy_fj": quiet},
            ("A", "fall"): {"delay_ns": quiet, "transition_ns": [[1.0, 2.0], [3.0, 25.0]],
                            "energy_fj": quiet}}
    text = "\n".join(liberty.output_lines(cell, corner, made))
    limit = float(re.search(r"max_capacitance : (\S+);", text).group(1))
    assert limit == pytest.approx((1 + 17 / 22) * 1e-3, rel=1e-5)


def test_max_capacitance_takes_the_slowest_row_in_both_orders():
    swapped = [TRANSITIONS[1], TRANSITIONS[0]]
    for rows in (TRANSITIONS, swapped):
        assert common.max_capacitance((10.0, 20.0), LOADS, rows, 17.0) == \
            pytest.approx(1.5)


# ==================================================================
# Grids and settings
# ==================================================================

def write(path, text):
    path.write_text(text)
    return path


def test_corner_table_is_read(corners):
    assert {"tt_025C_0v50", "ss_n40C_0v50", "sf_n40C_0v50", "fs_n40C_0v50"} <= set(corners)
    assert corners["ss_n40C_0v50"].temp == -40


def test_verilog_slew_off_the_grid_fails(tmp_path):
    text = (CASES / "corners.toml").read_text().replace("verilog_slew_ns = 90",
                                                        "verilog_slew_ns = 91")
    with pytest.raises(CharError, match="not a point of its grid"):
        common.read_corners(write(tmp_path / "corners.toml", text))


def test_falling_grid_fails(tmp_path):
    text = (CASES / "corners.toml").read_text().replace("[10, 30, 90]", "[10, 90, 30]")
    with pytest.raises(CharError, match="rising"):
        common.read_corners(write(tmp_path / "corners.toml", text))


def test_missing_corner_table_fails(tmp_path):
    with pytest.raises(CharError, match="missing"):
        common.read_corners(tmp_path / "corners.toml")


def test_garbled_corner_table_fails(tmp_path):
    with pytest.raises(CharError):
        common.read_corners(write(tmp_path / "corners.toml", "[tt\nvdd = "))


def test_cell_grid_without_the_verilog_load_fails(tmp_path):
    text = (ROOT / common.CELLS).read_text().replace("[1, 3, 6, 16, 48]",
                                                            "[1, 3, 7, 16, 48]", 1)
    with pytest.raises(CharError, match="verilog_load_ff"):
        common.read_cells(write(tmp_path / "cells.toml", text))


def test_unknown_corner_exits_nonzero(capsys):
    assert characterize.main(["nokit_025C_0v50"]) == 1
    assert "no corner nokit_025C_0v50" in capsys.readouterr().err


# ==================================================================
# Netlists and ngspice output
# ==================================================================

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="missing"):
        common.read_ports(tmp_path / "agate_inv_1.spice", "agate_inv_1")


def test_netlist_without_ends_fails():
    with pytest.raises(CharError, match=".ends"):
        common.read_ports(CASES / "no_ends_agate_inv_1.spice", "agate_inv_1")


def test_netlist_of_another_cell_fails():
    with pytest.raises(CharError, match="not one"):
        common.read_ports(CASES / "no_ends_agate_inv_1.spice", "agate_inv_4")


def kit_with(tmp_path, monkeypatch, text):
    # A stand-in kit whose combined library holds the given text
    library = tmp_path / spice.MODELS
    library.parent.mkdir(parents=True)
    (library.parent / "models.spice").write_text("* models\n")
    library.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return library


def test_model_lines_are_the_section_of_the_process():
    # The kit's ss section holds five parameters and thirteen includes,
    # each of a file that exists
    lines = spice.model_lines("ss", CharError)
    assert sum(line.startswith(".param ") for line in lines) == 5
    includes = [line for line in lines if line.startswith(".include ")]
    assert len(includes) == 13
    assert any(line.endswith('/continuous/parameters_fet_ss.spice"') for line in includes)
    assert not any("_tt." in line or "/tt" in line for line in includes)


def test_model_lines_refuse_a_missing_or_broken_section(tmp_path, monkeypatch):
    kit_with(tmp_path, monkeypatch, ".lib tt\n.include models.spice\n.endl tt\n")
    assert spice.model_lines("tt", CharError)[0].endswith('/models.spice"')
    with pytest.raises(CharError, match="no complete section ss"):
        spice.model_lines("ss", CharError)


@pytest.mark.parametrize("text, message", [
    (".lib tt\n.include models.spice\n",                   "no complete section tt"),
    (".lib tt\n.include absent.spice\n.endl tt\n",        "absent.spice is missing"),
    (".lib tt\n.lib other.spice ss\n.endl tt\n",          "unexpected line"),
    (".lib tt\n.include models.spice\n.endl ss\n",        "another section"),
])
def test_model_lines_refuse_a_garbled_section(tmp_path, monkeypatch, text, message):
    kit_with(tmp_path, monkeypatch, text)
    with pytest.raises(CharError, match=message):
        spice.model_lines("tt", CharError)


def test_output_is_read():
    seen, leaks, holds = characterize.parse_output((CASES / "output.txt").read_text())
    assert holds == {0: pytest.approx(-1.2e-16)}
    assert leaks == {"0": (pytest.approx(2.3e-13), pytest.approx(0.4999)),
                     "1": (pytest.approx(8.1e-12), pytest.approx(1.2e-6))}
    assert seen[0]["delay"] == pytest.approx(4.7e-8)
    assert seen[1] is None          # a failed measure, to run again


@pytest.mark.parametrize("change", [
    ("AGATE_ARC 0 4.7E-08", "AGATE_ARC 0 4.7E-0x"),
    ("AGATE_ARC 0 4.7E-08", "AGATE_ARC 0 nan"),
    ("AGATE_LEAK 1 8.1E-12 1.2E-06", "AGATE_LEAK 1 8.1E-12 1.2E-06 3"),
    ("AGATE_LEAK 1 8.1E-12 1.2E-06", "AGATE_LEAK 1 8.1E-12"),
    ("AGATE_LEAK 1 8.1E-12 1.2E-06", "AGATE_LEAK 0 8.1E-12 1.2E-06"),
    ("AGATE_ARC 1 ", "AGATE_ARC 0 "),
    ("AGATE_ARC 0 4.7E-08", "AGATE_ARC 0 1 2 3 4 5 6 4.7E-08"),
    ("Note:", "doAnalyses: TRAN:  Timestep too small; aborted"),
    ("AGATE_HOLD 0 -1.2E-16", "AGATE_HOLD 0"),
    ("AGATE_HOLD 0 -1.2E-16", "AGATE_HOLD 0 -1.2E-16\nAGATE_HOLD 0 -1.2E-16"),
])
def test_garbled_output_fails(change):
    text = (CASES / "output.txt").read_text()
    assert change[0] in text
    with pytest.raises(CharError):
        characterize.parse_output(text.replace(change[0], change[1], 1))


# ==================================================================
# Sessions, with ngspice replaced by a writer of its output
# ==================================================================

def replay(cell, corner, settle=True, skip_leak=False, code=0):
    # Writes what ngspice would print for the deck, each edge settled
    # unless told otherwise
    def fake(folder, deck, log):
        text = (folder / deck).read_text()
        lines = []
        for state in [] if skip_leak else re.findall(r"echo AGATE_LEAK (\d+)", text):
            high = cell.output(dict(zip(cell.inputs, (int(bit) for bit in state))))
            lines.append(f"AGATE_LEAK {state} 1e-12 {corner.vdd if high else 0.0}")
        for index in re.findall(r"echo AGATE_HOLD (\d+)", text):
            arc = characterize.plan_holds(cell, corner)[int(index)].arc
            lines.append(f"AGATE_HOLD {index} {1e-16 if arc.rising else -1e-16}")
        points = {point.index: point for point in characterize.plan(cell, corner)}
        for index in re.findall(r"echo AGATE_ARC (\d+)", text):
            point = points[int(index)]
            rises = common.output_rises(cell, point.arc)
            end = corner.vdd if rises == settle else 0.0
            charge = 1e-16 if point.arc.rising else -1e-16
            lines.append(f"AGATE_ARC {index} 2e-8 3e-8 {charge} 1e-16 {end}")
        (folder / log).write_text("\n".join(lines) + "\n")
        return code
    return fake


def test_session_writes_every_point(tmp_path, monkeypatch, cells, corners):
    cell, corner = cells["agate_inv_1"], corners["tt_025C_0v50"]
    monkeypatch.setattr(characterize, "ngspice", replay(cell, corner))
    result = characterize.characterise(cell, corner, CASES / "agate_inv_1.spice", tmp_path)
    assert len(result["points"]) == 2 * 25
    assert result["sessions"] == 1
    assert set(result["leakage_nw"]) == {"0", "1"}


def test_nand3_session_reads_every_hold(tmp_path, monkeypatch, cells, corners):
    cell, corner = cells["agate_nand3_1"], corners["tt_025C_0v50"]
    monkeypatch.setattr(characterize, "ngspice", replay(cell, corner))
    result = characterize.characterise(cell, corner, EXTRACTED / "agate_nand3_1.spice", tmp_path)
    assert len(result["holds"]) == 18
    assert common.capacitance(cell, corner, result)[("A", "rise")] == \
        pytest.approx(1e-16 / 0.5 * 1e15)


def test_unsettled_points_fail_after_the_retries(tmp_path, monkeypatch, cells, corners):
    cell, corner = cells["agate_inv_1"], corners["tt_025C_0v50"]
    monkeypatch.setattr(characterize, "ngspice", replay(cell, corner, settle=False))
    with pytest.raises(CharError, match="never settled"):
        characterize.characterise(cell, corner, CASES / "agate_inv_1.spice", tmp_path)
    assert len(list(tmp_path.glob("session_*.sp"))) == characterize.RETRIES + 1


def test_missing_leakage_fails(tmp_path, monkeypatch, cells, corners):
    cell, corner = cells["agate_inv_1"], corners["tt_025C_0v50"]
    monkeypatch.setattr(characterize, "ngspice", replay(cell, corner, skip_leak=True))
    with pytest.raises(CharError, match="no leakage"):
        characterize.characterise(cell, corner, CASES / "agate_inv_1.spice", tmp_path)


def test_ngspice_exit_code_fails(tmp_path, monkeypatch, cells, corners):
    cell, corner = cells["agate_inv_1"], corners["tt_025C_0v50"]
    monkeypatch.setattr(characterize, "ngspice", replay(cell, corner, code=1))
    with pytest.raises(CharError, match="exited with 1"):
        characterize.characterise(cell, corner, CASES / "agate_inv_1.spice", tmp_path)


def test_wrong_ports_fail(tmp_path, cells, corners):
    with pytest.raises(CharError, match="has ports"):
        characterize.characterise(cells["agate_inv_1"], corners["tt_025C_0v50"],
                                  CASES / "ports_agate_inv_1.spice", tmp_path)


def test_wrong_sign_of_input_charge_fails(cells, corners):
    cell, corner = cells["agate_inv_1"], corners["tt_025C_0v50"]
    point = Point(0, Arc("A", (), True), 10.0, 1.0, 100.0)
    raw = {"delay": 2e-8, "slew": 3e-8, "charge": -1e-16, "drawn": 1e-16, "y_end": 0.0}
    with pytest.raises(CharError, match="wrong sign"):
        characterize.figures(cell, corner, point, raw, {"0": 1e-12, "1": 1e-12}, LEVELS)


@pytest.mark.parametrize("low, y_end, settled", [(0.0, 0.0049, True), (0.0, 0.0051, False),
                                                 (0.03, 0.0349, True), (0.03, 0.0351, False),
                                                 (0.03, 0.0251, True), (0.03, 0.0249, False)])
def test_settling_just_past_its_bound(cells, corners, low, y_end, settled):
    # 1% of VDD from the after state's static level, wherever that sits
    cell, corner = cells["agate_inv_1"], corners["tt_025C_0v50"]
    point = Point(0, Arc("A", (), True), 10.0, 1.0, 100.0)
    raw = {"delay": 2e-8, "slew": 3e-8, "charge": 1e-16, "drawn": 1e-16, "y_end": y_end}
    result = characterize.figures(cell, corner, point, raw, {"0": 1e-12, "1": 1e-12},
                                  {"0": 0.5, "1": low})
    assert (result is not None) == settled


def test_static_level_on_the_wrong_side_fails(cells, corners):
    cell, corner = cells["agate_inv_1"], corners["tt_025C_0v50"]
    point = Point(0, Arc("A", (), True), 10.0, 1.0, 100.0)
    raw = {"delay": 2e-8, "slew": 3e-8, "charge": 1e-16, "drawn": 1e-16, "y_end": 0.3}
    with pytest.raises(CharError, match="wrong side"):
        characterize.figures(cell, corner, point, raw, {"0": 1e-12, "1": 1e-12},
                             {"0": 0.5, "1": 0.3})


@pytest.mark.parametrize("before, after", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_energy_subtracts_each_state_leakage_in_both_orders(cells, corners, before, after):
    # Input rises at 1 ns (a tenth of the 10 ns ramp) in a 100 ns window:
    # 1 ns of the state before and 99 ns of the state after. The output
    # falls, so no load is subtracted. 2 fC drawn at 0.5 V is 1 fJ.
    cell, corner = cells["agate_inv_1"], corners["tt_025C_0v50"]
    point = Point(0, Arc("A", (), True), 6.0, 1.0, 100.0)
    raw = {"delay": 2e-8, "slew": 3e-8, "charge": 1e-16, "drawn": 2e-15, "y_end": 0.0}
    result = characterize.figures(cell, corner, point, raw, {"0": before, "1": after}, LEVELS)
    expected = 0.5 * (2e-15 - (before * 1e-9 + after * 99e-9)) * 1e15
    assert result["energy_fj"] == pytest.approx(expected)
    assert result["capacitance_ff"] == pytest.approx(0.2)
    assert result["delay_ns"] == pytest.approx(20.0)
    assert result["transition_ns"] == pytest.approx(30.0)


@pytest.mark.parametrize("delay, slew, passes", [(-2e-8, 3e-8, True), (2e-8, 0.0, False)])
def test_negative_delay_passes_and_empty_transition_fails(cells, corners, delay, slew, passes):
    cell, corner = cells["agate_inv_1"], corners["tt_025C_0v50"]
    point = Point(0, Arc("A", (), True), 10.0, 1.0, 100.0)
    raw = {"delay": delay, "slew": slew, "charge": 1e-16, "drawn": 1e-16, "y_end": 0.0}
    if passes:
        result = characterize.figures(cell, corner, point, raw, {"0": 1e-12, "1": 1e-12}, LEVELS)
        assert result["delay_ns"] == pytest.approx(-20.0)
    else:
        with pytest.raises(CharError, match="transition"):
            characterize.figures(cell, corner, point, raw, {"0": 1e-12, "1": 1e-12}, LEVELS)


def test_energy_subtracts_the_load_on_a_rising_output_only(cells, corners):
    # 1 fC drawn at 0.5 V is 0.5 fJ; 1 fF of load at 0.5 V is 0.25 fJ
    cell, corner = cells["agate_inv_1"], corners["tt_025C_0v50"]
    leak = {"0": 0.0, "1": 0.0}
    raw = {"delay": 2e-8, "slew": 3e-8, "drawn": 1e-15}
    falling_input = Point(0, Arc("A", (), False), 10.0, 1.0, 100.0)
    rising_input = Point(1, Arc("A", (), True), 10.0, 1.0, 100.0)
    up = characterize.figures(cell, corner, falling_input, {**raw, "charge": -1e-16,
                                                            "y_end": 0.5}, leak, LEVELS)
    down = characterize.figures(cell, corner, rising_input, {**raw, "charge": 1e-16,
                                                             "y_end": 0.0}, leak, LEVELS)
    assert up["energy_fj"] == pytest.approx(0.25)
    assert down["energy_fj"] == pytest.approx(0.5)


# ==================================================================
# Views written by the current code
# ==================================================================

@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    # Liberty and Verilog written here from the characteriser's results
    # in build/char, so that the tests judge the code and not the
    # committed files, which signoff's rebuilt check holds to the build
    folder = tmp_path_factory.mktemp("views")
    corners = common.read_corners(ROOT / common.CORNERS)
    cells, load = common.read_cells(ROOT / common.CELLS)
    for name in ("tt_025C_0v50", "ss_n40C_0v50"):
        results = {}
        for cell in cells.values():
            if cell.function:
                path = ROOT / "build" / "char" / name / cell.name / "result.json"
                results[cell.name] = json.loads(path.read_text())
        text = liberty.library(corners[name], list(cells.values()), results,
                               ROOT / "build" / "lef", load, EXTRACTED)
        (folder / f"agate_{name}.lib").write_text(text)
    assert verilog.main(["--lib", str(folder), "--out", str(folder / "verilog")]) == 0
    return folder


def test_two_grids_with_one_last_load_get_two_templates():
    assert liberty.template_name("delay", (1.0, 3.0, 6.0, 16.0, 48.0)) != \
        liberty.template_name("delay", (2.0, 6.0, 12.0, 24.0, 48.0))


def test_template_defined_twice_fails(tmp_path, fresh):
    text = (fresh / "agate_tt_025C_0v50.lib").read_text()
    start = text.index("    lu_table_template")
    block = text[start:text.index("    }", start) + 6]
    (tmp_path / "agate_tt_025C_0v50.lib").write_text(text.replace(block, block + block, 1))
    with pytest.raises(CharError, match="defined twice"):
        verilog.read_library(tmp_path / "agate_tt_025C_0v50.lib")


# ==================================================================
# Liberty reader
# ==================================================================

def test_written_liberty_is_read(fresh):
    top = liberty.parse((fresh / "agate_tt_025C_0v50.lib").read_text())
    assert {group.args[0] for group in top.find("cell")} >= {"agate_inv_1", "agate_tap_1"}


@pytest.mark.parametrize("text", [
    "",
    "library (x) {",
    "library (x) { cell (a) { area : 1 } }",
    "cell (x) { }",
    "library (x) { } extra",
])
def test_garbled_liberty_fails(text):
    with pytest.raises(CharError):
        liberty.parse(text)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CharError, match="missing"):
        verilog.read_library(tmp_path / "agate_tt_025C_0v50.lib")


# ==================================================================
# Verilog delays against the Liberty tables
# ==================================================================

SPECIFY = re.compile(r"\((\w+) => Y\) = \(([\d.:]+), ([\d.:]+)\);")


def table_entry(path, cell, pin, kind, slew_ns, load_pf):
    # A second reading of the file: the row and column are found here
    text = path.read_text()
    body = text[text.index(f"cell ({cell})"):]
    body = body[:body.index("\n    cell (") if "\n    cell (" in body else None]
    timing = re.search(r'related_pin : "%s";(.*?)\n            }' % pin, body, re.DOTALL).group(1)
    table = re.search(r"%s \((\w+)\) \{\s*values \((.*?)\);" % kind, timing, re.DOTALL)
    template = re.search(r"lu_table_template \(%s\) \{(.*?)\}" % table.group(1), text,
                         re.DOTALL).group(1)
    slews = [float(word) for word in re.search(r'index_1 \("(.*?)"\)', template).group(1).split(",")]
    loads = [float(word) for word in re.search(r'index_2 \("(.*?)"\)', template).group(1).split(",")]
    rows = [[float(word) for word in line.split(",")]
            for line in re.findall(r'"([^"]*)"', table.group(2))]
    return rows[slews.index(slew_ns)][loads.index(load_pf)]


@pytest.mark.parametrize("cell", ["agate_inv_1", "agate_inv_4", "agate_nand3_1",
                                  "agate_nor3_1", "agate_nand2_1", "agate_nor2_1",
                                  "agate_aoi21_1", "agate_oai21_1"])
def test_verilog_delays_are_the_stated_table_entries(cell, corners, fresh):
    text = (fresh / "verilog" / f"{cell}.v").read_text()
    tt, ss = corners["tt_025C_0v50"], corners["ss_n40C_0v50"]
    load_pf = common.read_cells(ROOT / common.CELLS)[1] * 1e-3
    paths = SPECIFY.findall(text)
    assert paths, f"{cell} has no specify paths"
    for pin, rise, fall in paths:
        for edge, triple in (("rise", rise), ("fall", fall)):
            low, typical, high = (float(word) for word in triple.split(":"))
            expected_tt = table_entry(fresh / "agate_tt_025C_0v50.lib", cell, pin,
                                      f"cell_{edge}",
                                      tt.verilog_slew_ns, load_pf)
            expected_ss = table_entry(fresh / "agate_ss_n40C_0v50.lib", cell, pin,
                                      f"cell_{edge}",
                                      ss.verilog_slew_ns, load_pf)
            assert typical == pytest.approx(expected_tt, abs=6e-4)
            assert low == typical
            assert high == pytest.approx(expected_ss, abs=6e-4)


def test_verilog_rise_and_fall_differ_in_the_stated_order(fresh):
    # At ss the NAND3's rise is half as slow again as its fall, so a
    # swapped pair cannot pass the test above
    text = (fresh / "verilog" / "agate_nand3_1.v").read_text()
    pin, rise, fall = SPECIFY.findall(text)[0]
    assert float(rise.split(":")[2]) > 1.2 * float(fall.split(":")[2])


def test_verilog_entry_off_the_grid_fails(corners, fresh):
    top, templates = verilog.read_library(fresh / "agate_tt_025C_0v50.lib")
    group = top.one("cell", "agate_inv_1")
    slews = corners["tt_025C_0v50"].slews_ns
    assert verilog.entry(group, "A", "cell_rise", slews[-1], 0.006, templates) > 0
    with pytest.raises(CharError, match="no entry"):
        verilog.entry(group, "A", "cell_rise", slews[-1] * 1.01, 0.006, templates)
    with pytest.raises(CharError, match="no entry"):
        verilog.entry(group, "A", "cell_rise", slews[0], 0.001 * 0.99, templates)


# ==================================================================
# Second simulations
# ==================================================================

def ngspice(folder, text):
    (folder / "run.sp").write_text(text)
    return subprocess.run(["ngspice", "-n", "-D", "ngbehavior=hsa", "-b", "run.sp"],
                          cwd=folder, capture_output=True, text=True)


def crossings(path, level):
    times, values = [], []
    for line in path.read_text().split("\n"):
        words = line.split()
        if len(words) == 2:
            times.append(float(words[0]))
            values.append(float(words[1]))
    found = []
    for index in range(1, len(times)):
        low, high = values[index - 1], values[index]
        if (low - level) * (high - level) < 0:
            share = (level - low) / (high - low)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def slowest_arc(lib, cell):
    # The arc and slew whose transition in the last load column is the
    # greatest, read from the file
    top, templates = verilog.read_library(lib)
    group = top.one("cell", cell)
    output = group.one("pin", "Y")
    best = None
    for timing in output.find("timing"):
        for edge in ("rise", "fall"):
            template, rows = liberty.table(timing, f"{edge}_transition")
            slews = templates[template][0]
            for slew, row in zip(slews, rows):
                if best is None or row[-1] > best[0]:
                    best = (row[-1], timing.attributes["related_pin"], edge, slew)
    return float(output.attributes["max_capacitance"]), best


def test_nand3_max_capacitance_against_a_second_simulation(tmp_path, corners, fresh):
    # At max_capacitance the slowest edge must end at the grid's last slew
    corner = corners["ss_n40C_0v50"]
    limit_pf, (_, pin, edge, slew) = slowest_arc(fresh / "agate_ss_n40C_0v50.lib",
                                                 "agate_nand3_1")
    assert limit_pf < 0.048, "the limit must come from the slew, not the grid"
    ramp = slew / 0.6
    rising_input = edge == "fall"
    start, end = (0, 0.5) if rising_input else (0.5, 0)
    sources = {name: "0.5" for name in "abc"}
    sources[pin.lower()] = f"pwl(0 {start} 1u {start} {1 + ramp / 1000:.6g}u {end})"
    deck = f"""\
* NAND3 at its max_capacitance
.lib {os.environ['PDK_ROOT']}/{MODELS} ss
.temp -40
.option gmin=1e-18 abstol=1e-18
.include "{EXTRACTED}/agate_nand3_1.spice"
X1 a b c y vgnd vnb vpb vpwr agate_nand3_1
va a 0 {sources['a']}
vb b 0 {sources['b']}
vc c 0 {sources['c']}
vpwr vpwr 0 0.5
vpb vpb 0 0.5
vgnd vgnd 0 0
vnb vnb 0 0
cload y 0 {limit_pf * 1e-12:.6g}
.control
tran 20n 600u 0 100n
wrdata y.txt v(y)
.endc
.end
"""
    done = ngspice(tmp_path, deck)
    assert done.returncode == 0, done.stdout + done.stderr
    low, high = crossings(tmp_path / "y.txt", 0.1), crossings(tmp_path / "y.txt", 0.4)
    assert len(low) == 1 and len(high) == 1
    assert (high[0] > low[0]) == (edge == "rise")
    transition_ns = abs(high[0] - low[0]) * 1e9
    assert transition_ns == pytest.approx(corner.slews_ns[-1], rel=0.05)


def test_internal_energy_against_output_net_capacitance(tmp_path, fresh):
    # Rise plus fall internal energy of agate_inv_1 at its fastest input
    # slew and least load is the output net's own C V^2, with that C
    # taken here from two small-signal runs at the output's two levels
    top, _ = verilog.read_library(fresh / "agate_tt_025C_0v50.lib")
    power = top.one("cell", "agate_inv_1").one("pin", "Y").one("internal_power")
    energy_pj = sum(liberty.table(power, f"{edge}_power")[1][0][0] for edge in ("rise", "fall"))

    deck = f"""\
* output net capacitance of agate_inv_1
.lib {os.environ['PDK_ROOT']}/{MODELS} tt
.temp 25
.option gmin=1e-18 abstol=1e-18
.include "{EXTRACTED}/agate_inv_1.spice"
X1 a y vgnd vnb vpb vpwr agate_inv_1
va a 0 0
vpwr vpwr 0 0.5
vpb vpb 0 0.5
vgnd vgnd 0 0
vnb vnb 0 0
iy 0 y dc 0 ac 1
.control
ac lin 1 100meg 100meg
let c_high = imag(1 / v(y)) / (2 * pi * 100e6)
echo c_high = $&c_high
alter va dc=0.5
ac lin 1 100meg 100meg
let c_low = imag(1 / v(y)) / (2 * pi * 100e6)
echo c_low = $&c_low
.endc
.end
"""
    done = ngspice(tmp_path, deck)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"^(c_\w+) = (\S+)$", done.stdout, re.MULTILINE))
    capacitance = (float(values["c_high"]) + float(values["c_low"])) / 2
    assert energy_pj * 1e-12 == pytest.approx(capacitance * 0.5 ** 2, rel=0.15)


# ==================================================================
# hd comparison
# ==================================================================

def compared_points(first, second):
    # Input A and B of a NAND2-like cell; the output rises on a falling input
    return {"cell": "test", "leakage_nw": {"00": 1e-3, "11": 3e-3},
            "points": [
                {"pin": "A", "rising": False, "delay_ns": first, "energy_fj": 0.4,
                 "capacitance_ff": 1.0},
                {"pin": "A", "rising": True, "delay_ns": 5.0, "energy_fj": -0.1,
                 "capacitance_ff": 1.2},
                {"pin": "B", "rising": False, "delay_ns": second, "energy_fj": 9.0,
                 "capacitance_ff": 7.0},
                {"pin": "B", "rising": True, "delay_ns": 4.0, "energy_fj": 9.0,
                 "capacitance_ff": 7.0}]}


@pytest.mark.parametrize("first, second", [(10.0, 12.0), (12.0, 10.0)])
def test_comparison_takes_the_slowest_input_in_both_orders(first, second):
    from agate.studies import compare
    row = compare.summary(compared_points(first, second))
    assert row["rise_ns"] == 12.0
    assert row["fall_ns"] == 5.0
    assert row["energy_fj"] == pytest.approx(0.3)
    assert row["input_ff"] == pytest.approx(1.2)
    assert row["leak_pw"] == pytest.approx(2.0)


def test_comparison_of_no_points_fails():
    from agate.studies import compare
    with pytest.raises(CharError):
        compare.summary({"cell": "test", "points": [], "leakage_nw": {}})


def test_comparison_reports_only_an_unfinished_edge(monkeypatch, cells, corners):
    from agate.studies import compare

    def never(*args):
        raise CharError("test at tt: 2 points never settled or measured")

    def broken(*args):
        raise CharError("netlist x is missing")

    job = (cells["agate_inv_1"], corners["tt_025C_0v50"], "x.spice", "folder", "")
    monkeypatch.setattr(compare, "characterise", never)
    assert "failed" in compare.run(job)
    monkeypatch.setattr(compare, "characterise", broken)
    with pytest.raises(CharError, match="missing"):
        compare.run(job)
