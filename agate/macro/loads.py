# ------------------------------------------------------------------
# loads.py    macro net loads against max_capacitance
# ------------------------------------------------------------------

import argparse
import dataclasses
import math
import pathlib
import re
import sys
import textwrap

from agate.characterizer import liberty, spice
from agate.characterizer.common import CharError
from agate.block.netlist import BlockError, natural, read_netlist
from agate.block.stats import table
from agate.macro.leaves import LeafError, instance_counts, leaves_of

# ==================================================================
# Settings
# ==================================================================

TOP       = "agate_decoder_6to64"
SCHEMATIC = "build/schematic/agate_decoder_6to64.spice"
EXTRACTED = "build/extracted/agate_decoder_6to64.spice"
LIBERTY   = ("lib/agate_tt_025C_0v50.lib", "lib/agate_ss_n40C_0v50.lib")

FF_PER_UNIT = {"ff": 1.0, "pf": 1e3}        # capacitive_load_unit to fF
FF_PER_F    = 1e15
SCALES      = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12,
               "n": 1e-9, "u": 1e-6, "m": 1e-3}     # SPICE letters, lower case
LISTED      = 5                             # names given in a message

SUPPLY = "supply"
INPUT  = "input port, driven from outside the macro"


class LoadError(Exception):
    pass


