# ------------------------------------------------------------------
# test_kitdrc.py    tests of the kit DRC deck runner
# ------------------------------------------------------------------

import pathlib

import klayout.db as db
import pytest

from agate.verify import kitdrc
from agate.verify.kitdrc import DrcError

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kitdrc"

NWELL = (64, 20)


# ==================================================================
# Report reading
# ==================================================================

def test_clean_report_has_no_violation():
    assert sum(kitdrc.read_report(CASES / "clean.lyrdb", "agate_top").values()) == 0


def test_violations_are_counted_by_rule_with_their_multiplicity():
    found = kitdrc.read_report(CASES / "two_rules.lyrdb", "agate_top")
    assert found == {"nwell.2a": 2, "li.3": 2}


@pytest.mark.parametrize("case, message", [
    ("absent.lyrdb",           "wrote no report"),
    ("garbled.lyrdb",          "unreadable report"),
    ("no_items.lyrdb",         "no items section"),
    ("no_category.lyrdb",      "names no rule"),
    ("bad_multiplicity.lyrdb", "unreadable multiplicity"),
    ("other_top.lyrdb",        "report of cell agate_block"),
])
def test_missing_or_garbled_report_fails(case, message):
    with pytest.raises(DrcError, match=message):
        kitdrc.read_report(CASES / case, "agate_top")


def test_missing_gds_fails(tmp_path):
    assert kitdrc.main([str(tmp_path / "absent.gds"), "--report",
                        str(tmp_path / "report.lyrdb")]) == 1


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(DrcError, match="deck .* is missing"):
        kitdrc.deck_path()


# ==================================================================
# The deck on drawn wells
# ==================================================================

def wells(path, gaps_um):
    # Pairs of 2 um N-well squares side by side, one pair a gap, 10 um apart
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wells")
    layer = layout.layer(*NWELL)
    for index, gap in enumerate(gaps_um):
        y = index * 10000
        top.shapes(layer).insert(db.Box(0, y, 2000, y + 2000))
        left = 2000 + round(gap * 1000)
        top.shapes(layer).insert(db.Box(left, y, left + 2000, y + 2000))
    layout.write(str(path))


def test_deck_finds_a_well_gap_just_under_nwell_2a(tmp_path, capsys):
    # nwell.2a asks 1.27 um: the pair 1.26 um apart fails, the pair at
    # 1.27 um passes, so exactly one violation is found
    gds, report = tmp_path / "wells.gds", tmp_path / "wells.lyrdb"
    wells(gds, [1.26, 1.27])
    assert kitdrc.main([str(gds), "--report", str(report), "--threads", "1"]) == 1
    assert "kitdrc: 1 violations in wells" in capsys.readouterr().out
    assert kitdrc.read_report(report, "wells") == {"nwell.2a": 1}
