# ------------------------------------------------------------------
# test_vmin.py    tests of the minimum supply search
# ------------------------------------------------------------------

import collections
import dataclasses
import pathlib

import pytest

from agate.studies import vmin
from agate.studies.vmin import Probe, VminError

ROOT   = pathlib.Path(__file__).parent.parent
CASES  = pathlib.Path(__file__).parent / "cases" / "vmin"
LEVELS = pathlib.Path(__file__).parent / "cases" / "levels"
INV    = LEVELS / "agate_inv_1.spice"
REPORT = CASES / "report.rst"
VDD    = 0.37
STEP   = 1e-6   # V, either side of a bound

INVERTER = vmin.Subject("agate_inv_1", INV, ("A", "Y", "VGND", "VNB", "VPB", "VPWR"),
                        ("A",), ("Y",), vmin.SUPPLIES, vmin.GROUNDS, 6,
                        ((0,), (1,)), {(0,): (1,), (1,): (0,)}, ((1,), (0,)))

DYNAMIC = vmin.Condition("tt_025C", "tt", 25, 150e-9)
STATIC  = vmin.Condition("sf_n40C", "sf", -40, 0.0)


# ==================================================================
# Bounds
# ==================================================================

def test_high_level_just_above_bound_passes():
    level = vmin.HIGH_LIMIT * VDD + STEP
    assert vmin.level_passes(level, 1, VDD)
    assert vmin.margin(level, 1, VDD) == pytest.approx(STEP, abs=1e-9)


def test_high_level_just_below_bound_fails():
    level = vmin.HIGH_LIMIT * VDD - STEP
    assert not vmin.level_passes(level, 1, VDD)
    assert vmin.margin(level, 1, VDD) == pytest.approx(-STEP, abs=1e-9)


def test_low_level_just_below_bound_passes():
    level = vmin.LOW_LIMIT * VDD - STEP
    assert vmin.level_passes(level, 0, VDD)
    assert vmin.margin(level, 0, VDD) == pytest.approx(STEP, abs=1e-9)


def test_low_level_just_above_bound_fails():
    level = vmin.LOW_LIMIT * VDD + STEP
    assert not vmin.level_passes(level, 0, VDD)
    assert vmin.margin(level, 0, VDD) == pytest.approx(-STEP, abs=1e-9)


# ==================================================================
# Window bound
# ==================================================================

# Output crossing its bound
def judge_crossing(vector, crossing):
    bit = INVERTER.expected[vector][0]
    bound = (vmin.HIGH_LIMIT if bit else vmin.LOW_LIMIT) * VDD
    start = 0.0 if bit else VDD
    times = [0.0, crossing, 2 * vmin.WINDOW]
    waves = {"y": [start, bound, VDD - start]}
    return vmin.judge_transient(INVERTER, times, waves, [vector], [vmin.WINDOW], VDD)[0]


@pytest.mark.parametrize("vector", [(0,), (1,)], ids=["high", "low"])
def test_crossing_before_window_end_passes(vector):
    judged = judge_crossing(vector, vmin.WINDOW - 1e-6)
    assert judged.passes
    assert judged.worst > 0


@pytest.mark.parametrize("vector", [(0,), (1,)], ids=["high", "low"])
def test_crossing_after_window_end_fails(vector):
    judged = judge_crossing(vector, vmin.WINDOW + 1e-6)
    assert not judged.passes
    assert judged.worst < 0


def test_missing_transient_fails(tmp_path):
    with pytest.raises(VminError, match="missing"):
        vmin.read_transient(tmp_path, INVERTER, 1e-3)


# ==================================================================
# Least supply
# ==================================================================

RECORDS = [Probe(200, static=False), Probe(210, True, False), Probe(220, True, True),
           Probe(300, True, True), Probe(500, True, True)]


