# ------------------------------------------------------------------
# test_macro_layout.py    tests of the decoder layout generator
# ------------------------------------------------------------------

import pathlib
import shutil
import subprocess
import sys

import pytest

from agate.macro import layout
from agate.macro.layout import LayoutError, Shape

ROOT  = pathlib.Path(__file__).resolve().parent.parent
LEF   = ROOT / "lef"
MAG   = ROOT / "build" / "mag"
CASES = pathlib.Path(__file__).parent / "cases" / "macro"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "agate.macro", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def leaves():
    assert (MAG / "agate_inv_1.mag").is_file(), "leaf layouts are not built (run make)"
    return layout.read_leaves(LEF, MAG)


@pytest.fixture(scope="module")
def rows(leaves):
    return layout.floorplan(leaves, 6)


def leaves_with(tmp_path, case):
    # The committed leaf LEFs with one replaced by a case
    for path in LEF.glob("agate_*.lef"):
        shutil.copy(path, tmp_path)
    shutil.copy(CASES / case, tmp_path / case)
    return tmp_path


# ==================================================================
# Parameters and inputs
# ==================================================================

@pytest.mark.parametrize("bits", [5, 7])
def test_width_past_each_end_fails(leaves, bits):
    with pytest.raises(LayoutError, match=f"address width {bits} is not supported"):
        layout.floorplan(leaves, bits)


@pytest.mark.parametrize("bits", [5, 7])
def test_width_past_each_end_fails_on_the_command_line(tmp_path, bits):
    result = run("--address-bits", str(bits), "--output", str(tmp_path / "out.tcl"))
    assert result.returncode == 2
    assert "not supported" in result.stderr
    assert not (tmp_path / "out.tcl").exists()


@pytest.mark.parametrize("text", ["six", "6.0", ""])
def test_garbled_width_fails(tmp_path, text):
    result = run("--address-bits", text, "--output", str(tmp_path / "out.tcl"))
    assert result.returncode == 2
    assert "address-bits" in result.stderr
    assert not (tmp_path / "out.tcl").exists()


def test_missing_leaf_lef_fails(tmp_path):
    for path in LEF.glob("agate_*.lef"):
        if path.name != "agate_nor3_1.lef":
            shutil.copy(path, tmp_path)
    result = run("--lef-dir", str(tmp_path), "--output", str(tmp_path / "out.tcl"))
    assert result.returncode == 2
    assert "agate_nor3_1.lef is missing" in result.stderr


def test_missing_leaf_layout_fails(tmp_path):
    for path in MAG.glob("agate_*_*.mag"):
        if path.name != "agate_tap_1.mag" and "decoder" not in path.name:
            shutil.copy(path, tmp_path)
    with pytest.raises(LayoutError, match="agate_tap_1.mag is missing"):
        layout.read_leaves(LEF, tmp_path)


def test_garbled_leaf_lef_fails(tmp_path):
    with pytest.raises(LayoutError, match="SIZE line does not parse"):
        layout.read_leaves(leaves_with(tmp_path, "agate_inv_4.lef"), MAG)


def test_leaf_of_part_site_width_fails(tmp_path):
    text = (LEF / "agate_inv_1.lef").read_text().replace("SIZE 1.380 BY", "SIZE 1.400 BY")
    (tmp_path / "agate_inv_1.lef").write_text(text)
    with pytest.raises(LayoutError, match="whole number of sites"):
        layout.read_lef(tmp_path / "agate_inv_1.lef")


def test_moved_leaf_pin_fails(tmp_path):
    # The array rows contact the NOR3's A pin at a fixed point, which a
    # pin moved by one site no longer covers
    moved = layout.read_leaves(leaves_with(tmp_path, "agate_nor3_1.lef"), MAG)
    with pytest.raises(LayoutError, match=r"pa_n\[0\]: the contact at \(0.690, 1.190\) is off its pin"):
        layout.wire(layout.floorplan(moved, 6))


def test_leaf_of_wrong_height_fails(tmp_path):
    text = (LEF / "agate_inv_1.lef").read_text().replace("BY 2.380", "BY 2.720")
    (tmp_path / "agate_inv_1.lef").write_text(text)
    with pytest.raises(LayoutError, match="is not 2.38 um high"):
        layout.read_lef(tmp_path / "agate_inv_1.lef")


