# ------------------------------------------------------------------
# test_decode.py    tests of the exhaustive decode bench
# ------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

import pytest

from agate.characterizer import spice
from agate.macro import decode
from agate.macro.decode import DecodeError, Timing

ROOT      = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build" / "schematic" / "agate_decoder_6to64.spice"
SHEETS    = ROOT / "cells" / "agate_decoder_6to64"
FAULTS    = ROOT / "tests" / "faults"
CASES     = pathlib.Path(__file__).parent / "cases" / "decode"
VDD       = 0.5
TIMING    = Timing(window=1e-6, ramp=0.1e-6, setup=0.5e-6)


def truth(state):
    return tuple(0 if row == state.address and not state.enable_n else 1
                 for row in range(decode.ROWS))


def figures(text):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


# ==================================================================
# Synthetic waveforms
# ==================================================================

def synthetic(addresses, delay=200e-9, edge=40e-9, timing=TIMING, levels=None):
    # Ideal wordlines that pass mid-supply exactly delay after en_n does
    states, windows = decode.schedule(list(addresses), timing)
    expected = [truth(state) for state in states]
    sources = decode.waveforms(states, windows, timing, VDD)

    marks = ({time for points in sources.values() for time, _ in points}
             | {0.0, windows[-1].end})
    lines = {row: [(0.0, VDD * expected[0][row])] for row in range(decode.ROWS)}
    for window in windows:
        trigger = window.start + timing.ramp / 2
        for index in window.states[1:]:
            for row in range(decode.ROWS):
                before, after = lines[row][-1][1], VDD * expected[index][row]
                if before != after:
                    middle = trigger + delay
                    lines[row] += [(middle - edge / 2, before), (middle + edge / 2, after)]
                    marks |= {middle - edge / 2, middle, middle + edge / 2}
    for level_row, volts in (levels or {}).items():
        lines[level_row] = [(time, volts if value > VDD / 2 else value)
                            for time, value in lines[level_row]]

    times = sorted(marks)
    waves = {name: [decode.value_at([t for t, _ in points], [v for _, v in points], time)
                    for time in times]
             for name, points in sources.items()}
    for row, points in lines.items():
        waves[f"wl_n_{row}"] = [decode.value_at([t for t, _ in points],
                                                [v for _, v in points], time)
                                for time in times]
    return times, waves, states, windows, expected


def judge(times, waves, states, windows, expected):
    return decode.judge(times, waves, states, windows, expected, VDD)


def dip(times, waves, row, when, volts, width=20e-9):
    # A narrow excursion to volts on one wordline, centred on when
    extra = [when - width, when, when + width]
    new_times = sorted(set(times) | set(extra))
    for name in waves:
        waves[name] = [decode.value_at(times, waves[name], time) for time in new_times]
    waves[f"wl_n_{row}"][new_times.index(when)] = volts
    times[:] = new_times


# ==================================================================
# Judgement on synthetic waveforms
# ==================================================================

def test_clean_walk_has_no_error_and_the_stated_delay():
    result = judge(*synthetic((3, 12), delay=200e-9))
    assert result.errors == 0
    # Hand calculation: each wordline passes mid-supply 200 ns after en_n
    assert [address for address, _ in result.access] == [3, 12]
    assert all(delay == pytest.approx(200e-9, rel=1e-9) for _, delay in result.access)
    assert all(delay == pytest.approx(200e-9, rel=1e-9) for _, delay in result.release)


def test_access_and_release_keep_their_sense():
    # Fall follows en_n falling, rise follows en_n rising
    times, waves, states, windows, expected = synthetic((7,), delay=150e-9)
    result = judge(times, waves, states, windows, expected)
    assert len(result.access) == 1 and len(result.release) == 1
    fall = decode.crossings(times, waves["wl_n_7"], VDD / 2, windows[0].start, windows[0].end)
    assert fall[0] - windows[0].start == pytest.approx(TIMING.ramp / 2 + 150e-9)
    assert waves["wl_n_7"][-1] == VDD


@pytest.mark.parametrize("volts, fails", [
    (0.9 * VDD - 1e-3, True),
    (0.9 * VDD + 1e-3, False),
])
def test_high_level_just_past_its_bound(volts, fails):
    result = judge(*synthetic((3, 12), levels={40: volts}))
    assert any(miss.kind == "level" for miss in result.misses) is fails
    assert {miss.row for miss in result.misses} <= {40}