@pytest.mark.parametrize("descending", [False, True], ids=["ascending", "descending"])
def test_least_supply_in_either_order(descending):
    probes = sorted(RECORDS, key=lambda probe: probe.mv, reverse=descending)
    found, below = vmin.lowest_supply(probes, True)
    assert found.mv == 220
    assert below.mv == 210
    assert below.reason == "window"


def test_every_probe_failing_gives_none():
    probes = [Probe(500, static=False), Probe(1800, True, False), Probe(1150, True, False)]
    found, below = vmin.lowest_supply(probes, True)
    assert found is None
    assert below.mv == 1800


def test_static_only_ignores_windows():
    probes = [Probe(500, True), Probe(240, True), Probe(230, False)]
    found, below = vmin.lowest_supply(probes, False)
    assert (found.mv, below.mv, below.reason) == (240, 230, "static")


def test_pass_below_a_failure_is_not_picked():
    probes = [Probe(480, True, True), Probe(500, True, True), Probe(490, False)]
    found, below = vmin.lowest_supply(probes, True)
    assert (found.mv, below.mv) == (500, 490)


# ==================================================================
# Search
# ==================================================================

# Prober answering from thresholds
class Thresholds(vmin.Prober):
    def __init__(self, static, window, condition=DYNAMIC, subject=INVERTER):
        super().__init__(subject, condition, "unused", 1)
        self.static_passes = static
        self.window_passes = window
        self.runs = []

    def record(self, mv, kind, passes):
        probe = self.probe(mv)
        if getattr(probe, kind) is not None:
            raise VminError(f"{mv} mV simulated twice")
        setattr(probe, kind, passes)
        self.runs.append((kind, mv))
        return passes

    def static(self, mv):
        return self.record(mv, "static", self.static_passes(mv))

    def window(self, mv):
        return self.record(mv, "window", self.window_passes(mv))


def above(threshold):
    return lambda mv: mv >= threshold


def never(mv):
    return False


def searched(prober):
    outcome = vmin.search(prober)
    counts = collections.Counter(prober.runs)
    assert max(counts.values()) == 1
    return outcome


def test_static_floor_sets_minimum():
    outcome = searched(Thresholds(above(230), above(100)))
    assert (outcome.vmin_mv, outcome.set_by, outcome.floor_mv) == (230, "static", 230)


def test_window_sets_minimum():
    outcome = searched(Thresholds(above(230), above(317)))
    assert (outcome.vmin_mv, outcome.set_by, outcome.floor_mv) == (320, "window", 230)


def test_failing_window_at_start_searches_upward():
    prober = Thresholds(above(230), above(715))
    outcome = searched(prober)
    assert (outcome.vmin_mv, outcome.set_by) == (720, "window")
    assert ("window", 1800) in prober.runs


def test_failing_static_at_start_searches_upward():
    outcome = searched(Thresholds(above(715), above(100)))
    assert (outcome.vmin_mv, outcome.set_by, outcome.floor_mv) == (720, "static", None)


def test_never_passing_stops_at_ceiling():
    outcome = searched(Thresholds(above(230), never))
    assert (outcome.vmin_mv, outcome.set_by) == (None, "ceiling")
    assert outcome.text() == "above 1.80 V"


def test_floor_at_grid_bottom():
    outcome = searched(Thresholds(above(0), above(0)))
    assert (outcome.vmin_mv, outcome.set_by) == (vmin.BOTTOM_MV, "grid bottom")
    assert outcome.floor_mv == vmin.BOTTOM_MV


def test_static_condition_runs_no_window():
    prober = Thresholds(above(230), never, STATIC)
    outcome = searched(prober)
    assert (outcome.vmin_mv, outcome.set_by) == (230, "static")
    assert all(kind == "static" for kind, mv in prober.runs)


def test_bisected_floor_matches_the_sweep():
    macro = dataclasses.replace(INVERTER, bisect=True)
    for window in (above(100), above(317)):
        swept = searched(Thresholds(above(230), window))
        prober = Thresholds(above(230), window, subject=macro)
        bisected = searched(prober)
        assert ((bisected.vmin_mv, bisected.set_by, bisected.floor_mv)
                == (swept.vmin_mv, swept.set_by, swept.floor_mv))
        assert len(prober.runs) < len(swept.probes)


