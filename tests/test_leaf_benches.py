# ------------------------------------------------------------------
# test_leaf_benches.py    cross-checks of the leaf delay and leakage decks
# ------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

import pytest

from agate.characterizer import common, spice

ROOT      = pathlib.Path(__file__).parent.parent
BENCHES   = ROOT / "benches"
EXTRACTED = ROOT / "build" / "extracted"
SIGNOFF   = ROOT / "build" / "signoff" / "library" / "spec"
CONFIG    = ROOT / "signoff" / "library.toml"
MODELS    = "sky130A/libs.tech/combined/sky130.lib.spice"
CELLS     = ("agate_inv_1", "agate_nand3_1", "agate_nor3_1", "agate_nand2_1", "agate_nor2_1",
             "agate_aoi21_1", "agate_oai21_1")
STAGES    = (["inv"] + [f"{cell}_{pin}" for cell in ("nand3", "nor3") for pin in "abc"]
             + [f"{cell}_{pin}" for cell in ("nand2", "nor2") for pin in "ab"]
             + ["aoi21_a1", "aoi21_a2", "aoi21_b1_00", "aoi21_b1_01", "aoi21_b1_10",
                "oai21_a1", "oai21_a2", "oai21_b1_01", "oai21_b1_10", "oai21_b1_11"])
FIGURE    = re.compile(r"^(\w+_(?:ns|pa)) = (\S+)$", re.MULTILINE)


def models():
    return pathlib.Path(os.environ["PDK_ROOT"]) / MODELS


def ngspice(folder, text):
    # signoff runs its decks in ngspice's HSPICE mode, so this does too.
    # -n keeps a user's .spiceinit out of the run.
    (folder / "run.sp").write_text(text)
    return subprocess.run(["ngspice", "-n", "-D", "ngbehavior=hsa", "-b", "run.sp"],
                          cwd=folder, capture_output=True, text=True)


def bench_deck(name, process, temp, cells=CELLS):
    title, body = (BENCHES / f"{name}.sp").read_text().split("\n", 1)
    header = [title,
              *spice.model_lines(process, RuntimeError),
              f".temp {temp}",
              f".option {common.spice_options(CONFIG)}",
              ".param vdd = 0.5"]
    header += [f'.include "{EXTRACTED / cell}.spice"' for cell in cells]
    return "\n".join(header) + "\n" + body


@pytest.fixture(scope="module")
def bench():
    # The figures that signoff/library.toml judged at ss and -40 C, read
    # from its run rather than simulated again
    log = SIGNOFF / "leaf_delay" / "ss_n40C_0v50" / "run.log"
    assert log.is_file(), f"{log} is missing (run make signoff first)"
    return {name: float(value) for name, value in FIGURE.findall(log.read_text())}


# ==================================================================
# Delay against a second simulation
# ==================================================================

# The NOR3 stage alone, written apart from the bench, with a fifth of
# its time step, and its 50% crossings found here from the waveforms
SECOND = """\
* NOR3 stage for the delay cross-check
.lib {models} ss
.temp -40
.option {options}
.include "{extracted}/agate_inv_1.spice"
.include "{extracted}/agate_nor3_1.spice"
Vdd vdd 0 0.5
Vin in 0 pwl(0 0 10u 0 12u 0.5 310u 0.5 312u 0)
Xdriver in a 0 0 vdd vdd agate_inv_1
Xnor a 0 0 y 0 0 vdd vdd agate_nor3_1
Xload1 y l1 0 0 vdd vdd agate_inv_1
Xload2 y l2 0 0 vdd vdd agate_inv_1
Xload3 y l3 0 0 vdd vdd agate_inv_1
Xload4 y l4 0 0 vdd vdd agate_inv_1
.control
set num_threads=1
tran 20n 600u 0 20n
wrdata waves.txt v(a) v(y)
.endc
.end
"""


def crossings(times, values, level):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before - level) * (after - level) < 0:
            share = (level - before) / (after - before)
            sense = "rise" if after > before else "fall"
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), sense))
    return found


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    done = ngspice(folder, SECOND.format(models=models(), extracted=EXTRACTED,
                                         options=common.spice_options(CONFIG)))
    assert done.returncode == 0, done.stdout + done.stderr

    rows = [line.split() for line in (folder / "waves.txt").read_text().splitlines()
            if line.strip()]
    times = [float(row[0]) for row in rows]
    a = [float(row[1]) for row in rows]
    y = [float(row[3]) for row in rows]
    return crossings(times, a, 0.25), crossings(times, y, 0.25), y