# ==================================================================
# Floorplan
# ==================================================================

def test_rows_and_outline(rows, leaves):
    assert len(rows) == 16 + 2 + 64
    for row in rows:
        sites = sorted((instance.site, leaves[instance.cell].width // layout.SITE)
                       for instance in row.instances)
        assert sites[0] == (0, 1)
        assert [instance.cell for instance in row.instances if instance.site == 0] == ["agate_tap_1"]
        covered = [site for start, width in sites for site in range(start, start + width)]
        assert covered == list(range(layout.SITES))


def test_every_diffusion_is_within_tap_reach(rows):
    # The library's rule is 14 um from a tap contact in the same row, and
    # every row is one tap followed by at most 16 sites
    assert layout.WIDTH <= 14000
    assert all(row.instances[0].cell == "agate_tap_1" for row in rows)


def test_lines_keep_the_via_limited_pitch():
    tracks = [layout.line_x(track) for track in range(layout.LINES)]
    assert [b - a for a, b in zip(tracks, tracks[1:])] == [340] * 19
    assert tracks[0] - layout.VGND_STRAP[1] - layout.VIA_PAD_M2[0] // 2 == layout.SPACE
    assert layout.VPWR_STRAP[0] - tracks[-1] - layout.VIA_PAD_M2[0] // 2 == layout.SPACE
    used = list(layout.PA_TRACKS) + list(layout.PB_TRACKS) + list(layout.EN_TRACKS)
    assert sorted(used) == list(range(layout.LINES))


def test_every_row_takes_its_own_lines(rows):
    array = [row for row in rows if row.kind == "array"]
    assert len(array) == 64
    for k, row in enumerate(array):
        nets = {connection.net: connection.targets for connection in row.connections}
        assert nets[f"pa_n[{k % 8}]"] == [layout.line_x(layout.pa_track(k % 8))]
        assert nets[f"pb_n[{k // 8}]"] == [layout.line_x(layout.pb_track(k // 8))]
        assert nets[f"row_en_n[{k // 16}]"] == [layout.line_x(layout.en_track(k // 16))]
        assert nets[f"wl_n[{k}]"] == ["right"]


def test_array_starts_with_an_unflipped_row(rows):
    # A latch array whose first row has VGND at the bottom abuts the
    # macro rail for rail
    array = [row for row in rows if row.kind == "array"]
    assert not array[0].flipped()
    assert [row.flipped() for row in array] == [k % 2 == 1 for k in range(64)]
    assert [shape.net for shape in layout.rail_shapes(array[0])] == ["VGND", "VPWR"]


def test_wordline_pins_leave_their_own_rows(rows):
    shapes = layout.wire(rows) + layout.supply_shapes(rows)
    ports = {name: box for name, _, _, _, box in layout.port_shapes(rows, shapes, 6)}
    first = len(rows) - 64
    for k in range(64):
        x1, y1, x2, y2 = ports[f"wl_n[{k}]"]
        bottom = (first + k) * layout.HEIGHT
        assert x2 == layout.WIDTH
        assert bottom < y1 < y2 < bottom + layout.HEIGHT


def test_complements_are_made_before_their_first_use():
    made = {}
    for index, (_, _, _, role) in layout.SLOTS.items():
        if isinstance(role, tuple) and role[0] in ("xpa", "xpb"):
            made[f"{role[0]}_a_n[{role[1]}]"] = index
    for index, (prefix, unit) in enumerate(layout.CHAIN_ORDER):
        for bit in range(3):
            if not (unit >> bit) & 1:
                assert made[f"{prefix}_a_n[{bit}]"] < index


# ==================================================================
# Spacing of the drawn wires
# ==================================================================

@pytest.mark.parametrize("gap, close", [(139, True), (140, False)])
def test_spacing_limit(gap, close):
    first = Shape("metal1", 0, 0, 500, 140, "a")
    second = Shape("metal1", 0, 140 + gap, 500, 280 + gap, "b")
    assert layout.too_close(first, second) is close
    assert layout.too_close(second, first) is close


@pytest.mark.parametrize("gap_x, gap_y, close", [(100, 139, True), (139, 100, True),
                                                  (140, 100, False), (100, 140, False)])
def test_spacing_at_corners(gap_x, gap_y, close):
    # Magic checks a corner as a square, not a circle
    first = Shape("metal2", 0, 0, 300, 300, "a")
    second = Shape("metal2", 300 + gap_x, 300 + gap_y, 600 + gap_x, 600 + gap_y, "b")
    assert layout.too_close(first, second) is close
    assert layout.too_close(second, first) is close


def test_spacing_check_names_both_nets():
    shapes = [Shape("metal1", 0, 0, 500, 140, "pa_n[0]"),
              Shape("metal1", 0, 279, 500, 419, "pb_n[3]")]
    with pytest.raises(LayoutError, match=r"pa_n\[0\].*pb_n\[3\]"):
        layout.check_spacing(shapes)
    layout.check_spacing([shapes[0], Shape("metal1", 0, 280, 500, 420, "pb_n[3]")])


def test_one_net_never_clashes_with_itself():
    shapes = [Shape("metal1", 0, 0, 500, 140, "en"), Shape("metal1", 0, 200, 500, 340, "en")]
    layout.check_spacing(shapes)


@pytest.mark.parametrize("gap, filled", [(100, True), (139, True), (140, False)])
def test_notches_are_filled(gap, filled):
    first = Shape("metal1", 0, 0, 300, 260, "en")
    second = Shape("metal1", 300 + gap, 0, 600 + gap, 260, "en")
    for pair in ([first, second], [second, first]):
        fillers = layout.fill_notches(pair)
        assert bool(fillers) is filled
        if filled:
            assert fillers == [Shape("metal1", 300, 0, 300 + gap, 260, "en")]


def test_generated_layout_is_clean_by_its_own_check(rows):
    shapes = layout.wire(rows) + layout.supply_shapes(rows)
    shapes += layout.fill_notches(shapes)
    layout.check_spacing(shapes)


def test_generator_writes_its_name_first(tmp_path):
    # make writes build/layout from the same leaves, so a second run must
    # give the same file
    output = tmp_path / "agate_decoder_6to64.tcl"
    result = run("--output", str(output))
    assert result.returncode == 0, result.stderr
    first = output.read_text().splitlines()[0]
    assert first.startswith("# agate_decoder_6to64.tcl generated by agate.macro")
    built = ROOT / "build" / "layout" / "agate_decoder_6to64.tcl"
    assert built.is_file(), f"{built} is missing (run make first)"
    assert built.read_text() == output.read_text()


def test_row_with_no_legal_wiring_fails():
    pin = [(0, 700, 400, 1300)]
    crossing = [layout.Connection("a", pin, [layout.line_x(3)], (850,), ((200, 850),)),
                layout.Connection("b", pin, [layout.line_x(5)], (850,), ((200, 850),))]
    with pytest.raises(LayoutError, match="no legal met1 assignment for the row with a, b"):
        layout.solve_row(crossing, [], lambda net, new, old: True)


def test_row_search_stops_at_its_limit(monkeypatch, rows):
    monkeypatch.setattr(layout, "SEARCH_LIMIT", 3)
    with pytest.raises(LayoutError, match="no met1 assignment found in 3 choices"):
        layout.wire(rows)


def test_join_that_misses_its_pin_fails(tmp_path):
    narrowed = layout.read_leaves(leaves_with(tmp_path, "agate_inv_1.lef"), MAG)
    with pytest.raises(LayoutError, match=r"li1 join of xpa_sel\[7\] misses agate_inv_1 pin Y"):
        layout.floorplan(narrowed, 6)


def test_cut_leaf_lef_fails(tmp_path):
    text = (LEF / "agate_nand3_1.lef").read_text()
    (tmp_path / "agate_nand3_1.lef").write_text(text[:text.index("END agate_nand3_1")])
    with pytest.raises(LayoutError, match="MACRO agate_nand3_1 has no END"):
        layout.read_lef(tmp_path / "agate_nand3_1.lef")
