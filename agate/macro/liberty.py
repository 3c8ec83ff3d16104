# ------------------------------------------------------------------
# liberty.py    Liberty writer of the row decoder macro
# ------------------------------------------------------------------

import argparse
import json
import pathlib
import sys

from agate.characterizer import liberty as leaf
from agate.characterizer.common import DELAY_PCT, SLEW_HIGH, SLEW_LOW
from agate.macro import characterize
from agate.macro.characterize import (BITS, INPUTS, MACRO, ROWS, MacroCharError, output,
                                      read_grid, sense, summarise)

CAP_UNIT    = leaf.CAP_UNIT
ENERGY_UNIT = leaf.ENERGY_UNIT
LEF         = f"build/lef/{MACRO}.lef"

# A moved or scaled entry against its own direct run
DIRECT_BOUND    = 0.05
DIRECT_FLOOR_NS = 0.002
RAW         = characterize.WORK


# ==================================================================
# Functions
# ==================================================================

def function(row):
    bits = " & ".join(("" if (row >> bit) & 1 else "!") + f"addr[{bit}]"
                      for bit in range(BITS - 1, -1, -1))
    return f"!(!en_n & {bits})"


def value(number):
    return leaf.value(number)


def row_text(numbers):
    return leaf.row(numbers)


def table_lines(kind, template, rows, scale, indent):
    # One line a table, which keeps the 1,792 timing tables of a file
    # to a third of the leaves' layout
    values = ", ".join(f'"{row_text([number * scale for number in numbers])}"'
                       for numbers in rows)
    return [f"{' ' * indent}{kind} ({template}) {{ values ({values}); }}"]


# ==================================================================
# Header
# ==================================================================

def direct_lines(grid, raw, tables):
    # Each arc simulated apart at the far corner beside its moved or
    # scaled entry, which must be within the arcs check's 5% or 2 ps
    far = (grid.slews_ns[-1], grid.loads_ff[-1])
    lines, misses = [], []
    for job in raw["jobs"]:
        if not job["job"].startswith("direct_"):
            continue
        for edge in job["edges"]:
            if (edge["slew_ns"], edge["load_ff"]) != far:
                continue
            made = tables[(edge["pin"], edge["row"], edge["out"])]
            for figure, name in (("delay_ns", "delay"), ("transition_ns", "transition")):
                entry = made[figure][-1][-1]
                simulated = edge[figure]
                text = (f"{edge['pin']} to {output(edge['row'])} {edge['out']} {name}: "
                        f"table {value(entry)} ns, simulated {value(simulated)} ns "
                        f"({(entry - simulated) / simulated * 100:+.2f}%)")
                lines.append(f"     {text}")
                if abs(entry - simulated) > max(DIRECT_BOUND * abs(simulated), DIRECT_FLOOR_NS):
                    misses.append(text)
    if not lines:
        raise MacroCharError(f"{grid.corner.name}: the raw run holds no direct arc")
    if misses:
        raise MacroCharError(f"{grid.corner.name}: a scaled entry is off its direct run by "
                             f"more than 5% or 2 ps, {misses[0]}")
    return lines