def test_nor3_edges_against_second_simulation(bench, second):
    a_edges, y_edges, y = second
    assert [sense for _, sense in a_edges] == ["fall", "rise"]
    assert [sense for _, sense in y_edges] == ["rise", "fall"]
    assert y[0] < 0.05 and max(y) > 0.45

    rise_ns = (y_edges[0][0] - a_edges[0][0]) * 1e9
    fall_ns = (y_edges[1][0] - a_edges[1][0]) * 1e9
    assert bench["nor3_a_rise_ns"] == pytest.approx(rise_ns, rel=0.02)
    assert bench["nor3_a_fall_ns"] == pytest.approx(fall_ns, rel=0.02)


def test_bench_prints_every_edge(bench):
    edges = [f"{stage}_{edge}_ns" for stage in STAGES for edge in ("rise", "fall")]
    assert sorted(bench) == sorted(edges)
    assert all(value > 0 for value in bench.values())


def test_stage_that_never_switches_prints_no_figure(tmp_path):
    # A NAND2 whose output is held low by a resistor never rises, and its
    # rows must not take the figures of the stage before
    stuck = tmp_path / "stuck.spice"
    stuck.write_text(".subckt agate_nand2_1 A B Y VGND VNB VPB VPWR\n"
                     "R1 Y VGND 1k\n.ends\n")
    deck = bench_deck("leaf_delay", "tt", 25,
                      cells=[cell for cell in CELLS if cell != "agate_nand2_1"])
    deck = deck.replace(".param unit  = 100n", ".param unit  = 1n")
    deck = deck.replace("\n.param vdd = 0.5", f'\n.param vdd = 0.5\n.include "{stuck}"', 1)
    done = ngspice(tmp_path, deck)
    figures = dict(FIGURE.findall(done.stdout))
    assert "nand2_a_rise_ns" not in figures and "nand2_b_fall_ns" not in figures
    assert "nor3_c_rise_ns" in figures and "nor2_a_rise_ns" in figures
    assert re.search(r"^nand2_a_rise_ns =\s*$", done.stdout, re.MULTILINE)


def test_bench_without_nor3_netlist_prints_no_figure(tmp_path):
    done = ngspice(tmp_path, bench_deck("leaf_delay", "ss", -40, cells=CELLS[:2]))
    assert "nor3_a_rise_ns =" not in done.stdout
    assert re.search(r"error", done.stdout + done.stderr, re.IGNORECASE)


# ==================================================================
# Leakage against a second simulation
# ==================================================================

@pytest.fixture(scope="module")
def leakage(tmp_path_factory):
    done = ngspice(tmp_path_factory.mktemp("leakage"), bench_deck("leaf_leakage", "tt", 125))
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


# Each cell's current is taken here on the ground side, where it
# leaves through VGND and VNB, with its inputs in the order C, B, A
GROUND_SIDE = """\
* NOR3 and NAND3 ground current for the leakage cross-check
.lib {models} tt
.temp 125
.option {options}
.include "{extracted}/agate_nand3_1.spice"
.include "{extracted}/agate_nor3_1.spice"
Vdd vdd 0 0.5
Vnor  nor_ground  0 0
Vnand nand_ground 0 0
Xnor  0 0 vdd ynor nor_ground nor_ground vdd vdd agate_nor3_1
Xnand vdd vdd vdd ynand nand_ground nand_ground vdd vdd agate_nand3_1
.control
set num_threads=1
op
let nor_ground = i(vnor)
let nand_ground = i(vnand)
print nor_ground nand_ground
.endc
.end
"""


def test_leakage_against_ground_current(leakage, tmp_path):
    done = ngspice(tmp_path, GROUND_SIDE.format(models=models(), extracted=EXTRACTED,
                                                options=common.spice_options(CONFIG)))
    assert done.returncode == 0, done.stdout + done.stderr
    values = [float(value) for value in
              re.findall(r"^\w+_ground = (\S+)$", done.stdout, re.MULTILINE)]
    assert len(values) == 2
    nor3_c_high, nand3_all_high = (value * 1e12 for value in values)

    # C alone high against A alone high differ by a fifth, so a swapped
    # input order fails as well as a factor of two
    assert leakage["nor3_001_pa"] == pytest.approx(nor3_c_high, rel=0.05)
    assert leakage["nor3_100_pa"] != pytest.approx(nor3_c_high, rel=0.05)
    assert leakage["nand3_111_pa"] == pytest.approx(nand3_all_high, rel=0.05)


def test_leakage_prints_every_state(leakage):
    states = ["inv_0", "inv_1"]
    states += [f"{cell}_{a}{b}{c}" for cell in ("nand3", "nor3", "aoi21", "oai21")
               for a in "01" for b in "01" for c in "01"]
    states += [f"{cell}_{a}{b}" for cell in ("nand2", "nor2") for a in "01" for b in "01"]
    assert sorted(leakage) == sorted(f"{state}_pa" for state in states)
    assert all(value > 0 for value in leakage.values())
