# ------------------------------------------------------------------
# test_vmin_runs.py    minimum-supply runs and their second decks
# ------------------------------------------------------------------

import dataclasses
import pathlib
import re
import subprocess

import pytest

from agate.characterizer import spice
from agate.macro import decode
from agate.studies import vmin
from agate.studies.vmin import VminError

ROOT      = pathlib.Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
REPORT    = ROOT / "doc" / "vmin.rst"
MODEL     = ROOT / "verilog" / "agate_decoder_6to64.v"
LOAD_FF   = 6


@pytest.fixture(scope="module")
def found():
    return vmin.conditions(ROOT / "char" / "corners.toml")


def cell(name, function):
    return vmin.leaf(name, function, EXTRACTED / f"{name}.spice", LOAD_FF)


def ngspice(folder, deck):
    (folder / "second.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "-n", "-D", "ngbehavior=hsa", "second.sp"],
                          cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


# ==================================================================
# hd inverter at ss
# ==================================================================

def test_hd_inverter_misses_the_window_at_ss_and_passes_higher(found, tmp_path):
    # Its operating points hold at 0.50 V, but the output does not reach
    # the bounds within the window, so the search has to go upward
    prober = vmin.Prober(cell("sky130_fd_sc_hd__inv_1", "!A"), found["ss_n40C"], tmp_path, 1)
    assert prober.static(500)
    assert not prober.window(500)
    assert prober.both(vmin.CEILING_MV)


# ==================================================================
# Macro at ss, -40 C and 0.35 V
# ==================================================================

def test_macro_decodes_statically_at_ss_and_0v35(found, tmp_path):
    # With gmin 1e-18 and the default abstol, ngspice puts every wordline
    # near 0.04 V or 0.21 V here while the circuit decodes, so the static
    # check must not take such a point
    subject = vmin.macro(EXTRACTED / "agate_decoder_6to64.spice", MODEL, tmp_path / "model")
    chosen = [vector for vector in subject.vectors
              if vector in {(0, 0, 0, 0, 0, 0, 0), (1, 1, 1, 1, 1, 1, 0),
                            (0, 0, 0, 1, 0, 1, 0), (0, 0, 0, 1, 0, 1, 1)}]
    subject = dataclasses.replace(subject, vectors=tuple(chosen))
    prober = vmin.Prober(subject, found["ss_n40C"], tmp_path / "run", 2)
    assert prober.static(350)


# ==================================================================
# Second decks at the reported minimum
# ==================================================================

def test_inverter_transfer_curve_agrees_with_operating_points(found, tmp_path):
    # A DC sweep of the input in its own deck, with ngspice's default
    # solver and tolerances, against the sweep's two operating points
    vdd = vmin.read_report(REPORT, "tt_025C")["agate_inv_1"]
    subject = cell("agate_inv_1", "!A")
    text = vmin.ngspice(tmp_path / "op",
                        vmin.static_deck(subject, found["tt_025C"], vdd, [(0,), (1,)]))
    points = vmin.parse_static(text, subject, [(0,), (1,)])
    assert all(point.direct for point in points)

    nodes = {"A": "a", "Y": "y", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
    ports = spice.read_ports(EXTRACTED / "agate_inv_1.spice", "agate_inv_1", VminError)
    output = ngspice(tmp_path, f"""* transfer curve of agate_inv_1 at {vdd} V
.lib {spice.models(VminError)} tt
.temp 25
.option {vmin.configured_options()}
.include "{EXTRACTED / 'agate_inv_1.spice'}"
Xinv {' '.join(nodes[port.upper()] for port in ports)} agate_inv_1
Vdd vdd 0 {vdd}
Vin a 0 0
Cy y 0 6f
.control
dc vin 0 {vdd} {vdd / 50}
let first = y[0]
let last = y[length(y) - 1]
print first last
.endc
.end
""")
    first = float(re.search(r"^first\s*=\s*(\S+)", output, re.MULTILINE).group(1))
    last = float(re.search(r"^last\s*=\s*(\S+)", output, re.MULTILINE).group(1))
    assert abs(first - points[0].levels[0]) <= 5e-3
    assert abs(last - points[1].levels[0]) <= 5e-3
    assert first >= 0.9 * vdd and last <= 0.1 * vdd


def test_macro_decodes_at_its_reported_minimum(tmp_path):
    # Its own deck starts from ngspice's operating point, moves the
    # address from 0 to 45 with en_n high, and selects it one window later
    vdd = vmin.read_report(REPORT, "tt_025C")[decode.MACRO]
    address, window, ramp = 45, 1e-3, 150e-9
    change, select = 2 * window, 3 * window
    judged = select + window
    ports = " ".join(decode.node(port) for port in decode.port_names())
    bits = "\n".join(
        f"Va{bit} addr_{bit} 0 PWL(0 0 {change:g} 0 {change + ramp:g} {vdd * ((address >> bit) & 1):g})"
        for bit in range(6))
    loads = "\n".join(f"Cl{row} wl_n_{row} 0 20f" for row in range(64))
    measures = "\n".join(f".meas tran row{row} FIND v(wl_n_{row}) AT={judged:g}"
                         for row in range(64))
    output = ngspice(tmp_path, f"""* agate_decoder_6to64 selecting address {address} at {vdd} V
.lib {spice.models(VminError)} tt
.temp 25
.option {vmin.configured_options()}
.include "{EXTRACTED / 'agate_decoder_6to64.spice'}"
Xdut {ports} agate_decoder_6to64
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
{bits}
Ven en_n 0 PWL(0 0 {window:g} 0 {window + ramp:g} {vdd} {select:g} {vdd} {select + ramp:g} 0)
{loads}
.tran {window / 100:g} {judged:g}
{measures}
.end
""")
    levels = {int(row): float(value)
              for row, value in re.findall(r"^row(\d+)\s*=\s*(\S+)", output, re.MULTILINE)}
    assert sorted(levels) == list(range(64))
    assert levels[address] <= 0.1 * vdd
    assert all(level >= 0.9 * vdd for row, level in levels.items() if row != address)


def test_macro_point_from_the_fallback_is_settled_by_a_transient(found, tmp_path, monkeypatch):
    # The first vector is reported as reached through the fallback, so its
    # levels must come from a transient that holds it from power-up
    subject = vmin.macro(EXTRACTED / "agate_decoder_6to64.spice", MODEL, tmp_path / "model")
    subject = dataclasses.replace(subject, vectors=((0, 0, 0, 1, 0, 1, 0),))
    parse = vmin.parse_static

    def fallback(*args, **kwargs):
        return [dataclasses.replace(point, levels=(), direct=False)
                for point in parse(*args, **kwargs)]

    monkeypatch.setattr(vmin, "parse_static", fallback)
    prober = vmin.Prober(subject, found["ss_n40C"], tmp_path / "run", 1)
    assert prober.static(350)
    assert prober.probe(350).settled == 1