@pytest.mark.parametrize("volts, fails", [
    (0.1 * VDD + 1e-3, True),
    (0.1 * VDD - 1e-3, False),
])
def test_low_level_just_past_its_bound(volts, fails):
    times, waves, states, windows, expected = synthetic((3, 12))
    # Hold wl_n[12] at volts instead of 0 while it is selected
    wave = waves["wl_n_12"]
    waves["wl_n_12"] = [volts if value == 0 else value for value in wave]
    result = judge(times, waves, states, windows, expected)
    assert (any(miss.kind == "level" and miss.row == 12
                for miss in result.misses)) is fails


@pytest.mark.parametrize("depth, fails", [
    (0.9 * VDD - 1e-3, True),
    (0.9 * VDD + 1e-3, False),
])
def test_pulse_on_an_unselected_wordline(depth, fails):
    times, waves, states, windows, expected = synthetic((5, 6))
    dip(times, waves, 5, windows[2].start + 300e-9, depth)
    result = judge(times, waves, states, windows, expected)
    pulses = [miss for miss in result.misses if miss.kind == "pulse"]
    assert bool(pulses) is fails
    if fails:
        assert pulses[0].row == 5 and result.errors == 1


def test_second_edge_on_the_selected_wordline():
    times, waves, states, windows, expected = synthetic((5, 6))
    # wl_n[6] falls, then comes back up through mid-supply and falls again
    dip(times, waves, 6, windows[2].start + 600e-9, VDD)
    result = judge(times, waves, states, windows, expected)
    assert [(miss.kind, miss.row) for miss in result.misses] == [("edge", 6)]


def test_dip_on_the_old_row_after_the_address_moves():
    # wl_n[5] has risen when en_n rose, then dips as the address moves on
    times, waves, states, windows, expected = synthetic((5, 6))
    dip(times, waves, 5, windows[1].change + 100e-9, 0.30)
    result = judge(times, waves, states, windows, expected)
    assert [(miss.kind, miss.row) for miss in result.misses] == [("pulse", 5)]
    assert result.misses[0].time == pytest.approx(windows[1].change)


def test_dip_before_en_n_reaches_mid_supply():
    times, waves, states, windows, expected = synthetic((5, 6))
    dip(times, waves, 9, windows[2].start + TIMING.ramp / 4, 0.30, width=5e-9)
    result = judge(times, waves, states, windows, expected)
    assert [(miss.kind, miss.row) for miss in result.misses] == [("pulse", 9)]


def start_from(times, waves, volts, until):
    # Every wordline sits at volts until it snaps to its own wave, as
    # after a transient-op fallback that left the rows mid-supply
    new_times = sorted(set(times) | {until})
    for name in waves:
        waves[name] = [decode.value_at(times, waves[name], time) for time in new_times]
    for row in range(decode.ROWS):
        wave = waves[f"wl_n_{row}"]
        for index, time in enumerate(new_times):
            if time < until:
                wave[index] = volts
    times[:] = new_times


def test_wordlines_wrong_before_the_first_state_pass():
    times, waves, states, windows, expected = synthetic((3, 12))
    start_from(times, waves, 0.35, 0.9 * TIMING.window)
    assert judge(times, waves, states, windows, expected).errors == 0


def test_wordlines_still_wrong_at_the_first_state_fail():
    times, waves, states, windows, expected = synthetic((3, 12))
    start_from(times, waves, 0.35, 1.05 * TIMING.window)
    result = judge(times, waves, states, windows, expected)
    levels = {miss.row for miss in result.misses
              if miss.kind == "level" and miss.time == states[0].time}
    assert levels == set(range(decode.ROWS))


def test_every_judged_state_is_held_to_the_swing():
    # A dip exactly at the judged time of one state with en_n high, the
    # sixth of the walk, fails that state's level
    times, waves, states, windows, expected = synthetic((3, 12))
    judged = states[5]
    assert judged.enable_n == 1
    dip(times, waves, 40, judged.time, 0.44, width=5e-9)
    result = judge(times, waves, states, windows, expected)
    assert ("level", 40, judged.time) in [(miss.kind, miss.row, miss.time)
                                          for miss in result.misses]


