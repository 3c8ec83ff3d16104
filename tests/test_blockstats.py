# ------------------------------------------------------------------
# test_blockstats.py    tests of the routed block measurement
# ------------------------------------------------------------------

import dataclasses
import json
import math
import os
import re
from pathlib import Path

import pytest

from agate.block import stats as blockstats

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "blockstats"
LEFS  = [CASES / "tech.lef", CASES / "cells.lef"]
TINY  = CASES / "tiny.def.txt"

BLOCK      = ROOT / "build" / "block"
HD_RUN     = "sky130hd/agate_block_hd/base"
HD_RESULTS = ROOT / "build" / "hd" / "results" / HD_RUN
HD_LOGS    = ROOT / "build" / "hd" / "logs" / HD_RUN


def variant(tmp_path, old, new, name="variant.def"):
    text = TINY.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def components(*entries):
    body = "\n".join(f"    - {name} {master} + PLACED ( 0 0 ) N ;" for name, master in entries)
    return f"COMPONENTS {len(entries)} ;\n{body}\nEND COMPONENTS"


def tiny_components():
    text = TINY.read_text()
    return re.search(r"COMPONENTS 6 ;.*?END COMPONENTS", text, re.S).group(0)


def tiny_special_nets():
    text = TINY.read_text()
    return re.search(r"SPECIALNETS 1 ;.*?END SPECIALNETS", text, re.S).group(0)


def rescaled(text, factor):
    # Every coordinate, step and wire width, in points, ROW and STEP
    def times(match):
        return str(int(match.group(0)) * factor)

    text = re.sub(r"\([^()]*\)", lambda group: re.sub(r"(?<!\w)-?\d+(?!\w)", times, group.group(0)),
                  text)
    text = re.sub(r"(?<=STEP )\d+(?: \d+)?", lambda pair: re.sub(r"\d+", times, pair.group(0)), text)
    text = re.sub(r"(?<=TRACKS X )\d+", times, text)
    text = re.sub(r"(?m)^(ROW \S+ \S+ )(\d+) (\d+)",
                  lambda row: f"{row.group(1)}{int(row.group(2)) * factor} {int(row.group(3)) * factor}",
                  text)
    text = re.sub(r"(?<=ROUTED m1 )\d+|(?<=NEW m1 )\d+(?= \+)", times, text)
    return text.replace("UNITS DISTANCE MICRONS 1000", f"UNITS DISTANCE MICRONS {1000 * factor}")


# ==================================================================
# Hand calculation on the tiny block
# ==================================================================

def test_tiny_block_core_area():
    # Two rows of ten 0.5 x 2.0 um sites
    stats = blockstats.measure(TINY, LEFS)
    assert stats.rows == 2
    assert stats.core_area == pytest.approx(2 * 10 * 0.5 * 2.0)
    assert (stats.core_width, stats.core_height) == pytest.approx((5.0, 4.0))


def test_tiny_block_cell_area():
    # inv 1.0 x 2.0 twice and nand 1.5 x 2.0, against two taps and a filler of 0.5 x 2.0
    stats = blockstats.measure(TINY, LEFS)
    assert stats.logic_area == pytest.approx(2 * 2.0 + 3.0)
    assert stats.physical_area == pytest.approx(3 * 1.0)
    assert stats.cells["tap"].count == 2
    assert stats.cells["fill"].physical and not stats.cells["inv"].physical


def test_tiny_block_wire_length():
    # Net a: m1 from x 1.0 to 4.0 um, a via, then m2 from y 1.0 to 3.0 and
    # 3.0 to 3.5 um. Net b: m2 from y 0.5 to 3.5 um and m1 from x 0.5 to
    # 2.0 um with a patch.
    stats = blockstats.measure(TINY, LEFS)
    assert stats.signal_length == pytest.approx({"m1": 3.0 + 1.5, "m2": 2.0 + 0.5 + 3.0})
    assert stats.signal_total == pytest.approx(10.0)
    assert stats.signal_vias == {"v1": 1}
    assert stats.signal_patches == 1
    assert (stats.nets, stats.routed_nets) == (2, 2)


def test_tiny_block_power_wiring_kept_apart():
    stats = blockstats.measure(TINY, LEFS)
    assert stats.special_length == pytest.approx({"m1": 5.0})
    assert stats.special_vias == {"v1": 2}


