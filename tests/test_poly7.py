# ------------------------------------------------------------------
# test_poly7.py    tests of the poly.7 source/drain length check
# ------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from agate.verify import poly7

ROOT = Path(__file__).resolve().parents[1]


# ==================================================================
# Synthetic cells
# ==================================================================

def um(value):
    return int(round(value * 1000))


def write_cell(path, diffusions, gates, name="synthetic"):
    """Diffusion boxes and vertical gate lines (x, length) that cross
    from 0.1 um below the lowest diffusion to 0.1 um above the highest,
    all in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    diff = layout.layer(65, 20)
    poly = layout.layer(66, 20)
    for box in diffusions:
        cell.shapes(diff).insert(db.Box(*[um(value) for value in box]))
    bottom = min(box[1] for box in diffusions) - 0.1 if diffusions else 0.0
    top = max(box[3] for box in diffusions) + 0.1 if diffusions else 1.0
    for x, length in gates:
        cell.shapes(poly).insert(db.Box(um(x), um(bottom), um(x + length), um(top)))
    layout.write(str(path))
    return path


def one_gate(path, left, right, name="synthetic"):
    """A 0.42 um diffusion with one 0.15 um gate, `left` and `right` um
    of diffusion on either side."""
    return write_cell(path, [(0.0, 0.0, left + 0.15 + right, 0.42)], [(left, 0.15)], name)


# ==================================================================
# Limit
# ==================================================================

def test_length_at_the_limit_passes(tmp_path):
    result = poly7.check([one_gate(tmp_path / "at.gds", 0.25, 0.25)])[0]
    assert result.gates == 1
    assert result.length_um == pytest.approx(0.25)
    assert result.passed


@pytest.mark.parametrize("left, right", [(0.245, 0.30), (0.30, 0.245)])
def test_length_just_under_fails_on_either_side(tmp_path, left, right):
    path = one_gate(tmp_path / "under.gds", left, right)
    result = poly7.check([path])[0]
    assert result.length_um == pytest.approx(0.245)
    assert result.short == 1
    assert not result.passed
    assert poly7.main([str(path)]) == 1


def test_step_beside_a_gate_fails(tmp_path):
    """The N diffusion of an AOI21 that is 0.42 um high under its first
    gate and 0.52 um under the next two, with the step 0.15 um left of
    the second gate (0.83 um - 0.68 um by hand)."""
    path = write_cell(tmp_path / "step.gds",
                      [(0.135, 0.235, 0.680, 0.655), (0.680, 0.235, 1.705, 0.755)],
                      [(0.40, 0.15), (0.83, 0.15), (1.27, 0.16)])
    result = poly7.check([path])[0]
    assert result.length_um == pytest.approx(0.150)
    assert result.short == 1


def test_same_gates_on_one_diffusion_pass(tmp_path):
    """Without the step the least length is at the left end, 0.40 um -
    0.135 um."""
    path = write_cell(tmp_path / "flat.gds", [(0.135, 0.235, 1.705, 0.755)],
                      [(0.40, 0.15), (0.83, 0.15), (1.27, 0.16)])
    result = poly7.check([path])[0]
    assert result.length_um == pytest.approx(0.265)
    assert result.passed


def test_poly_off_diffusion_is_no_gate(tmp_path):
    path = write_cell(tmp_path / "off.gds", [(0.0, 0.0, 0.7, 0.42)], [(0.30, 0.15)])
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(66, 20)).insert(db.Box(900, 0, 1050, 420))
    layout.write(str(path))
    result = poly7.check([path])[0]
    assert result.gates == 1
    assert result.passed


# ==================================================================
# Least pick
# ==================================================================

@pytest.mark.parametrize("lengths", [(0.26, 0.30), (0.30, 0.26)])
def test_least_length_in_either_order(tmp_path, lengths):
    first, second = lengths
    path = write_cell(tmp_path / "two.gds",
                      [(0.0, 0.0, 2 * first + 0.15, 0.42),
                       (2.0, 0.0, 2.0 + 2 * second + 0.15, 0.42)],
                      [(first, 0.15), (2.0 + second, 0.15)])
    result = poly7.check([path])[0]
    assert result.gates == 2
    assert result.length_um == pytest.approx(0.26)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_cell_in_either_order(tmp_path, order):
    paths = [one_gate(tmp_path / "wide.gds", 0.40, 0.40, "wide"),
             one_gate(tmp_path / "tight.gds", 0.27, 0.40, "tight")]
    least = poly7.worst(poly7.check([paths[i] for i in order]))
    assert least.cell == "tight"
    assert least.length_um == pytest.approx(0.27)


def test_a_failing_cell_fails_the_run_when_listed_last(tmp_path):
    paths = [one_gate(tmp_path / "ok.gds", 0.30, 0.30, "ok"),
             one_gate(tmp_path / "bad.gds", 0.20, 0.30, "bad")]
    assert poly7.main([str(path) for path in paths]) == 1


# ==================================================================
# Bad input
# ==================================================================

def test_missing_file_fails(tmp_path):
    with pytest.raises(poly7.RuleError):
        poly7.check([tmp_path / "absent.gds"])
    assert poly7.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(poly7.RuleError):
        poly7.check([path])
    assert poly7.main([str(path)]) == 2


def test_layouts_without_a_gate_fail(tmp_path):
    path = write_cell(tmp_path / "empty.gds", [(0.0, 0.0, 0.7, 0.42)], [])
    with pytest.raises(poly7.RuleError):
        poly7.check([path])
    assert poly7.main([str(path)]) == 2


# ==================================================================
# Built cell against its layout script
# ==================================================================

def test_aoi21_lengths_match_its_script():
    """The AOI21 script puts the B1 gate at x = 0.40 um on diffusion that
    starts at 0.135 um, the least length in the cell, and draws one N
    diffusion with no step."""
    result = poly7.check([ROOT / "build" / "gds" / "agate_aoi21_1.gds"])[0]
    assert result.gates == 6
    assert result.length_um == pytest.approx(0.265)
    assert result.passed