def header(grid, raw, tables):
    corner = grid.corner
    slew, load = grid.centre
    far = (grid.slews_ns[-1], grid.loads_ff[-1])
    lines = [f"/* {MACRO}_{corner.name}.lib, written by agate.macro.liberty from the",
             f"   runs of agate.macro.characterize on the netlist that signoff extract",
             f"   writes. Rebuild it with make macro-liberty; never edit it.",
             "",
             f"   Corner {corner.name}: process {corner.process}, {corner.vdd:g} V, "
             f"{corner.temp:g} C,",
             "   the combined sky130 models, ngspice 45 in HSPICE mode, with the",
             f"   options {characterize.NUMERICS}.",
             "",
             f"   Each input is a straight ramp from rail to rail whose {SLEW_LOW}% to "
             f"{SLEW_HIGH}%",
             f"   time is the table's input transition. Delays run from the input's "
             f"{DELAY_PCT}%",
             "   crossing to the output's, and transitions are the output's "
             f"{SLEW_LOW}% to {SLEW_HIGH}%",
             "   time. The load is on every wordline at once. Each arc has exactly one",
             "   side state that passes its edge: en_n low and the other address bits",
             "   at the row's own, or for en_n the row's address.",
             "",
             "   Simulated and scaled entries: every arc's entry at the centre point",
             f"   ({value(slew)} ns, {value(load)} fF) is simulated. The whole table of "
             "each input's",
             f"   arc to {output(raw['reference_row'])} is simulated. Every other entry "
             "is that input's",
             f"   {output(raw['reference_row'])} entry moved by the arc's own offset at "
             "the centre (delays)",
             "   or scaled by its own ratio there (transitions and energies). Arcs",
             f"   simulated apart at {value(far[0])} ns and {value(far[1])} fF, beside "
             "their tables:"]
    lines += direct_lines(grid, raw, tables)
    lines += ["",
              "   Internal energy is what VPWR delivers in the window of one input",
              "   edge, less the leakage of the state after it, and less C V^2 of the",
              "   load of the wordline that rises. An address edge moves two",
              "   wordlines, and each of its two arcs carries the whole edge's energy.",
              "",
              "   Pin capacitance is the charge that the input's source delivers over",
              "   the window of its edge, divided by VDD, the mean over every edge of",
              "   that input at the centre point. Leakage is VDD times the supply",
              "   current over the last tenth of each settled window, the mean over",
              "   the windows that end with en_n high, and with en_n low.",
              "",
              "   max_capacitance is the grid's last load. */"]
    return "\n".join(lines) + "\n"


# ==================================================================
# Library
# ==================================================================

