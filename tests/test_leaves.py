# ------------------------------------------------------------------
# test_leaves.py    tests of the decoder netlist over extracted leaves
# ------------------------------------------------------------------

import pathlib
import subprocess

import pytest

from agate.macro import decode, leaves
from agate.macro.leaves import LeafError

ROOT      = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build" / "schematic" / "agate_decoder_6to64.spice"
EXTRACTED = ROOT / "build" / "extracted"
CASES     = pathlib.Path(__file__).parent / "cases" / "leaves"


# ==================================================================
# Decoder
# ==================================================================

def test_decoder_takes_every_leaf_from_its_extraction(tmp_path):
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is not built (run make)"
    text, devices = leaves.combine(SCHEMATIC, EXTRACTED)

    # Hand count: 64 rows of NOR3 (6) and INV x4 (8), two predecoders of
    # three INV x1 (2) and eight NAND3 (6) each with an INV x1 and an
    # INV x4 after it, one INV x1 and four INV x4
    assert devices == 64 * (6 + 8) + 2 * (3 * 2 + 8 * (6 + 2 + 8)) + 2 + 4 * 8 == 1198

    subcircuits = [line.split()[1] for line in text.splitlines()
                   if line.lower().startswith(".subckt")]
    assert sorted(subcircuits) == sorted(["agate_decoder_6to64", "agate_predecoder_3to8",
                                          "agate_decoder_row", "agate_inv_1", "agate_inv_4",
                                          "agate_nand3_1", "agate_nor3_1"])
    # The schematic's devices carry nf=, the extracted ones never do
    assert "nf=" not in text
    netlist = tmp_path / "leaves.spice"
    netlist.write_text(text)
    assert decode.read_ports(netlist) == decode.port_names()


def test_small_hierarchy_counts_through_every_level():
    text, devices = leaves.combine(CASES / "small.spice", CASES / "extracted")
    assert devices == 8
    assert text.count(".subckt agate_inv_1 ") == 1
    assert "Cw1 Y VPWR 3.0e-17" in text


# ==================================================================
# Missing and garbled input
# ==================================================================

@pytest.mark.parametrize("case, folder, message", [
    ("small.spice",                "missing",   "is missing"),
    ("small.spice",                "swapped",   "has ports Y A"),
    ("small.spice",                "empty",     "holds no device"),
    ("top_device.spice",           "extracted", "holds devices of its own"),
    ("mixed.spice",                "extracted", "holds both devices and subcircuits"),
    ("recursive.spice",            "extracted", "instantiates itself"),
    ("no_leaf.spice",              "extracted", "holds no leaf cell"),
    ("../block/no_ends.spice",     "extracted", "has no .ends"),
    ("none.spice",                 "extracted", "is missing"),
])
def test_bad_input_fails(case, folder, message):
    with pytest.raises(LeafError, match=message):
        leaves.combine(CASES / case, CASES / folder)


def test_command_line_fails_on_a_missing_leaf(tmp_path):
    done = subprocess.run(["python3", "-m", "agate.macro.leaves", str(CASES / "small.spice"),
                           "--extracted", str(tmp_path), "--output", str(tmp_path / "out.spice")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "agate_inv_1.spice is missing" in done.stderr
    assert not (tmp_path / "out.spice").exists()