@pytest.mark.parametrize("bump, fails", [
    (0.1 * VDD + 1e-3, True),
    (0.1 * VDD - 1e-3, False),
])
def test_row_that_must_stay_low_just_past_its_bound(bump, fails):
    # A model in which row 7 is always selected, and a wave that holds it
    # low but for one bump
    times, waves, states, windows, expected = synthetic((3, 12))
    expected = [rows[:7] + (0,) + rows[8:] for rows in expected]
    waves["wl_n_7"] = [0.0] * len(times)
    dip(times, waves, 7, windows[2].start + 500e-9, bump)
    result = judge(times, waves, states, windows, expected)
    assert [(miss.kind, miss.row) for miss in result.misses] == (
        [("pulse", 7)] if fails else [])


def test_wordlines_swapped_fail_at_both_rows():
    times, waves, states, windows, expected = synthetic((3, 12))
    waves["wl_n_3"], waves["wl_n_12"] = waves["wl_n_12"], waves["wl_n_3"]
    result = judge(times, waves, states, windows, expected)
    assert {miss.row for miss in result.misses} == {3, 12}


@pytest.mark.parametrize("pairs, worst", [
    ([(1, 3e-7), (2, 5e-7)], (2, 5e-7)),
    ([(2, 5e-7), (1, 3e-7)], (2, 5e-7)),
    ([(1, 4e-7), (2, 4e-7)], (1, 4e-7)),
])
def test_slowest_in_both_orders(pairs, worst):
    assert decode.slowest(pairs) == worst


@pytest.mark.parametrize("first, second", [(0.47, 0.48), (0.48, 0.47)])
def test_lowest_high_in_both_orders(first, second):
    result = judge(*synthetic((3, 12), levels={20: first, 21: second}))
    assert result.lowest_high == pytest.approx(0.47)


def test_figures_name_every_count():
    result = judge(*synthetic((3, 12), levels={40: 0.4}))
    text = decode.figures(result)
    values = figures(text)
    assert values["errors"] == values["level_errors"] + values["pulse_errors"] \
        + values["edge_errors"] > 0
    assert values["states"] == 7
    assert values["combinations"] == 4
    assert values["access_ns"] == pytest.approx(200)


@pytest.mark.parametrize("fallback, words", [
    (True,  "operating point from ngspice's transient-op fallback"),
    (False, "operating point converged"),
])
def test_report_names_the_operating_point(fallback, words):
    result = judge(*synthetic((3, 12)))
    text = decode.report(result, TIMING, fallback)
    assert words in text.splitlines()
    assert "first state held 1000 ns before it is judged" in text


def test_enable_that_never_moves_fails():
    times, waves, states, windows, expected = synthetic((3, 12))
    waves["en_n"] = [VDD] * len(times)
    with pytest.raises(DecodeError, match="en_n crosses mid-supply 0 times"):
        judge(times, waves, states, windows, expected)


# ==================================================================
# Schedule
# ==================================================================

def test_schedule_holds_the_address_around_the_enable():
    states, windows = decode.schedule([5, 6], TIMING)
    assert [(state.address, state.enable_n) for state in states] == [
        (5, 1), (5, 0), (5, 1), (6, 1), (6, 0), (6, 1), (5, 1)]
    sources = decode.waveforms(states, windows, TIMING, VDD)
    # addr[1] rises for 5 to 6 setup before en_n falls for address 6
    assert sources["addr_1"][1] == (pytest.approx(windows[2].start - TIMING.setup), 0.0)
    assert sources["addr_1"][2][1] == VDD


def test_first_state_is_held_a_window_before_it_is_judged():
    states, windows = decode.schedule([5, 6], TIMING)
    assert states[0].time == pytest.approx(TIMING.window)
    assert min(state.time for state in states) == states[0].time
    assert windows[0].start == pytest.approx(TIMING.window)
    # No input moves before the first judged state
    for points in decode.waveforms(states, windows, TIMING, VDD).values():
        assert {volts for time, volts in points if time <= states[0].time} \
            == {points[0][1]}


def test_default_walk_reaches_every_combination():
    walk = decode.default_walk()
    assert sorted(set(walk)) == list(range(decode.ROWS))
    states, _ = decode.schedule(walk, TIMING)
    assert len({(state.address, state.enable_n) for state in states}) == 128