def read_text(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LoadError(f"{what} {path} is missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LoadError(f"{what} {path} cannot be read ({error})")


def nets_of(count):
    return f"{count} net" if count == 1 else f"{count} nets"


def listing(names):
    shown = ", ".join(names[:LISTED])
    return shown if len(names) <= LISTED else f"{shown} and {len(names) - LISTED} more"


# ==================================================================
# Schematic nets
# ==================================================================

@dataclasses.dataclass(frozen=True)
class Pin:
    instance: str       # hierarchical, x1/x2
    cell:     str
    pin:      str


@dataclasses.dataclass
class Net:
    name:      str
    drivers:   list
    receivers: list


@dataclasses.dataclass(frozen=True)
class Skipped:
    name:   str
    reason: str


BUS = re.compile(r"(.*)\[(\d+):(\d+)\]")


def directions(circuit):
    # *.PININFO gives buses as a[2:0]
    found = {}
    for entry, kind in circuit.pins.items():
        match = BUS.fullmatch(entry)
        if match:
            base, first, last = match.group(1), int(match.group(2)), int(match.group(3))
            step = -1 if first > last else 1
            for index in range(first, last + step, step):
                found[f"{base}[{index}]"] = kind
        else:
            found[entry] = kind
    missing = [port for port in circuit.ports if found.get(port) not in ("I", "O", "B")]
    if missing:
        raise LoadError(f"ports {listing(missing)} of {circuit.name} have no direction "
                        "I, O or B in *.PININFO")
    return found


def read_schematic(path, top=TOP):
    read_text(path, "schematic netlist")
    try:
        subcircuits = read_netlist(path)
        leaves = set(leaves_of(subcircuits, top, instance_counts(subcircuits, top)))
    except (BlockError, LeafError) as error:
        raise LoadError(f"{path}: {error}")
    return subcircuits, leaves


def flatten(subcircuits, leaves, top=TOP):
    # A net n inside instance x1 becomes x1_n, as signoff extract names it
    nets = {}

    def net(name):
        return nets.setdefault(name, Net(name, [], []))

    def walk(circuit, path, mapping):
        prefix = path.replace("/", "_") + "_" if path else ""
        for instance, nodes, cell in circuit.instances:
            child = subcircuits[cell]
            name = f"{path}/{instance}" if path else instance
            if len(nodes) != len(child.ports):
                raise LoadError(f"{name} has {len(nodes)} nodes for the "
                                f"{len(child.ports)} ports of {cell}")
            flat = [mapping[node] if node in mapping else prefix + node for node in nodes]
            if cell not in leaves:
                walk(child, name, dict(zip(child.ports, flat)))
                continue

            # Leaf pins
            kinds = directions(child)
            for port, joined in zip(child.ports, flat):
                if kinds[port] == "O":
                    net(joined).drivers.append(Pin(name, cell, port))
                elif kinds[port] == "I":
                    net(joined).receivers.append(Pin(name, cell, port))

    circuit = subcircuits[top]
    walk(circuit, "", {})
    for port in circuit.ports:
        net(port)
    return nets, directions(circuit)


def classify(nets, ports):
    checked, skipped = [], []
    for name, found in nets.items():
        kind = ports.get(name)
        if kind == "B":
            skipped.append(Skipped(name, SUPPLY))
        elif kind == "I" and found.drivers:
            raise LoadError(f"input port {name} is also driven by "
                            f"{found.drivers[0].instance} ({found.drivers[0].cell})")
        elif kind == "I":
            skipped.append(Skipped(name, INPUT))
        elif not found.drivers:
            raise LoadError(f"net {name} has no driver")
        elif len(found.drivers) > 1:
            names = [f"{pin.instance} ({pin.cell})" for pin in found.drivers]
            raise LoadError(f"net {name} has {len(names)} drivers: {listing(names)}")
        else:
            checked.append(found)
    if not checked:
        raise LoadError("no net inside the macro has a driver to check")
    skipped.sort(key=lambda item: (item.reason, natural(item.name)))
    return checked, skipped


# ==================================================================
# Extracted netlist
# ==================================================================

# Either an exponent or a scale letter, never both: ngspice reads
# 5e-17f as 5e-32 F, which would drop the wire without a word
VALUE = re.compile(r"(\d+\.?\d*|\.\d+)(?:([eE][-+]?\d+)|([afpnum]))?")


def farads(word):
    match = VALUE.fullmatch(word)
    if not match:
        return None
    value = float(match.group(1) + (match.group(2) or "")) * SCALES[match.group(3) or ""]
    return value if math.isfinite(value) else None


def read_extraction(path, top=TOP):
    text = read_text(path, "extracted netlist")
    named, wire = set(), {}
    inside, seen, capacitors = False, False, 0
    for line in spice.logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()

        # Subcircuit frame
        if keyword == ".subckt":
            if inside or seen or len(words) < 2 or words[1] != top:
                raise LoadError(f"{path} is not one flat subcircuit {top}: {line.strip()}")
            inside = seen = True
            named.update(word for word in words[2:] if "=" not in word)
        elif keyword == ".ends":
            if not inside:
                raise LoadError(f"{path}: .ends with no .subckt")
            inside = False
        elif keyword == ".end" and not inside:
            continue
        elif not inside:
            raise LoadError(f"{path}: unexpected line outside {top}: {line.strip()}")

        # Devices and capacitors
        elif keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise LoadError(f"{path}: device with no terminals: {line.strip()}")
            named.update(nodes[:-1])
        elif keyword.startswith("c"):
            value = farads(words[3]) if len(words) == 4 else None
            if value is None:
                raise LoadError(f"{path}: capacitor line does not parse "
                                f"(want 'Cname net1 net2 farads'): {line.strip()}")
            capacitors += 1
            for name in {words[1], words[2]}:
                named.add(name)
                wire[name] = wire.get(name, 0.0) + value * FF_PER_F
        else:
            raise LoadError(f"{path}: unexpected line in {top}: {line.strip()}")

    if not seen:
        raise LoadError(f"{path} holds no subcircuit {top}")
    if inside:
        raise LoadError(f"{path}: {top} has no .ends")
    if not capacitors:
        raise LoadError(f"{path} holds no capacitor, so it carries no wire capacitance")
    return named, wire


# ==================================================================
# Liberty
# ==================================================================

@dataclasses.dataclass
class Library:
    path:   str
    corner: str
    top:    liberty.Group
    scale:  float       # fF per capacitive_load_unit

    def value(self, cell, pin, attribute, role):
        found = self.top.find("cell", cell)
        if not found:
            raise LoadError(f"{self.path} has no cell {cell}, the {role}")
        if len(found) > 1:
            raise LoadError(f"{self.path} defines cell {cell} {len(found)} times")
        pins = found[0].find("pin", pin)
        if len(pins) != 1:
            raise LoadError(f"{self.path}: {cell} has {len(pins)} pins {pin}, not one "
                            f"({pin} is the {role})")
        text = pins[0].attributes.get(attribute)
        if text is None:
            raise LoadError(f"{self.path}: {cell} pin {pin} has no {attribute}")
        try:
            number = float(text)
        except (TypeError, ValueError):
            raise LoadError(f"{self.path}: {cell} pin {pin} {attribute} '{text}' "
                            "is not a number")
        if not math.isfinite(number) or number < 0:
            raise LoadError(f"{self.path}: {cell} pin {pin} {attribute} {text} is not "
                            "a capacitance")
        return number * self.scale


def read_library(path):
    text = read_text(path, "Liberty file")
    try:
        top = liberty.parse(text)
    except CharError as error:
        raise LoadError(f"{path}: {error}")

    unit = top.attributes.get("capacitive_load_unit")
    if not isinstance(unit, list) or len(unit) != 2 or unit[1].lower() not in FF_PER_UNIT:
        raise LoadError(f"{path}: capacitive_load_unit is missing or not in ff or pf")
    try:
        scale = float(unit[0]) * FF_PER_UNIT[unit[1].lower()]
    except ValueError:
        raise LoadError(f"{path}: capacitive_load_unit {unit[0]} is not a number")

    corner = top.attributes.get("default_operating_conditions")
    if not isinstance(corner, str) or len(top.find("operating_conditions", corner)) != 1:
        raise LoadError(f"{path}: its corner cannot be read (default_operating_conditions "
                        "must name one operating_conditions group)")
    return Library(str(path), corner, top, scale)


# ==================================================================
# Loads
# ==================================================================

@dataclasses.dataclass(frozen=True)
class Row:
    net:       str
    driver:    Pin
    receivers: tuple
    port:      bool     # output port, its outside load not counted
    wire:      float    # fF
    pins:      float    # fF
    limit:     float    # fF

    @property
    def load(self):
        return self.wire + self.pins

    @property
    def margin(self):
        return self.limit - self.load


@dataclasses.dataclass
class Result:
    schematic: str
    extracted: str
    libraries: list
    corners:   dict     # corner to its rows, smallest margin first
    skipped:   list

    def over(self):
        return [(corner, row) for corner, rows in self.corners.items()
                for row in rows if row.margin < 0]

    def worst(self):
        # Smallest margin over every corner, the first corner given on a tie
        pick = None
        for corner, rows in self.corners.items():
            if rows and (pick is None or rows[0].margin < pick[1].margin):
                pick = (corner, rows[0])
        return pick


def check(schematic, extracted, liberties, top=TOP):
    if not liberties:
        raise LoadError("no Liberty file given")

    # Nets and their wire
    subcircuits, leaves = read_schematic(schematic, top)
    nets, ports = flatten(subcircuits, leaves, top)
    checked, skipped = classify(nets, ports)
    named, wire = read_extraction(extracted, top)

    absent = [name for name in nets if name not in named]
    if absent:
        raise LoadError(f"{nets_of(len(absent))} of the schematic not in {extracted}: "
                        f"{listing(absent)}")

    # A net that touches no capacitor would pass on its pins alone
    bare = [net.name for net in checked if net.name not in wire]
    if bare:
        raise LoadError(f"{nets_of(len(bare))} with no capacitor in {extracted}: "
                        f"{listing(bare)}")

    # Limits and pin loads, corner by corner
    libraries = [read_library(path) for path in liberties]
    corners = {}
    for library in libraries:
        if library.corner in corners:
            raise LoadError(f"two Liberty files are for corner {library.corner}")
        limits = {net.name: library.value(net.drivers[0].cell, net.drivers[0].pin,
                                          "max_capacitance", f"driver of {net.name}")
                  for net in checked}
        rows = []
        for net in checked:
            pins = sum(library.value(pin.cell, pin.pin, "capacitance",
                                     f"receiver on {net.name}")
                       for pin in net.receivers)
            rows.append(Row(net.name, net.drivers[0], tuple(net.receivers),
                            ports.get(net.name) == "O", wire[net.name], pins,
                            limits[net.name]))
        rows.sort(key=lambda row: (row.margin, natural(row.net)))
        corners[library.corner] = rows
    return Result(str(schematic), str(extracted), libraries, corners, skipped)


# ==================================================================
# Report
# ==================================================================

def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), width=78).splitlines() + [""]