def library(grid, raw, area):
    summary = summarise(grid, raw)
    tables = summary["tables"]
    corner = grid.corner
    slews = grid.slews_ns
    loads = grid.loads_ff
    delay = leaf.template_name("delay", loads)
    energy = leaf.template_name("energy", loads)

    lines = [header(grid, raw, tables).rstrip("\n")]
    lines += leaf.library_lines(f"{MACRO}_{corner.name}", corner, slews, ("VPWR", "VGND"))
    lines += ["",
              f"    lu_table_template ({delay}) {{",
              "        variable_1 : input_net_transition;",
              "        variable_2 : total_output_net_capacitance;",
              f"        index_1 (\"{row_text(slews)}\");",
              f"        index_2 (\"{row_text([load * CAP_UNIT for load in loads])}\");",
              "    }",
              "",
              f"    power_lut_template ({energy}) {{",
              "        variable_1 : input_transition_time;",
              "        variable_2 : total_output_net_capacitance;",
              f"        index_1 (\"{row_text(slews)}\");",
              f"        index_2 (\"{row_text([load * CAP_UNIT for load in loads])}\");",
              "    }",
              "",
              "    type (addr_bus) {",
              "        base_type : array;",
              "        data_type : bit;",
              f"        bit_width : {BITS};",
              f"        bit_from : {BITS - 1};",
              "        bit_to : 0;",
              "        downto : true;",
              "    }",
              "",
              "    type (wl_bus) {",
              "        base_type : array;",
              "        data_type : bit;",
              f"        bit_width : {ROWS};",
              f"        bit_from : {ROWS - 1};",
              "        bit_to : 0;",
              "        downto : true;",
              "    }",
              "",
              f"    cell ({MACRO}) {{",
              f"        area : {value(area)};"]

    leakage = summary["leakage_nw"]
    lines.append(f"        cell_leakage_power : "
                 f"{value(sum(leakage.values()) / len(leakage))};")
    for when in ("en_n", "!en_n"):
        lines += ["        leakage_power () {",
                  f"            when : \"{when}\";",
                  f"            value : {value(leakage[when])};",
                  "        }"]
    lines += ["        pg_pin (VPWR) {",
              "            pg_type : primary_power;",
              "            voltage_name : VPWR;",
              "        }",
              "        pg_pin (VGND) {",
              "            pg_type : primary_ground;",
              "            voltage_name : VGND;",
              "        }"]

    caps = summary["capacitance_ff"]

    def input_lines(pin, indent):
        pad = " " * indent
        rise, fall = caps[(pin, "rise")], caps[(pin, "fall")]
        return [f"{pad}pin ({pin}) {{",
                f"{pad}    direction : input;",
                f"{pad}    capacitance : {value((rise + fall) / 2 * CAP_UNIT)};",
                f"{pad}    rise_capacitance : {value(rise * CAP_UNIT)};",
                f"{pad}    fall_capacitance : {value(fall * CAP_UNIT)};",
                f"{pad}    max_transition : {value(slews[-1])};",
                f"{pad}    related_power_pin : VPWR;",
                f"{pad}    related_ground_pin : VGND;",
                f"{pad}}}"]

    lines += ["        bus (addr) {",
              "            bus_type : addr_bus;",
              "            direction : input;"]
    for bit in range(BITS - 1, -1, -1):
        lines += input_lines(f"addr[{bit}]", 12)
    lines.append("        }")
    lines += input_lines("en_n", 8)

    lines += ["        bus (wl_n) {",
              "            bus_type : wl_bus;",
              "            direction : output;"]
    for row in range(ROWS - 1, -1, -1):
        lines += [f"            pin ({output(row)}) {{",
                  "                direction : output;",
                  f"                function : \"{function(row)}\";",
                  f"                max_capacitance : {value(loads[-1] * CAP_UNIT)};",
                  "                related_power_pin : VPWR;",
                  "                related_ground_pin : VGND;"]
        for pin in INPUTS:
            lines += ["                timing () {",
                      f"                    related_pin : \"{pin}\";",
                      f"                    timing_sense : {sense(pin, row)};",
                      "                    timing_type : combinational;"]
            for out in ("rise", "fall"):
                made = tables[(pin, row, out)]
                lines += table_lines(f"cell_{out}", delay, made["delay_ns"], 1, 20)
                lines += table_lines(f"{out}_transition", delay, made["transition_ns"], 1, 20)
            lines.append("                }")
        for pin in INPUTS:
            lines += ["                internal_power () {",
                      f"                    related_pin : \"{pin}\";"]
            for out in ("rise", "fall"):
                lines += table_lines(f"{out}_power", energy,
                                     tables[(pin, row, out)]["energy_fj"], ENERGY_UNIT, 20)
            lines.append("                }")
        lines.append("            }")
    lines += ["        }", "    }", "}", ""]
    return "\n".join(lines)


# ==================================================================
# Command line
# ==================================================================

def read_raw(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MacroCharError(f"{path} is missing; run make macro-liberty")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MacroCharError(f"{path} is not readable JSON ({error})")
    for key in ("corner", "jobs", "reference_row", "slews_ns", "loads_ff"):
        if key not in raw:
            raise MacroCharError(f"{path} has no {key}")
    return raw


def check_grid(grid, raw, path):
    if (tuple(raw["slews_ns"]) != grid.slews_ns or tuple(raw["loads_ff"]) != grid.loads_ff
            or raw["reference_row"] != characterize.REFERENCE_ROW):
        raise MacroCharError(f"{path} was run on another grid than {characterize.GRID} "
                             "holds now; run make macro-liberty again")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agate.macro.liberty",
                                     description=f"Writes the Liberty of {MACRO}.")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--raw", default=RAW, help="folder of the characteriser's runs")
    parser.add_argument("--lef", default=LEF)
    parser.add_argument("--out", default="build/lib")
    args = parser.parse_args(argv)
    try:
        area = leaf.area(MACRO, pathlib.Path(args.lef).parent)
        for name in args.corners:
            grid = read_grid(name)
            path = pathlib.Path(args.raw) / f"{MACRO}_{name}.json"
            raw = read_raw(path)
            check_grid(grid, raw, path)
            text = library(grid, raw, area)
            target = pathlib.Path(args.out) / f"{MACRO}_{name}.lib"
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(text)
            print(f"wrote {target}")
    except (MacroCharError, leaf.CharError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
