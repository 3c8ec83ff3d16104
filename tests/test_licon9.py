# ------------------------------------------------------------------
# test_licon9.py    tests of the licon.9 spacing check
# ------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from agate.verify import licon9

ROOT = Path(__file__).resolve().parents[1]


# ==================================================================
# Synthetic cells
# ==================================================================

def write_cell(path, contacts, psdm_bottom_um=1.230, width_um=1.38):
    """A cell with 0.17 um poly contacts whose tops sit at the given
    heights, under a full-width PSDM strip from psdm_bottom_um up."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("synthetic")
    poly = layout.layer(66, 20)
    licon = layout.layer(66, 44)
    psdm = layout.layer(94, 20)
    boundary = layout.layer(235, 4)
    for index, top in enumerate(contacts):
        x = 300 + 500 * index
        y = int(round(top * 1000))
        cell.shapes(poly).insert(db.Box(x - 50, y - 220, x + 220, y + 50))
        cell.shapes(licon).insert(db.Box(x, y - 170, x + 170, y))
    width = int(round(width_um * 1000))
    cell.shapes(psdm).insert(db.Box(0, int(round(psdm_bottom_um * 1000)), width, 2570))
    cell.shapes(boundary).insert(db.Box(0, 0, width, 2380))
    layout.write(str(path))
    return path


# ==================================================================
# Limit
# ==================================================================

def test_spacing_just_inside_passes(tmp_path):
    path = write_cell(tmp_path / "inside.gds", [1.115])
    result = licon9.check([path])[0]
    assert result.spacing_um == pytest.approx(0.115)
    assert result.passed


def test_spacing_just_outside_fails(tmp_path):
    path = write_cell(tmp_path / "outside.gds", [1.125])
    result = licon9.check([path])[0]
    assert result.spacing_um == pytest.approx(0.105)
    assert not result.passed
    assert licon9.main([str(path)]) == 1


def test_overlap_fails(tmp_path):
    path = write_cell(tmp_path / "overlap.gds", [1.300])
    result = licon9.check([path])[0]
    assert result.overlap
    assert not result.passed


def test_contact_off_poly_is_not_counted(tmp_path):
    path = write_cell(tmp_path / "diffusion.gds", [])
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    cell.shapes(layout.layer(66, 44)).insert(db.Box(300, 1100, 470, 1270))
    layout.write(str(path))
    result = licon9.check([path])[0]
    assert result.contacts == 0
    assert result.passed


# ==================================================================
# Worst pick
# ==================================================================

@pytest.mark.parametrize("tops", [[1.060, 1.110], [1.110, 1.060]])
def test_least_spacing_in_either_order(tmp_path, tops):
    path = write_cell(tmp_path / "two.gds", tops)
    result = licon9.check([path])[0]
    assert result.spacing_um == pytest.approx(0.120)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_cell_in_either_order(tmp_path, order):
    paths = [write_cell(tmp_path / "wide.gds", [1.000]),
             write_cell(tmp_path / "tight.gds", [1.100])]
    results = licon9.check([paths[i] for i in order])
    assert licon9.worst(results).spacing_um == pytest.approx(0.130)


def test_failing_cell_is_worst_even_when_listed_last(tmp_path):
    paths = [write_cell(tmp_path / "ok.gds", [1.100]),
             write_cell(tmp_path / "bad.gds", [1.300])]
    least = licon9.worst(licon9.check(paths))
    assert least.overlap


# ==================================================================
# Bad input
# ==================================================================

def test_missing_file_fails(tmp_path):
    with pytest.raises(licon9.RuleError):
        licon9.check([tmp_path / "absent.gds"])
    assert licon9.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(licon9.RuleError):
        licon9.check([path])


def test_context_without_boundary_fails(tmp_path):
    path = write_cell(tmp_path / "cell.gds", [1.100])
    layout = db.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.find_layer(235, 4))
    bare = tmp_path / "bare.gds"
    layout.write(str(bare))
    with pytest.raises(licon9.RuleError):
        licon9.check([bare], tap_path=path)


# ==================================================================
# Built cells against the layout scripts
# ==================================================================

def test_inverter_spacing_matches_its_script():
    """The inverter script puts its poly contact top at 1.115 um and the
    PSDM strip starts at 1.230 um, so the spacing is 0.115 um."""
    gds = ROOT / "build" / "gds" / "agate_inv_1.gds"
    tap = ROOT / "build" / "gds" / "agate_tap_1.gds"
    results = licon9.check([gds], tap_path=tap)
    assert [round(result.spacing_um, 3) for result in results] == [0.115] * 3
