# ------------------------------------------------------------------
# test_levels.py    tests of the static levels bench
# ------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

import pytest

from agate.characterizer import common, spice
from agate.verify import levels
from agate.verify.levels import LevelsError, Point

ROOT    = pathlib.Path(__file__).parent.parent
CASES   = pathlib.Path(__file__).parent / "cases" / "levels"
NAND3   = CASES / "agate_nand3_1.spice"
INV     = CASES / "agate_inv_1.spice"
SIGNOFF = ROOT / "build" / "signoff" / "library" / "spec" / "levels_nand3_1" / "tt_025C_0v50"


def low(level, process="tt", temp=25, vector=(1,)):
    return Point(process, temp, ("A",), vector, False, level)


def high(level, process="tt", temp=25, vector=(0,)):
    return Point(process, temp, ("A",), vector, True, level)


def figures(text):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


# ==================================================================
# Bounds
# ==================================================================

@pytest.mark.parametrize("make, level, fails, margin", [
    (low,  0.0499, False,  0.0001),
    (low,  0.0501, True,  -0.0001),
    (high, 0.4501, False,  0.0001),
    (high, 0.4499, True,  -0.0001),
])
def test_level_just_past_each_bound(make, level, fails, margin):
    point = make(level)
    assert point.fails is fails
    assert point.margin == pytest.approx(margin)


def test_figures_count_failing_points():
    points = [low(0.0499), low(0.0501), high(0.4501), high(0.4499)]
    text = levels.figures(points)
    assert figures(text) == {"failing_vectors": 2, "vectors": 4,
                             "worst_margin_mv": pytest.approx(-0.1)}


# ==================================================================
# Worst pick
# ==================================================================

def test_worst_low_then_high():
    weak_low = low(0.030, process="fs", temp=125)
    weak_high = high(0.460, process="sf", temp=-40)
    assert levels.worst([weak_low, weak_high]) is weak_high
    assert levels.worst([weak_high, weak_low]) is weak_high


def test_worst_between_two_lows():
    first = low(0.010, process="ff", vector=(1,))
    second = low(0.020, process="ss", vector=(1,))
    assert levels.worst([first, second]) is second
    assert levels.worst([second, first]) is second


def test_worst_of_nothing_fails():
    with pytest.raises(LevelsError):
        levels.worst([])


# ==================================================================
# Cells and netlists
# ==================================================================

def test_unknown_cell_fails():
    with pytest.raises(LevelsError, match="not a logic cell"):
        levels.cell_for("agate_tap_1")


def test_unknown_cell_exits_nonzero(tmp_path, capsys):
    code = levels.main(["--cell", "agate_fill_1", "--netlist", str(INV),
                        "--workdir", str(tmp_path)])
    assert code != 0
    assert "not a logic cell" in capsys.readouterr().err


def test_cell_functions():
    nand3 = levels.CELLS["agate_nand3_1"]
    nor3 = levels.CELLS["agate_nor3_1"]
    assert [nand3.output(vector) for vector in nand3.vectors()] == [True] * 7 + [False]
    assert [nor3.output(vector) for vector in nor3.vectors()] == [True] + [False] * 7


def test_cell_functions_agree_with_the_cell_table():
    # The bench's own lambdas against the Liberty functions of
    # char/cells.toml, vector by vector, for every logic cell
    table, _ = common.read_cells(ROOT / common.CELLS)
    logic = sorted(name for name, cell in table.items() if cell.function)
    assert sorted(levels.CELLS) == logic
    for name in logic:
        cell = levels.CELLS[name]
        assert cell.inputs == table[name].inputs
        for vector in cell.vectors():
            assert cell.output(vector) == table[name].output(dict(zip(cell.inputs, vector)))


def test_missing_netlist_fails(tmp_path, capsys):
    code = levels.main(["--cell", "agate_inv_1", "--netlist",
                        str(tmp_path / "agate_inv_1.spice"),
                        "--workdir", str(tmp_path)])
    assert code != 0
    assert "missing" in capsys.readouterr().err


def test_truncated_netlist_fails(tmp_path):
    with pytest.raises(LevelsError, match=".ends"):
        levels.run_cell("agate_inv_1", CASES / "truncated_agate_inv_1.spice",
                        tmp_path)


def test_netlist_without_a_port_fails(tmp_path):
    with pytest.raises(LevelsError, match="ports"):
        levels.run_cell("agate_inv_1", CASES / "ports_agate_inv_1.spice",
                        tmp_path)


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LevelsError, match="PDK_ROOT"):
        levels.run_cell("agate_inv_1", INV, tmp_path)


def test_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(LevelsError, match="missing"):
        levels.run_cell("agate_inv_1", INV, tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LevelsError, match="ngspice"):
        levels.run_cell("agate_inv_1", INV, tmp_path)


# ==================================================================
# ngspice output
# ==================================================================

INV_TAGS = [levels.tag(temp, vector)
            for temp in levels.TEMPERATURES for vector in [(0,), (1,)]]


@pytest.fixture
def output():
    return (CASES / "output_agate_inv_1_tt.txt").read_text()


def test_output_is_read(output):
    values = levels.parse_output(output, INV_TAGS)
    assert values == {"level_n40_0": 4.999755e-01, "level_n40_1": 5.170028e-06,
                      "level_125_0": 4.999958e-01, "level_125_1": 8.947395e-04}