def test_bisected_floor_runs_operating_points_before_each_window():
    prober = Thresholds(above(230), above(317), subject=dataclasses.replace(INVERTER, bisect=True))
    searched(prober)
    for position, (kind, mv) in enumerate(prober.runs):
        if kind == "window":
            assert ("static", mv) in prober.runs[:position]


# ==================================================================
# Operating points
# ==================================================================

VECTORS = [(0,), (1,)]


@pytest.fixture
def output():
    return (CASES / "op_agate_inv_1.txt").read_text()


def test_operating_points_are_read(output):
    points = vmin.parse_static(output, INVERTER, VECTORS)
    assert [point.levels for point in points] == [(5.000005e-01,), (1.065039e-05,)]
    assert all(point.direct for point in points)
    assert all(vmin.point_passes(INVERTER, point, 0.5) for point in points)


def test_fallback_leaves_vector_unsettled(output):
    text = output.replace("vmin_vector 1\n", "vmin_vector 1\nNote: Transient op started\n")
    points = vmin.parse_static(text, INVERTER, VECTORS)
    assert points[0].direct
    assert (points[1].direct, points[1].levels) == (False, ())


def test_missing_end_marker_fails(output):
    with pytest.raises(VminError, match="end marker"):
        vmin.parse_static(output.replace("vmin_end 1\n", ""), INVERTER, VECTORS)


def test_garbled_level_fails(output):
    with pytest.raises(VminError, match="not a number"):
        vmin.parse_static(output.replace("y = 1.065039e-05", "y = 1.2.3e-01"),
                          INVERTER, VECTORS)


def test_missing_vector_fails(output):
    cut = output[:output.index("vmin_vector 1")] + "vmin_done\n"
    with pytest.raises(VminError, match="1 of 2 vectors"):
        vmin.parse_static(cut, INVERTER, VECTORS)


def test_error_outside_markers_fails(output):
    text = output.replace("vmin_done", "Error: no such vector y\nvmin_done")
    with pytest.raises(VminError, match="no such vector"):
        vmin.parse_static(text, INVERTER, VECTORS)


# ==================================================================
# Netlists and report
# ==================================================================

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(VminError, match="missing"):
        vmin.leaf("agate_inv_1", "!A", tmp_path / "agate_inv_1.spice", 6)


def test_netlist_without_the_cell_fails():
    with pytest.raises(VminError, match="0 subcircuits"):
        vmin.leaf("agate_inv_4", "!A", INV, 6)


def test_netlist_with_wrong_ports_fails():
    with pytest.raises(VminError, match="ports"):
        vmin.leaf("agate_inv_1", "!A", LEVELS / "ports_agate_inv_1.spice", 6)


def test_missing_report_fails(tmp_path):
    with pytest.raises(VminError, match="missing"):
        vmin.read_report(tmp_path / "vmin.rst", "tt_025C")


def test_report_without_condition_fails():
    with pytest.raises(VminError, match="fs_125C"):
        vmin.read_report(REPORT, "fs_125C")


def test_report_is_read():
    volts = vmin.read_report(REPORT, "tt_025C")
    assert volts == {"agate_inv_1": 0.21, "sky130_fd_sc_hd__inv_1": 0.24,
                     "agate_decoder_6to64": 0.33}


# ==================================================================
# Simulation
# ==================================================================

def test_inverter_at_half_volt(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    subject = vmin.leaf("agate_inv_1", "!A", INV, 6)
    prober = vmin.Prober(subject, vmin.conditions()["tt_025C"], tmp_path, 1)
    assert prober.static(500)
    assert prober.window(500)
    with pytest.raises(VminError, match="twice"):
        prober.static(500)