def test_def_units_scale_every_figure(tmp_path):
    # The tiny block at 2000 database units per micron, every coordinate doubled
    path = tmp_path / "tiny_2000.def"
    path.write_text(rescaled(TINY.read_text(), 2))
    assert "( 8000 * ) V12" in path.read_text() and "( u1 A )" in path.read_text()
    assert "ROW ROW_1 core 0 4000 FS DO 10 BY 1 STEP 1000 0" in path.read_text()
    doubled, tiny = blockstats.measure(path, LEFS), blockstats.measure(TINY, LEFS)
    assert doubled.core_area == pytest.approx(20.0)
    assert doubled.signal_total == pytest.approx(10.0)
    assert doubled.special_length == pytest.approx({"m1": 5.0})
    for field in dataclasses.fields(blockstats.Stats):
        assert getattr(doubled, field.name) == pytest.approx(getattr(tiny, field.name)), field.name


def test_row_of_two_counts_both(tmp_path):
    # One ROW statement of 10 by 2 sites in place of the two rows
    path = variant(tmp_path, "ROW ROW_0 core 0 0 N DO 10 BY 1 STEP 500 0 ;\n"
                             "ROW ROW_1 core 0 2000 FS DO 10 BY 1 STEP 500 0 ;",
                   "ROW ROW_0 core 0 0 N DO 10 BY 2 STEP 500 2000 ;")
    stats = blockstats.measure(path, LEFS)
    assert stats.rows == 2
    assert stats.core_area == pytest.approx(2 * 10 * 0.5 * 2.0)
    assert (stats.core_width, stats.core_height) == pytest.approx((5.0, 4.0))


def test_via_changes_the_layer_of_the_next_segment(tmp_path):
    path = variant(tmp_path, "V12 ( * 3000 )\n      NEW m2 ( 4000 3000 ) ( * 3500 )",
                   "V12 ( * 3500 )")
    stats = blockstats.measure(path, LEFS)
    assert stats.signal_length == pytest.approx({"m1": 4.5, "m2": 5.5})


def test_shield_route_is_read_after_its_net_name(tmp_path):
    # A shield of net b on m1 from x 0 to 3.0 um beside the 5.0 um rail
    special = tiny_special_nets().replace("SPECIALNETS 1 ;", "SPECIALNETS 2 ;").replace(
        "END SPECIALNETS",
        "    - VSS ( * VSS ) + USE GROUND\n"
        "      + SHIELD b m1 200 ( 0 4500 ) ( 3000 4500 ) ;\nEND SPECIALNETS")
    path = variant(tmp_path, tiny_special_nets(), special)
    stats = blockstats.measure(path, LEFS)
    assert stats.special_length == pytest.approx({"m1": 5.0 + 3.0})
    assert stats.signal_length == pytest.approx({"m1": 4.5, "m2": 5.5})


def test_drc_fill_wire_is_a_patch(tmp_path):
    # A 0.4 um fill wire on m2, then a 1.0 um m2 stripe that still counts
    path = variant(tmp_path, "NEW m1 0 + SHAPE STRIPE ( 2500 2000 )",
                   "NEW m2 370 + SHAPE DRCFILL ( 2300 2000 ) ( 2700 2000 )\n"
                   "      NEW m2 200 + SHAPE STRIPE ( 2500 0 ) ( 2500 1000 )\n"
                   "      NEW m1 0 + SHAPE STRIPE ( 2500 2000 )")
    stats = blockstats.measure(path, LEFS)
    assert stats.special_length == pytest.approx({"m1": 5.0, "m2": 1.0})
    assert stats.special_patches == 1
    assert stats.special_vias == {"v1": 2}


# ==================================================================
# Logic and physical split
# ==================================================================

def test_split_with_more_logic_than_physical():
    stats = blockstats.measure(TINY, LEFS)
    assert stats.logic_area > stats.physical_area
    assert (stats.logic_area, stats.physical_area) == pytest.approx((7.0, 3.0))


def test_split_with_more_physical_than_logic(tmp_path):
    entries = [(f"f{index}", "fill") for index in range(8)] + [("t1", "tap"), ("u1", "inv")]
    path = variant(tmp_path, tiny_components(), components(*entries))
    stats = blockstats.measure(path, LEFS)
    assert stats.physical_area > stats.logic_area
    assert (stats.logic_area, stats.physical_area) == pytest.approx((2.0, 9.0))


@pytest.mark.parametrize("kind", ["PRE", "POST", "TOPLEFT", "TOPRIGHT", "BOTTOMLEFT",
                                  "BOTTOMRIGHT"])
