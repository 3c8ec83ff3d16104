# ------------------------------------------------------------------
# test_top.py    tests of the decoder top and its script
# ------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT    = pathlib.Path(__file__).resolve().parent.parent
TOP     = ROOT / "flow" / "agate_top.v"
SCRIPT  = ROOT / "flow" / "agate_top.tcl"
MACRO   = ROOT / "lef" / "agate_decoder_6to64.lef"
DECODER = ROOT / "cells" / "agate_decoder_6to64" / "agate_decoder_6to64.v"
MODELS  = sorted(path for path in (ROOT / "verilog").glob("agate_*_*.v")
                 if path.stem != "agate_decoder_6to64")

INSTANCE   = re.compile(r"^ +(\w+) +(\w+) *\(((?:\s*\.\w+ *\([^()]*\),?)+)\s*\);", re.MULTILINE)
CONNECTION = re.compile(r"\.(\w+) *\(([^()]*)\)")

ENVIRONMENT = {
    "TECH_LEF":     "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
    "CELL_LEFS":    "lef/agate_site.lef lef/agate_inv_4.lef lef/agate_tap_1.lef",
    "MACRO_LEF":    "lef/agate_decoder_6to64.lef",
    "NETLIST":      "flow/agate_top.v",
    "RCX_RULES":    "$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre",
    "OUT_DIR":      "build/top",
    "LEAF_LIB_TT":  "lib/agate_tt_025C_0v50.lib",
    "LEAF_LIB_SS":  "lib/agate_ss_n40C_0v50.lib",
    "MACRO_LIB_TT": "lib/agate_decoder_6to64_tt_025C_0v50.lib",
    "MACRO_LIB_SS": "lib/agate_decoder_6to64_ss_n40C_0v50.lib",
}


def instances():
    found = {}
    for cell, name, pins in INSTANCE.findall(TOP.read_text()):
        found[name] = (cell, {pin: net.strip() for pin, net in CONNECTION.findall(pins)})
    return found


def macro_pins():
    # Signal pins of the macro's LEF, with bus bits folded into the bus
    names = re.findall(r"^  PIN (\S+)\s+DIRECTION \w+ ;\s+USE SIGNAL", MACRO.read_text(), re.MULTILINE)
    return {name.split("[")[0] for name in names}


# ==================================================================
# Netlist
# ==================================================================

def test_seven_inverters_and_one_macro():
    cells = [cell for cell, _ in instances().values()]
    assert sorted(cells) == ["agate_decoder_6to64"] + ["agate_inv_4"] * 7


def test_every_pin_is_connected():
    found = instances()
    cell, pins = found["decoder"]
    assert set(pins) == macro_pins() == {"addr", "en_n", "wl_n"}
    assert all(pins.values())
    drivers = {pins["A"]: pins["Y"] for cell, pins in found.values() if cell == "agate_inv_4"}
    assert drivers == {**{f"addr_n[{bit}]": f"addr[{bit}]" for bit in range(6)}, "en": "en_n"}


def test_ports_are_complements_of_the_macro_inputs(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns/1ps
module bench;
    reg  [5:0]  addr_n;
    reg         en;
    wire [63:0] top_wl_n, model_wl_n;
    integer     vector, wrong;
    agate_top           dut   (.addr_n(addr_n), .en(en), .wl_n(top_wl_n));
    agate_decoder_6to64 model (.addr(~addr_n), .en_n(~en), .wl_n(model_wl_n));
    initial begin
        wrong = 0;
        for (vector = 0; vector < 128; vector = vector + 1) begin
            addr_n = vector[5:0];
            en     = vector[6];
            #10;
            if (top_wl_n !== model_wl_n) wrong = wrong + 1;
        end
        $display("wrong %0d", wrong);
        $finish;
    end
endmodule
""")
    program = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(bench), str(TOP),
                    str(DECODER)] + [str(model) for model in MODELS], check=True)
    output = subprocess.run(["vvp", "-n", str(program)], capture_output=True,
                            text=True, check=True).stdout
    assert "wrong 0" in output


# ==================================================================
# Script
# ==================================================================

@pytest.mark.parametrize("missing", ["RCX_RULES", "MACRO_LIB_SS"])
def test_script_refuses_a_missing_variable(missing):
    assert shutil.which("openroad"), "openroad is not on the PATH"
    environment = {name: value for name, value in os.environ.items() if name not in ENVIRONMENT}
    environment.update({name: os.path.expandvars(value) for name, value in ENVIRONMENT.items()
                        if name != missing})
    done = subprocess.run(["openroad", "-exit", "-no_init", str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert f"agate_top.tcl: {missing} is not set" in done.stdout + done.stderr
