# ------------------------------------------------------------------
# liberty.py    Liberty writer and reader for the agate cells
# ------------------------------------------------------------------

import pathlib
import re

from agate.characterizer.common import (CharError, DELAY_PCT, OUTPUT, SLEW_HIGH, SLEW_LOW,
                                       capacitance, max_capacitance, read_ports, state_name,
                                       states, tables, unateness)

# Liberty units against the characteriser's ns, fF, fJ and nW
CAP_UNIT    = 1e-3      # pF per fF
ENERGY_UNIT = 1e-3      # pJ per fJ

POWER_PINS = (("VPWR", "primary_power", "VPWR"),
              ("VGND", "primary_ground", "VGND"),
              ("VPB",  "nwell",          "VPWR"),
              ("VNB",  "pwell",          "VGND"))


# ==================================================================
# Areas
# ==================================================================

SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


def area(name, lef_dir):
    path = pathlib.Path(lef_dir) / f"{name}.lef"
    if not path.is_file():
        raise CharError(f"{path} is missing, so {name} has no area")
    sizes = SIZE.findall(path.read_text())
    if len(sizes) != 1:
        raise CharError(f"{path} holds {len(sizes)} SIZE lines, not one")
    width, height = (float(value) for value in sizes[0])
    return width * height


# ==================================================================
# Writer
# ==================================================================

def value(number):
    return f"{number:.6g}"


def row(numbers):
    return ", ".join(value(number) for number in numbers)


def table_lines(kind, template, rows, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f"{pad}    values ( \\"]
    for index, numbers in enumerate(rows):
        tail = ", \\" if index < len(rows) - 1 else " \\"
        lines.append(f'{pad}        "{row([number * scale for number in numbers])}"{tail}')
    lines += [f"{pad}    );", f"{pad}}}"]
    return lines


def template_name(kind, loads):
    return f"{kind}_" + "_".join(value(load).replace(".", "p") for load in loads) + "ff"


def header(corner, load_ff):
    return f"""\
/* agate_{corner.name}.lib, written by agate.characterizer.characterize from
   the netlists that signoff extract writes. Rebuild it with make liberty;
   never edit it.

   Corner {corner.name}: process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C,
   the combined sky130 models, ngspice 45 in HSPICE mode.

   Each input is a straight ramp from rail to rail whose {SLEW_LOW}% to {SLEW_HIGH}%
   time is the table's input transition. Delays run from the input's {DELAY_PCT}%
   crossing to the output's, and transitions are the output's {SLEW_LOW}% to {SLEW_HIGH}%
   time. Loads are capacitors to ground, beyond the cell's own output net.
   A delay or transition entry is that of the slowest side state that
   passes the edge.

   Internal energy is what the VPWR and VPB supplies deliver during the
   edge, less the leakage of the states before and after it, and less
   C V^2 of the load on a rising output. The load's own C V^2 is therefore
   left to the switching power of the net. A falling output can show a
   small negative entry where input coupling returns charge to VPWR.

   Pin capacitance is the charge that the input's source delivers over
   the whole edge, divided by VDD, at the grid's first slew and load. It
   is the mean over every state of the other inputs, those that switch
   the output and those that hold it.
   Leakage is VDD times the supply current at each static input state,
   and cell_leakage_power is the mean over the states.

   max_capacitance is the load at which the slowest output transition
   over the input transition grid reaches the grid's last point, held
   within the load grid. The Verilog models' delays are the entries at
   {value(corner.verilog_slew_ns)} ns and {value(load_ff)} fF here. */
"""