def test_endcap_is_physical(tmp_path, kind):
    # The filler's place taken by an endcap of the same size
    lef = tmp_path / "endcap.lef"
    lef.write_text(f"VERSION 5.8 ;\nMACRO cap\n  CLASS ENDCAP {kind} ;\n  SIZE 0.5 BY 2.0 ;\n"
                   "  SITE core ;\nEND cap\nEND LIBRARY\n")
    path = variant(tmp_path, "- f1 fill", "- f1 cap")
    stats = blockstats.measure(path, [*LEFS, lef])
    assert stats.cells["cap"].physical
    assert (stats.logic_area, stats.physical_area) == pytest.approx((7.0, 3.0))


def test_split_does_not_depend_on_order(tmp_path):
    entries = [("t1", "tap"), ("f1", "fill"), ("u3", "nand"), ("t2", "tap"), ("u1", "inv"),
               ("u2", "inv")]
    path = variant(tmp_path, tiny_components(), components(*entries))
    stats = blockstats.measure(path, LEFS)
    assert (stats.logic_area, stats.physical_area) == pytest.approx((7.0, 3.0))


# ==================================================================
# Missing and garbled inputs
# ==================================================================

def test_missing_def_fails(tmp_path):
    with pytest.raises(blockstats.StatsError, match="no such DEF"):
        blockstats.measure(tmp_path / "absent.def", LEFS)
    assert blockstats.main(["measure", str(tmp_path / "absent.def"), "--lef", *map(str, LEFS)]) == 2


def test_missing_lef_fails(tmp_path):
    with pytest.raises(blockstats.StatsError, match="no such LEF"):
        blockstats.measure(TINY, [LEFS[0], tmp_path / "absent.lef"])


# Each case changes one piece of the tiny DEF
@pytest.mark.parametrize("old, new, message", [
    ("- u3 nand", "- u3 xor2", "cell xor2 is in no LEF"),
    ("( 4000 * ) V12", "( 4000 * ) V99", "unparsed routing statement at 'V99'"),
    ("NEW m2 ( 4000 3000 )", "NEW m7 ( 4000 3000 )", "not a routing layer"),
    ("( 2000 500 ) ( 2000 3500 )", "( 2000 500 ) ( 2000 )", "unparsed point"),
    ("RECT ( -100 -50 100 50 ) ;", "RECT ( -100 -50 100 ;", "unparsed RECT"),
    ("V12 DO 2 BY 1 STEP 500 0 ;", "V12 DO 2 ;", "ends early or is garbled"),
    ("( 2000 500 ) ( 2000 3500 )", "( 2000 500 ) ( 2500 3500 )", "diagonal"),
    ("- b ( u1 Y ) ( u3 Y ) + USE SIGNAL", "- b ( u1 Y ) ( u3 Y ) + BOGUS 1", r"unparsed statement \+ BOGUS"),
    ("NETS 2 ;", "NETS 3 ;", "declares 3"),
    ("END DESIGN", "END DESIGN\nHISTORY cut short", "not closed"),
    ("END NETS", "", "no END NETS"),
    ("ROW ROW_0 core 0 0 N DO 10 BY 1", "ROW ROW_0 core 0 0 N DO 10 1 1", "unparsed DO"),
], ids=["cell_without_lef", "unknown_via", "unknown_routing_layer", "garbled_point",
        "cut_short_patch", "cut_short_via_array", "diagonal_segment",
        "unknown_net_statement", "wrong_net_count", "unclosed_statement",
        "unclosed_section", "row_without_by"])
def test_garbled_def_fails(tmp_path, old, new, message):
    path = variant(tmp_path, old, new)
    with pytest.raises(blockstats.StatsError, match=message):
        blockstats.measure(path, LEFS)


