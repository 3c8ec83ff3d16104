# ------------------------------------------------------------------
# verilog.py    macro model with specify delays from its Liberty
# ------------------------------------------------------------------

import argparse
import pathlib
import sys

from agate.characterizer import liberty as leaf
from agate.characterizer.common import CharError
from agate.macro.characterize import INPUTS, MACRO, ROWS, MacroCharError, output, read_grid

SOURCE  = f"cells/{MACRO}/{MACRO}.v"
LIB_DIR = "lib"
TYPICAL = "tt_025C_0v50"
SLOW    = "ss_n40C_0v50"


# ==================================================================
# Delays from Liberty
# ==================================================================

def read_library(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MacroCharError(f"{path} is missing")
    try:
        top = leaf.parse(path.read_text())
    except CharError as error:
        raise MacroCharError(f"{path}: {error}")
    templates = {}
    for group in top.find("lu_table_template"):
        try:
            templates[group.args[0]] = [leaf.numbers(group.attributes[key][0])
                                        for key in ("index_1", "index_2")]
        except (KeyError, IndexError, CharError):
            raise MacroCharError(f"{path}: template {group.args[0]} has no readable index")
    cells = top.find("cell", MACRO)
    if len(cells) != 1:
        raise MacroCharError(f"{path} holds {len(cells)} cells named {MACRO}, not one")
    return cells[0], templates


def position(values, wanted, what):
    found = [index for index, number in enumerate(values)
             if abs(number - wanted) <= 1e-9 * abs(wanted)]
    if len(found) != 1:
        raise MacroCharError(f"no index point at {what} {wanted:g}")
    return found[0]


def entry(cell, templates, row, pin, kind, slew_ns, load_pf, source):
    # The table entry at exactly the stated slew and load, never an
    # interpolation, so that every Verilog delay is a number of the file
    buses = cell.find("bus", "wl_n")
    if len(buses) != 1:
        raise MacroCharError(f"{source}: {len(buses)} wl_n buses, not one")
    pins = buses[0].find("pin", output(row))
    if len(pins) != 1:
        raise MacroCharError(f"{source}: {len(pins)} pins {output(row)}, not one")
    arcs = [timing for timing in pins[0].find("timing")
            if timing.attributes.get("related_pin") == pin]
    if len(arcs) != 1:
        raise MacroCharError(f"{source}: {len(arcs)} timing groups from {pin} to "
                             f"{output(row)}, not one")
    try:
        template, values = leaf.table(arcs[0], kind)
    except CharError as error:
        raise MacroCharError(f"{source}: {pin} to {output(row)}: {error}")
    if template not in templates:
        raise MacroCharError(f"{source}: no template {template}")
    slews, loads = templates[template]
    if len(values) != len(slews) or any(len(line) != len(loads) for line in values):
        raise MacroCharError(f"{source}: {kind} from {pin} to {output(row)} does not fit "
                             f"{template}")
    try:
        return values[position(slews, slew_ns, "slew")][position(loads, load_pf, "load")]
    except MacroCharError as error:
        raise MacroCharError(f"{source}: {kind} from {pin} to {output(row)}: {error}")


def delays(libraries):
    # (rise, fall) triples per arc: min and typ from tt, max from ss
    found = {}
    for row in range(ROWS):
        for pin in INPUTS:
            triple = []
            for kind in ("cell_rise", "cell_fall"):
                numbers = {}
                for name, (cell, templates, source, slew, load) in libraries.items():
                    numbers[name] = entry(cell, templates, row, pin, kind, slew, load, source)
                triple.append((numbers[TYPICAL], numbers[TYPICAL], numbers[SLOW]))
            found[(pin, row)] = tuple(triple)
    return found


# ==================================================================
# Model
# ==================================================================

def specify_lines(found, slews, load_ff):
    lines = [f"    // Delays in ns at {slews[TYPICAL]:g} ns input slew at {TYPICAL}, "
             f"{slews[SLOW]:g} ns at {SLOW},",
             f"    // and {load_ff:g} fF on every wordline. min and typ are from {TYPICAL}, "
             f"max from {SLOW}.",
             "    specify"]
    for row in range(ROWS - 1, -1, -1):
        for pin in INPUTS:
            rise, fall = found[(pin, row)]
            text = ", ".join(":".join(f"{number:.3f}" for number in triple)
                             for triple in (rise, fall))
            lines.append(f"        ({pin} => {output(row)}) = ({text});")
    lines.append("    endspecify")
    return lines


def model(source_text, found, slews, load_ff, source_name):
    if source_text.count("endmodule") != 1:
        raise MacroCharError(f"{source_name} does not hold exactly one module")
    if "specify" in source_text:
        raise MacroCharError(f"{source_name} already has a specify block")
    body, tail = source_text.split("endmodule")
    banner = [f"// Generated by agate.macro.verilog from {source_name} and the",
              f"// {TYPICAL} and {SLOW} Liberty files of the macro; rebuild with make "
              "macro-verilog, never edit"]
    return ("\n".join(banner) + "\n" + body.rstrip("\n") + "\n\n"
            + "\n".join(specify_lines(found, slews, load_ff)) + "\n\nendmodule" + tail)


def build(source, lib_dir):
    source = pathlib.Path(source)
    if not source.is_file():
        raise MacroCharError(f"{source} is missing")
    libraries, slews, loads = {}, {}, set()
    for name in (TYPICAL, SLOW):
        grid = read_grid(name)
        slew, load = grid.centre
        path = pathlib.Path(lib_dir) / f"{MACRO}_{name}.lib"
        cell, templates = read_library(path)
        libraries[name] = (cell, templates, str(path), slew, load * leaf.CAP_UNIT)
        slews[name] = slew
        loads.add(load)
    if len(loads) != 1:
        raise MacroCharError("the corners' centre loads differ")
    return model(source.read_text(), delays(libraries), slews, loads.pop(), str(source))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agate.macro.verilog",
                                     description=f"Writes the Verilog model of {MACRO} "
                                                 "with specify delays.")
    parser.add_argument("--source", default=SOURCE)
    parser.add_argument("--lib-dir", default=LIB_DIR)
    parser.add_argument("--output", default=f"build/verilog/{MACRO}.v")
    args = parser.parse_args(argv)
    try:
        text = build(args.source, args.lib_dir)
    except MacroCharError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    target = pathlib.Path(args.output)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