def test_default_walk_turns_on_each_pull_up_alone():
    # Every predecoder group goes from each value to each value one bit
    # away, so that one NAND3 pull-up alone raises the old predecode line
    walk = decode.default_walk()
    steps = set()
    for old, new in zip(walk, walk[1:] + walk[:1]):
        for shift in (0, 3):
            before, after = (old >> shift) & 7, (new >> shift) & 7
            if bin(before ^ after).count("1") == 1:
                steps.add((shift, before, after))
    assert steps == {(shift, value, value ^ (1 << bit))
                     for shift in (0, 3) for value in range(8) for bit in range(3)}


def test_default_setup_is_half_a_window():
    corner = decode.read_corner("tt_025C_0v50", ROOT / "char" / "corners.toml")
    timing = decode.timing_for(corner)
    assert (timing.window, timing.setup) == (pytest.approx(3000e-9), pytest.approx(1500e-9))
    assert timing.ramp == pytest.approx(150e-9)


@pytest.mark.parametrize("steps, numerics, message", [
    (0,   "",                "positive whole number"),
    (2.5, "",                "positive whole number"),
    (20,  "trtol=1; quit",   "option words"),
    (20,  "trtol=(1)",       "option words"),
])
def test_step_and_numerics_are_checked(steps, numerics, message):
    corner = decode.read_corner("tt_025C_0v50", ROOT / "char" / "corners.toml")
    with pytest.raises(DecodeError, match=message):
        decode.timing_for(corner, steps=steps, numerics=numerics)


def test_deck_carries_the_step_and_numerics(tmp_path, monkeypatch):
    # The largest step is the window over the steps, and the numerics
    # follow the configured options, so both reach ngspice
    monkeypatch.chdir(ROOT)
    corner = decode.read_corner("tt_025C_0v50", ROOT / "char" / "corners.toml")
    timing = decode.timing_for(corner, steps=20, numerics="klu trtol=1")
    states, windows = decode.schedule([3, 12], timing)
    deck = tmp_path / "decode.sp"
    decode.write_deck(deck, SCHEMATIC, decode.port_names(), corner, None, states,
                      windows, timing, after=("echo after",))
    lines = deck.read_text().splitlines()
    assert lines.index(".option gmin=1e-18") < lines.index(".option klu trtol=1")
    assert f"tran 1.5e-07 {windows[-1].end:.9g}" in lines
    assert lines.index("echo decode_written") < lines.index("echo after") < lines.index(".endc")


@pytest.mark.parametrize("addresses", [[], [64], [-1]])
def test_schedule_refuses_bad_addresses(addresses):
    with pytest.raises(DecodeError):
        decode.schedule(addresses, TIMING)


@pytest.mark.parametrize("setup_ns, fits", [
    (2849, True), (2851, False), (-2849, True), (-2851, False)])
def test_setup_just_past_the_window(setup_ns, fits):
    # A tt window is 3000 ns and its input ramp 150 ns
    corner = decode.read_corner("tt_025C_0v50", ROOT / "char" / "corners.toml")
    if fits:
        assert decode.timing_for(corner, setup_ns).setup == pytest.approx(setup_ns * 1e-9)
    else:
        with pytest.raises(DecodeError, match="does not fit"):
            decode.timing_for(corner, setup_ns)


def test_negative_setup_moves_the_address_after_the_enable():
    timing = Timing(window=1e-6, ramp=0.1e-6, setup=-0.3e-6)
    states, windows = decode.schedule([5, 6], timing)
    assert [(state.address, state.enable_n) for state in states] == [
        (5, 1), (5, 0), (5, 1), (6, 0), (6, 1)]
    assert windows[2].change == pytest.approx(windows[2].start + 0.3e-6)
    sources = decode.waveforms(states, windows, timing, VDD)
    assert sources["addr_1"][1] == (pytest.approx(windows[2].start + 0.3e-6), 0.0)


# ==================================================================
# Missing and garbled input
# ==================================================================

def test_missing_corner_fails():
    with pytest.raises(DecodeError, match="no corner nokit_corner"):
        decode.read_corner("nokit_corner", ROOT / "char" / "corners.toml")


def test_missing_corner_table_fails(tmp_path):
    with pytest.raises(DecodeError, match="missing"):
        decode.read_corner("tt_025C_0v50", tmp_path / "corners.toml")


@pytest.mark.parametrize("case, message", [
    ("missing.txt",   "missing"),
    ("empty.txt",     "is empty"),
    ("columns.txt",   "are not the ones written"),
    ("short.txt",     "values, expected"),
    ("garbled.txt",   "unreadable line"),
    ("nan.txt",       "not finite"),
    ("backwards.txt", "time goes backwards"),
    ("early.txt",     "not at the stop time"),
])
def test_garbled_waveforms_fail(case, message):
    with pytest.raises(DecodeError, match=message):
        decode.read_waves(CASES / case, ["en_n", "wl_n_0"], 2e-6)