def library_lines(name, corner, slews, supplies):
    # Units, conditions and thresholds, from the library group's opening
    # line to its defaults; supplies are named with a 0 V net last
    lines = [f"library ({name}) {{",
             "    technology (cmos);",
             "    delay_model : table_lookup;",
             "    time_unit : \"1ns\";",
             "    voltage_unit : \"1V\";",
             "    current_unit : \"1uA\";",
             "    pulling_resistance_unit : \"1kohm\";",
             "    leakage_power_unit : \"1nW\";",
             "    capacitive_load_unit (1, pf);",
             "    nom_process : 1;",
             f"    nom_voltage : {corner.vdd:g};",
             f"    nom_temperature : {corner.temp:g};",
             f"    operating_conditions ({corner.name}) {{",
             "        process : 1;",
             f"        voltage : {corner.vdd:g};",
             f"        temperature : {corner.temp:g};",
             "    }",
             f"    default_operating_conditions : {corner.name};"]
    for pin in supplies:
        level = f"{corner.vdd:g}" if pin in ("VPWR", "VPB") else "0"
        lines.append(f"    voltage_map ({pin}, {level});")
    for edge in ("rise", "fall"):
        lines += [f"    input_threshold_pct_{edge} : {DELAY_PCT};",
                  f"    output_threshold_pct_{edge} : {DELAY_PCT};",
                  f"    slew_lower_threshold_pct_{edge} : {SLEW_LOW};",
                  f"    slew_upper_threshold_pct_{edge} : {SLEW_HIGH};"]
    lines += ["    slew_derate_from_library : 1;",
              f"    default_max_transition : {value(slews[-1])};",
              "    default_input_pin_cap : 0;",
              "    default_output_pin_cap : 0;",
              "    default_inout_pin_cap : 0;",
              "    default_cell_leakage_power : 0;",
              "    default_leakage_power_density : 0;",
              "    default_fanout_load : 1;"]
    return lines


def library(corner, cells, results, lef_dir, load_ff, netlists):
    slews = corner.slews_ns
    logic = [cell for cell in cells if cell.function]
    templates = sorted({tuple(cell.loads_ff) for cell in logic}, key=lambda loads: loads[-1])
    names = [template_name("delay", loads) for loads in templates]
    if len(set(names)) != len(names):
        raise CharError(f"two load grids share a template name: {', '.join(names)}")

    lines = [header(corner, load_ff).rstrip("\n")]
    lines += library_lines(f"agate_{corner.name}", corner, slews, ("VPWR", "VGND", "VPB", "VNB"))

    for loads in templates:
        for kind, group in (("delay", "lu_table_template"), ("energy", "power_lut_template")):
            lines += ["",
                      f"    {group} ({template_name(kind, loads)}) {{",
                      "        variable_1 : input_transition_time;" if kind == "energy"
                      else "        variable_1 : input_net_transition;",
                      "        variable_2 : total_output_net_capacitance;",
                      f"        index_1 (\"{row(slews)}\");",
                      f"        index_2 (\"{row([load * CAP_UNIT for load in loads])}\");",
                      "    }"]

    for cell in cells:
        ports = read_ports(pathlib.Path(netlists) / f"{cell.name}.spice", cell.name)
        lines += [""] + cell_lines(cell, corner, results.get(cell.name), lef_dir, ports)
    lines += ["}", ""]
    return "\n".join(lines)


def cell_lines(cell, corner, result, lef_dir, ports):
    lines = [f"    cell ({cell.name}) {{",
             f"        area : {value(area(cell.name, lef_dir))};"]
    if not cell.function:
        lines.append("        dont_use : true;")

    if cell.function:
        if result is None:
            raise CharError(f"{cell.name} has no results at {corner.name}")
        leakage = result["leakage_nw"]
        names = [state_name(cell, state) for state in states(cell)]
        missing = [name for name in names if name not in leakage]
        if missing:
            raise CharError(f"{cell.name} at {corner.name}: no leakage for state {missing[0]}")
        lines.append(f"        cell_leakage_power : "
                     f"{value(sum(leakage[name] for name in names) / len(names))};")
        for state, name in zip(states(cell), names):
            when = " & ".join(pin if bit else f"!{pin}" for pin, bit in zip(cell.inputs, state))
            lines += ["        leakage_power () {",
                      f"            when : \"{when}\";",
                      f"            value : {value(leakage[name])};",
                      "        }"]

    for pin, kind, voltage in POWER_PINS:
        if pin not in ports:
            continue
        lines += [f"        pg_pin ({pin}) {{",
                  f"            pg_type : {kind};",
                  f"            voltage_name : {voltage};",
                  "        }"]

    if cell.function:
        caps = capacitance(cell, corner, result)
        made = tables(cell, corner, result)
        for pin in cell.inputs:
            rise, fall = caps[(pin, "rise")], caps[(pin, "fall")]
            lines += [f"        pin ({pin}) {{",
                      "            direction : input;",
                      f"            capacitance : {value((rise + fall) / 2 * CAP_UNIT)};",
                      f"            rise_capacitance : {value(rise * CAP_UNIT)};",
                      f"            fall_capacitance : {value(fall * CAP_UNIT)};",
                      f"            max_transition : {value(corner.slews_ns[-1])};",
                      "            related_power_pin : VPWR;",
                      "            related_ground_pin : VGND;",
                      "        }"]
        lines += output_lines(cell, corner, made)

    lines.append("    }")
    return lines