def test_truncated_output_fails(output):
    cut = output[:output.index("level_125_0")]
    with pytest.raises(LevelsError, match="missing"):
        levels.parse_output(cut, INV_TAGS)


def test_empty_output_fails():
    with pytest.raises(LevelsError, match="missing"):
        levels.parse_output("", INV_TAGS)


def test_garbled_number_fails(output):
    with pytest.raises(LevelsError, match="not a number"):
        levels.parse_output(output.replace("8.947395e-04", "8.94x395e-04"), INV_TAGS)


def test_garbled_line_fails(output):
    with pytest.raises(LevelsError, match="unreadable"):
        levels.parse_output(output.replace("level_125_1 = ", "level_125_1 "), INV_TAGS)


def test_nan_level_fails(output):
    with pytest.raises(LevelsError, match="nan"):
        levels.parse_output(output.replace("8.947395e-04", "nan"), INV_TAGS)


def test_repeated_level_fails(output):
    with pytest.raises(LevelsError, match="twice"):
        levels.parse_output(output + "level_125_1 = 8.947395e-04\n", INV_TAGS)


def test_ngspice_error_fails(output):
    broken = output.replace("No. of Data Rows : 1\nlevel_125_1",
                            "Error: no such vector v(y)\nlevel_125_1")
    with pytest.raises(LevelsError, match="no such vector"):
        levels.parse_output(broken, INV_TAGS)


# A stand-in ngspice that replays the stored output, so the run and its
# exit code are read without loading the models
@pytest.fixture
def replay(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    (kit / spice.MODELS).parent.mkdir(parents=True)
    (kit / spice.MODELS).write_text(".lib tt\n.param corner_factor=1\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))

    def install(code):
        tool = tmp_path / "bin" / "ngspice"
        tool.parent.mkdir(exist_ok=True)
        tool.write_text(f"#!/bin/sh\ncat '{CASES / 'output_agate_inv_1_tt.txt'}'\n"
                        f"exit {code}\n")
        tool.chmod(0o755)
        monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
        return tmp_path / "work"
    return install


def test_replayed_run_is_judged(replay):
    points = levels.run_cell("agate_inv_1", INV, replay(0), processes=("tt",))
    assert [(point.temp, point.vector, point.high) for point in points] == [
        (-40, (0,), True), (-40, (1,), False), (125, (0,), True), (125, (1,), False)]
    assert points[3].level == 8.947395e-04
    assert levels.worst(points) is points[3]


def test_ngspice_exit_code_fails(replay):
    with pytest.raises(LevelsError, match="exited with 3"):
        levels.run_cell("agate_inv_1", INV, replay(3), processes=("tt",))


# ==================================================================
# Simulation
# ==================================================================

@pytest.fixture(scope="module")
def nand3_run():
    # signoff/library.toml runs the bench on the extracted NAND3, so its
    # run folder is read rather than the bench run again
    log = SIGNOFF / "command.log"
    assert log.is_file(), f"{log} is missing (run make signoff first)"
    return log.read_text(), SIGNOFF


def test_bench_prints_figures(nand3_run):
    text, workdir = nand3_run
    values = figures(text)
    assert values["vectors"] == 80
    assert values["failing_vectors"] == 0
    assert 0 < values["worst_margin_mv"] < 50
    assert "worst: fs, 125 C, A=1 B=1 C=1" in text
    assert (workdir / "levels.txt").is_file()


def test_garbled_netlist_fails_in_ngspice(tmp_path):
    with pytest.raises(LevelsError):
        levels.run_cell("agate_inv_1", CASES / "garbled_agate_inv_1.spice",
                        tmp_path, processes=("tt",))


# A plain .op deck with .temp, apart from the bench's deck, so that the
# temperature change inside .control and the input drive are checked too
CROSS_CHECK = """\
* NAND3 low level at fs and 125 C
.lib {library} fs
.include "{netlist}"
.temp 125
.option {options}
Xdut in in in out 0 0 vdd vdd agate_nand3_1
Vin  in  0 0.5
Vvdd vdd 0 0.5
.op
.control
set num_threads=1
run
print v(out)
.endc
.end
"""


def test_nand3_low_level_against_plain_op(nand3_run, tmp_path):
    text, workdir = nand3_run
    row = next(line for line in (workdir / "levels.txt").read_text().splitlines()
               if re.match(r"fs\s+125\s+A=1 B=1 C=1\s", line))
    bench_level = float(row.split()[-3]) * 1e-3

    deck = tmp_path / "cross_check.sp"
    deck.write_text(CROSS_CHECK.format(
        library=pathlib.Path(os.environ["PDK_ROOT"]) / spice.MODELS,
        netlist=(workdir / "cells.spice").resolve(),
        options=common.spice_options(ROOT / "signoff" / "library.toml")))
    plain = subprocess.run(["ngspice", "-b", "-n", "-D", "ngbehavior=hsa", deck.name], cwd=tmp_path,
                           capture_output=True, text=True)
    assert plain.returncode == 0, plain.stdout + plain.stderr
    plain_level = float(re.search(r"^v\(out\) = (\S+)$", plain.stdout,
                                  re.MULTILINE).group(1))

    assert 1e-3 < plain_level < 0.05
    assert bench_level == pytest.approx(plain_level, rel=0.01)