def test_good_waveform_file_reads():
    times, waves = decode.read_waves(CASES / "good.txt", ["en_n", "wl_n_0"], 2e-6)
    assert times == [0.0, 1e-6, 2e-6]
    assert waves["wl_n_0"] == [0.5, 0.0, 0.5]


@pytest.mark.parametrize("text, message", [
    ("Error: unknown subckt: xdut\n", "unknown subckt"),
    ("doAnalyses: TRAN:  Timestep too small\n", "too small"),
    ("simulation interrupted\n", "interrupted"),
    ("Warning: no convergence in transient\n", "no convergence"),
    ("all fine\n", "were not written"),
])
def test_troubled_ngspice_log_fails(text, message):
    with pytest.raises(DecodeError, match=message):
        decode.check_log(text, "decode.log")


@pytest.mark.parametrize("text, message", [
    ("wl_n " + "1" * 63 + "x\n", "gave wl_n"),
    ("wl_n " + "1" * 62 + "\n", "gave wl_n"),
    ("", "printed 0 vectors"),
])
def test_garbled_model_output_fails(text, message):
    with pytest.raises(DecodeError, match=message):
        decode.parse_expected(text, 1)


def test_model_rows_run_from_the_right():
    rows = decode.parse_expected("wl_n " + "1" * 63 + "0\n", 1)
    assert rows[0][0] == 0 and sum(rows[0]) == 63


def test_missing_model_fails(tmp_path):
    states, _ = decode.schedule([1], TIMING)
    with pytest.raises(DecodeError, match="missing"):
        decode.expected_rows(states, tmp_path / "none.v", tmp_path)


def test_garbled_model_fails(tmp_path):
    model = tmp_path / "model.v"
    model.write_text("module agate_decoder_6to64 (input [5:0] addr\n")
    states, _ = decode.schedule([1], TIMING)
    with pytest.raises(DecodeError, match="iverilog failed"):
        decode.expected_rows(states, model, tmp_path)


@pytest.mark.parametrize("case, message", [
    ("missing_port.spice", "missing: wl_n\\[63\\]"),
    ("extra_port.spice",   "extra: VPB"),
])
def test_netlist_without_the_macro_ports_fails(case, message):
    with pytest.raises(DecodeError, match=message):
        decode.read_ports(CASES / case)


def test_command_line_fails_without_a_netlist():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    done = subprocess.run(["python3", "-m", "agate.macro.decode", "--corner", "tt_025C_0v50"],
                          cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode == 1
    assert "no netlist" in done.stderr


def test_own_header_follows_the_corner(monkeypatch):
    monkeypatch.chdir(ROOT)
    corner = decode.read_corner("ss_n40C_0v50", ROOT / "char" / "corners.toml")
    lines = decode.header_lines(corner, None)
    assert lines[:-2] == spice.model_lines("ss", DecodeError)
    assert lines[-2:] == [".temp -40", ".option gmin=1e-18"]


def test_signoff_header_is_included_instead(tmp_path):
    corner = decode.read_corner("ss_n40C_0v50", ROOT / "char" / "corners.toml")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    assert decode.header_lines(corner, header) == [f'.include "{header}"']


def test_ngspice_exit_status_fails(tmp_path, monkeypatch):
    # A stand-in ngspice that writes good-looking output but exits 3
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho decode_written\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.chdir(ROOT)
    corner = decode.read_corner("tt_025C_0v50", ROOT / "char" / "corners.toml")
    with pytest.raises(DecodeError, match="ngspice exited with 3"):
        decode.run(SCHEMATIC, corner, tmp_path / "run", (1,))


# ==================================================================
# Schematic netlist in ngspice
# ==================================================================

def run_bench(netlist, workdir, addresses, setup_ns=None):
    corner = decode.read_corner("tt_025C_0v50", ROOT / "char" / "corners.toml")
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        return decode.run(netlist, corner, workdir, addresses, setup_ns=setup_ns)
    finally:
        os.chdir(cwd)


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is not built (run make)"
    return run_bench(SCHEMATIC, tmp_path_factory.mktemp("clean"), (3, 12))


def test_schematic_decodes(schematic_run):
    assert schematic_run.errors == 0
    assert [address for address, _ in schematic_run.access] == [3, 12]


def netlist_of_copy(tmp_path, patch):
    # Copy the sheets, apply the planted fault and netlist the copy
    copy = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", copy)
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch)],
                   check=True)
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    rcfile = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/xschem/xschemrc"
    environment = dict(os.environ, HOME=str(home), XSCHEM_USER_LIBRARY_PATH=str(copy))
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                    "--tcl", "set undo_type memory; set top_is_subckt 1",
                    "-o", str(tmp_path), "-N", "faulty.spice",
                    str(copy / "agate_decoder_6to64" / "agate_decoder_6to64.sch")],
                   env=environment, check=True, capture_output=True,
                   stdin=subprocess.DEVNULL)
    return tmp_path / "faulty.spice"