def output_lines(cell, corner, made):
    transitions = [made[(pin, out)]["transition_ns"][index]
                   for pin in cell.inputs for out in ("rise", "fall")
                   for index in range(len(corner.slews_ns))]
    limit = max_capacitance(corner.slews_ns, cell.loads_ff, transitions, corner.slews_ns[-1])
    delay = template_name("delay", cell.loads_ff)
    energy = template_name("energy", cell.loads_ff)

    lines = [f"        pin ({OUTPUT}) {{",
             "            direction : output;",
             f"            function : \"{cell.function}\";",
             f"            max_capacitance : {value(limit * CAP_UNIT)};",
             "            related_power_pin : VPWR;",
             "            related_ground_pin : VGND;"]
    for pin in cell.inputs:
        lines += ["            timing () {",
                  f"                related_pin : \"{pin}\";",
                  f"                timing_sense : {unateness(cell, pin)};",
                  "                timing_type : combinational;"]
        for out in ("rise", "fall"):
            lines += table_lines(f"cell_{out}", delay, made[(pin, out)]["delay_ns"], 1, 16)
            lines += table_lines(f"{out}_transition", delay,
                                 made[(pin, out)]["transition_ns"], 1, 16)
        lines.append("            }")
    for pin in cell.inputs:
        lines += ["            internal_power () {",
                  f"                related_pin : \"{pin}\";"]
        for out in ("rise", "fall"):
            lines += table_lines(f"{out}_power", energy, made[(pin, out)]["energy_fj"],
                                 ENERGY_UNIT, 16)
        lines.append("            }")
    lines.append("        }")
    return lines


# ==================================================================
# Reader
# ==================================================================

# Enough of Liberty for the files written above: groups, simple and
# complex attributes, comments and line continuations

LEX = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.DOTALL)


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise CharError(f"{self.kind} {' '.join(self.args)} holds {len(found)} "
                            f"{kind} {name or ''} groups, not one")
        return found[0]


def lex(text):
    words, position = [], 0
    while position < len(text):
        match = LEX.match(text, position)
        if not match:
            raise CharError(f"Liberty text unreadable at character {position}")
        word = match.group(0)
        position = match.end()
        if word.isspace() or word.startswith("/*") or word == "\\\n":
            continue
        words.append(word[1:-1] if word.startswith('"') else word)
    return words


def parse(text):
    words = lex(text)
    position = 0

    def expect(word):
        nonlocal position
        if position >= len(words) or words[position] != word:
            found = words[position] if position < len(words) else "the end"
            raise CharError(f"Liberty: expected '{word}', found '{found}'")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        found = []
        while position < len(words) and words[position] != ")":
            if words[position] != ",":
                found.append(words[position])
            position += 1
        expect(")")
        return found

    def body(group):
        nonlocal position
        expect("{")
        while position < len(words) and words[position] != "}":
            name = words[position]
            position += 1
            if position < len(words) and words[position] == ":":
                position += 1
                group.attributes[name] = words[position]
                position += 1
                expect(";")
            elif position < len(words) and words[position] == "(":
                args = arguments()
                if position < len(words) and words[position] == "{":
                    child = Group(name, args)
                    body(child)
                    group.groups.append(child)
                else:
                    group.attributes[name] = args
                    if position < len(words) and words[position] == ";":
                        position += 1
            else:
                raise CharError(f"Liberty: unreadable statement at '{name}'")
        expect("}")

    if not words or words[0] != "library":
        raise CharError("Liberty: the text does not start with a library group")
    position = 1
    top = Group("library", arguments())
    body(top)
    if position != len(words):
        raise CharError("Liberty: text after the library group")
    return top


def numbers(text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise CharError(f"Liberty: '{text}' is not a list of numbers")


def table(group, kind):
    found = group.one(kind)
    values = [numbers(text) for text in found.attributes.get("values", [])]
    if not values or len({len(line) for line in values}) != 1:
        raise CharError(f"Liberty: {kind} has no rectangular values")
    return found.args[0], values