def receivers(pins):
    counts = {}
    for pin in pins:
        key = f"{pin.cell}.{pin.pin}"
        counts[key] = counts.get(key, 0) + 1
    return ", ".join(f"{key} x{count}" for key, count in sorted(counts.items())) or "-"


def load_rows(rows):
    found = [("net", "driver", "receivers", "wire fF", "pins fF", "load fF",
              "limit fF", "margin fF")]
    for row in rows:
        found.append((row.net + (" (port)" if row.port else ""), row.driver.cell,
                      receivers(row.receivers), f"{row.wire:.3f}", f"{row.pins:.3f}",
                      f"{row.load:.3f}", f"{row.limit:.3f}", f"{row.margin:.3f}"))
    return found


def verdict(result):
    over = result.over()
    if over:
        return [f"{corner} {row.net}: load {row.load:.3f} fF over the {row.limit:.3f} fF "
                f"limit of {row.driver.cell}" for corner, row in over]
    corner, row = result.worst()
    return [f"every net is within its driver's max_capacitance at "
            f"{', '.join(result.corners)}; the smallest margin is {row.margin:.3f} fF, "
            f"on {row.net} at {corner}"]


def report(result):
    # Heading and method
    title = f"Net loads of {TOP}"
    lines = [f".. Generated by agate.macro.loads from {result.extracted}; never edit it",
             "", title, "=" * len(title), ""]
    lines += paragraph(
        "The nets inside the macro, with their drivers and receivers, come from the",
        f"schematic {result.schematic}, named as in the flat extraction",
        f"{result.extracted}. The load of a net is its wire capacitance, the sum of",
        "every extracted capacitor with the net on either side, plus the Liberty",
        "capacitance of every leaf input on it. It is held to the max_capacitance of",
        "the leaf output that drives it. The receivers' own pin wiring is counted both",
        "in the extraction and in the pin capacitance, so every load errs high by that",
        "much. A net marked (port) is an output port of the macro: only its load",
        "inside the macro is counted, and the load outside is the user's.")
    sources = [("corner", "Liberty")]
    sources += [(library.corner, library.path) for library in result.libraries]
    lines += table(sources, "ll")

    # One table a corner
    for number, (corner, rows) in enumerate(result.corners.items(), 1):
        heading = f"{number}. {corner}"
        lines += [heading, "-" * len(heading), ""]
        lines += paragraph(f"{len(rows)} nets, the smallest margin first.")
        lines += table(load_rows(rows), "lllrrrrr")

    # Skipped nets and verdict
    heading = f"{len(result.corners) + 1}. Skipped nets"
    lines += [heading, "-" * len(heading), ""]
    skipped = [("net", "reason")] + [(item.name, item.reason) for item in result.skipped]
    lines += table(skipped, "ll")

    heading = f"{len(result.corners) + 2}. Verdict"
    lines += [heading, "-" * len(heading), ""]
    over = result.over()
    if over:
        count = len({row.net for _, row in over})
        lines += [f"FAIL: {nets_of(count)} over the limit at one corner or more", ""]
    else:
        lines += ["PASS", ""]
    for line in verdict(result):
        lines += textwrap.wrap(line, width=78, initial_indent="- ", subsequent_indent="  ")
    return "\n".join(lines).rstrip() + "\n"


# ==================================================================
# Command line
# ==================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m agate.macro.loads",
        description=f"Holds every internal net of the extracted {TOP} to its "
                    "driver's max_capacitance in each Liberty file given.")
    parser.add_argument("--schematic", default=SCHEMATIC,
                        help=f"xschem netlist of the macro (default {SCHEMATIC})")
    parser.add_argument("--extracted", default=EXTRACTED,
                        help=f"flat netlist from signoff extract (default {EXTRACTED})")
    parser.add_argument("--liberty", nargs="+", default=list(LIBERTY),
                        help=f"Liberty files, one a corner (default {' '.join(LIBERTY)})")
    parser.add_argument("--output", help="report to write besides stdout")
    args = parser.parse_args(argv)

    try:
        result = check(args.schematic, args.extracted, args.liberty)
    except LoadError as error:
        print(f"loads: error: {error}", file=sys.stderr)
        return 2

    text = report(result)
    print(text, end="")
    if args.output:
        output = pathlib.Path(args.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)

    over = result.over()
    for corner, row in over:
        print(f"loads: {row.net} at {corner} carries {row.load:.3f} fF, over the "
              f"{row.limit:.3f} fF max_capacitance of {row.driver.cell}", file=sys.stderr)
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