def test_planted_wordline_swap_fails(tmp_path):
    netlist = netlist_of_copy(tmp_path, FAULTS / "decoder_wordline_swap.patch")
    result = run_bench(netlist, tmp_path / "run", (3, 12))
    # Each of the two rows is low where it must be high and the other way
    # round, so it also misses its own edge and pulses in the other's window
    assert {miss.row for miss in result.misses} == {3, 12}
    assert {("level", 3), ("level", 12)} <= {(miss.kind, miss.row)
                                             for miss in result.misses}


def test_open_nand3_pull_up_fails_when_a_group_steps_from_0_to_2(tmp_path):
    # pa_n[0] can rise only through the missing B pull-up on this step
    netlist = netlist_of_copy(tmp_path, FAULTS / "nand3_open_pullup.patch")
    result = run_bench(netlist, tmp_path / "run", (0, 2))
    assert ("level", 0) in {(miss.kind, miss.row) for miss in result.misses}


def test_address_moving_after_the_enable_pulses_the_old_row(tmp_path):
    # Second review, case 1: addr goes from 5 to 6 900 ns after en_n
    # falls, once wl_n[5] has asserted, so row 5 pulses while it is not
    # addressed in the judged states on either side
    assert SCHEMATIC.is_file()
    result = run_bench(SCHEMATIC, tmp_path, (5, 6), setup_ns=-900)
    assert [(miss.kind, miss.row) for miss in result.misses] == [("pulse", 5)]


def test_access_delay_agrees_with_a_second_deck(schematic_run, tmp_path):
    # A separate deck with its own sources and .meas gives the delay of
    # address 12 from en_n falling, with the same ramp and the stated 20 fF.
    # It keeps .lib and ngspice's default solver, so the bench's model
    # lines and KLU are checked against the other path.
    corner = decode.read_corner("tt_025C_0v50", ROOT / "char" / "corners.toml")
    timing = decode.timing_for(corner)
    ports = " ".join(decode.node(port) for port in decode.port_names())
    library = spice.models(DecodeError)
    loads = "\n".join(f"Cl{row} wl_n_{row} 0 20f" for row in range(64))
    start = timing.window / 2
    deck = tmp_path / "second.sp"
    deck.write_text(f"""* second deck for the access delay of address 12
.lib {library} tt
.temp 25
.option gmin=1e-18
.include "{SCHEMATIC}"
Xdut {ports} agate_decoder_6to64
Vpwr vpwr 0 0.5
Vgnd vgnd 0 0
Va0 addr_0 0 0
Va1 addr_1 0 0
Va2 addr_2 0 0.5
Va3 addr_3 0 0.5
Va4 addr_4 0 0
Va5 addr_5 0 0
Ven en_n 0 PWL(0 0.5 {start:g} 0.5 {start + timing.ramp:g} 0)
{loads}
.tran {timing.window / 1000:g} {start + timing.window:g}
.meas tran access TRIG v(en_n) VAL=0.25 FALL=1 TARG v(wl_n_12) VAL=0.25 FALL=1
.end
""")
    done = subprocess.run(["ngspice", "-b", "-n", "-D", "ngbehavior=hsa", deck.name],
                          cwd=tmp_path, capture_output=True, text=True)
    match = re.search(r"^access\s*=\s*(\S+)", done.stdout, re.MULTILINE)
    assert match, done.stdout[-2000:]
    second = float(match.group(1))
    bench = dict(schematic_run.access)[12]
    assert bench == pytest.approx(second, rel=0.01)