def test_cell_of_unknown_class_fails(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text(LEFS[1].read_text().replace("CLASS CORE SPACER", "CLASS CORE FEEDTHRU"))
    with pytest.raises(blockstats.StatsError, match="neither logic nor physical"):
        blockstats.measure(TINY, [LEFS[0], lef])


def test_empty_nets_section_fails(tmp_path):
    text = TINY.read_text()
    nets = re.search(r"NETS 2 ;.*?END NETS", text, re.S).group(0)
    path = variant(tmp_path, nets, "NETS 0 ;\nEND NETS")
    with pytest.raises(blockstats.StatsError, match="NETS section is empty"):
        blockstats.measure(path, LEFS)


def test_unrouted_nets_fail_rather_than_read_zero(tmp_path):
    text = TINY.read_text()
    nets = re.search(r"NETS 2 ;.*?END NETS", text, re.S).group(0)
    unrouted = "NETS 2 ;\n    - a ( PIN a ) ( u1 A ) ;\n    - b ( u1 Y ) ( u3 Y ) ;\nEND NETS"
    path = variant(tmp_path, nets, unrouted)
    with pytest.raises(blockstats.StatsError, match="no routed wire"):
        blockstats.measure(path, LEFS)


def test_missing_rows_fail(tmp_path):
    path = variant(tmp_path, "ROW ROW_1 core 0 2000 FS DO 10 BY 1 STEP 500 0 ;\n", "")
    path.write_text(path.read_text().replace("ROW ROW_0 core 0 0 N DO 10 BY 1 STEP 500 0 ;\n", ""))
    with pytest.raises(blockstats.StatsError, match="no ROW"):
        blockstats.measure(path, LEFS)


# ==================================================================
# Utilisation of the two blocks
# ==================================================================

def with_utilisation(stats, utilisation):
    return dataclasses.replace(stats, logic_area=utilisation * 100.0, core_area=100.0)


def test_tiny_block_utilisation():
    # 7.0 um2 of logic in 20.0 um2 of rows
    assert blockstats.measure(TINY, LEFS).utilisation == pytest.approx(0.35)


@pytest.mark.parametrize("first, second", [(0.505, 0.4951), (0.4951, 0.505)])
def test_utilisations_just_within_tolerance_pass(first, second):
    stats = blockstats.measure(TINY, LEFS)
    blockstats.check_utilisation(with_utilisation(stats, first), with_utilisation(stats, second), 0.01)


@pytest.mark.parametrize("first, second", [(0.5051, 0.495), (0.495, 0.5051)])
def test_utilisations_just_past_tolerance_fail(first, second):
    stats = blockstats.measure(TINY, LEFS)
    with pytest.raises(blockstats.StatsError, match="differ by 0.0101"):
        blockstats.check_utilisation(with_utilisation(stats, first), with_utilisation(stats, second),
                                     0.01)


@pytest.mark.parametrize("tolerance", [-0.01, 1.0, math.nan])
def test_garbled_tolerance_fails(tolerance):
    stats = blockstats.measure(TINY, LEFS)
    with pytest.raises(blockstats.StatsError, match="not between 0 and 1"):
        blockstats.check_utilisation(stats, stats, tolerance)


@pytest.mark.parametrize("order", ["agate_sparse", "hd_sparse"])
def test_compare_fails_on_unequal_utilisation(tmp_path, order):
    # A third row takes the tiny block from 0.350 to 0.233
    sparse = variant(tmp_path, "ROW ROW_1 core 0 2000 FS DO 10 BY 1 STEP 500 0 ;",
                     "ROW ROW_1 core 0 2000 FS DO 10 BY 1 STEP 500 0 ;\n"
                     "ROW ROW_2 core 0 4000 N DO 10 BY 1 STEP 500 0 ;")
    first, second = (sparse, TINY) if order == "agate_sparse" else (TINY, sparse)
    output = tmp_path / "comparison.rst"
    lefs = [*map(str, LEFS)]
    arguments = ["compare", "--agate", str(first), "--agate-lef", *lefs, "--hd", str(second),
                 "--hd-lef", *lefs, "--output", str(output), "--tolerance"]
    assert blockstats.main([*arguments, "0.11"]) == 2
    assert not output.exists()
    assert blockstats.main([*arguments, "0.12"]) == 0
    assert re.search(r"^logic area / core area\s+0\.(350|233)\s+0\.(350|233)\s+-$",
                     output.read_text(), re.M)


# ==================================================================
# Command line and report
# ==================================================================

def test_measure_prints_every_figure(capsys):
    assert blockstats.main(["measure", str(TINY), "--lef", *map(str, LEFS)]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^blockstats\.core_area_um2\s+= 20\.000$", out, re.M)
    assert re.search(r"^blockstats\.signal_wire_um\.m2\s+= 5\.500$", out, re.M)
    assert re.search(r"^blockstats\.rows\s+= 2$", out, re.M)
    assert re.search(r"^blockstats\.utilisation\s+= 0\.3500$", out, re.M)
    assert re.search(r"^blockstats\.special_patches\s+= 0$", out, re.M)


def test_report_names_its_generator(tmp_path):
    output = tmp_path / "comparison.rst"
    lefs = [*map(str, LEFS)]
    assert blockstats.main(["compare", "--agate", str(TINY), "--agate-lef", *lefs,
                            "--hd", str(TINY), "--hd-lef", *lefs, "--output", str(output),
                            "--tolerance", "0.01"]) == 0
    text = output.read_text()
    assert text.splitlines()[0] == blockstats.HEADER
    assert re.search(r"^total\s+10\.0\s+10\.0\s+1\.00$", text, re.M)
    assert re.search(r"^logic area / core area\s+0\.350\s+0\.350\s+-$", text, re.M)


# ==================================================================
# Cross-check with OpenROAD on both blocks
# ==================================================================

def router_lengths(text):
    # The last detailed route's report in an OpenROAD log
    tail = text.rpartition("Complete detail routing")[2]
    layers = re.findall(r"^Total wire length on LAYER (\S+) = (\d+) um\.$", tail, re.M)
    total = re.findall(r"^Total wire length = (\d+) um\.$", tail, re.M)
    if not layers or len(total) != 1:
        raise AssertionError("the OpenROAD log lacks the router's wire length")
    return float(total[0]), {name: float(value) for name, value in layers if float(value)}


def test_agate_block_agrees_with_openroad():
    # The block of make block, which CI builds before the tests
    log = (BLOCK / "agate_block.openroad.log").read_text()
    lefs = [Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef"
            / "sky130_fd_sc_hd__nom.tlef", ROOT / "lef" / "agate_site.lef",
            *sorted((ROOT / "build" / "lef").glob("agate_*.lef"))]
    stats = blockstats.measure(BLOCK / "agate_block.def", lefs)
    flow = {name: float(value) for name, value in
            re.findall(r"^AGATE (\w+) +(\S+)$", log, re.M)}
    total, layers = router_lengths(log)

    assert stats.core_area == pytest.approx(flow["core_area_um2"], abs=0.01)
    assert stats.logic_area == pytest.approx(flow["cell_area_um2"], abs=0.01)
    assert stats.signal_total == pytest.approx(total, abs=1.0 + 0.002 * total)
    assert set(stats.signal_length) == set(layers)
    for layer, length in layers.items():
        assert stats.signal_length[layer] == pytest.approx(length, abs=1.0 + 0.002 * length)


def openroad_figures():
    report = json.loads((HD_LOGS / "6_report.json").read_text())
    total, layers = router_lengths((HD_LOGS / "5_2_route.log").read_text())
    physical = ("fill_cell", "tap_cell", "endcap_cell", "antenna_cell")
    areas = {key.rsplit(":", 1)[1]: value for key, value in report.items()
             if key.startswith("finish__design__instance__area__class:")}
    if not areas:
        raise AssertionError("OpenROAD's report of the hd block lacks the cell areas")
    return {"core_area": report["finish__design__core__area"],
            "logic_area": sum(value for name, value in areas.items() if name not in physical),
            "physical_area": sum(value for name, value in areas.items() if name in physical),
            "total": total,
            "layers": layers}


@pytest.mark.skipif(not (HD_RESULTS / "6_final.def").is_file(),
                    reason="build/hd holds no routed hd block; run make compare-block")
def test_hd_block_agrees_with_openroad():
    # OpenROAD rounds its wire lengths down to whole microns, so each layer
    # may read up to 1 um short of the DEF's centre lines
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "lef"
    lefs = [platform / "sky130_fd_sc_hd.tlef", platform / "sky130_fd_sc_hd_merged.lef"]
    stats = blockstats.measure(HD_RESULTS / "6_final.def", lefs)
    openroad = openroad_figures()

    assert stats.core_area == pytest.approx(openroad["core_area"], abs=0.01)
    assert stats.logic_area == pytest.approx(openroad["logic_area"], abs=0.01)
    assert stats.physical_area == pytest.approx(openroad["physical_area"], abs=0.01)
    assert stats.signal_total == pytest.approx(openroad["total"], abs=1.0 + 0.002 * openroad["total"])
    assert set(stats.signal_length) == set(openroad["layers"])
    for layer, length in openroad["layers"].items():
        assert stats.signal_length[layer] == pytest.approx(length, abs=1.0 + 0.002 * length)
