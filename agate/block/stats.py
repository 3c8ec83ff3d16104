# ------------------------------------------------------------------
# stats.py    area and wire length of a routed DEF
# ------------------------------------------------------------------

import argparse
import dataclasses
import re
import sys
import textwrap
from collections import Counter
from pathlib import Path

LOGIC_CLASSES    = ("CORE", "CORE TIEHIGH", "CORE TIELOW")
PHYSICAL_CLASSES = ("CORE WELLTAP", "CORE SPACER", "CORE ANTENNACELL", "ENDCAP PRE", "ENDCAP POST",
                    "ENDCAP TOPLEFT", "ENDCAP TOPRIGHT", "ENDCAP BOTTOMLEFT", "ENDCAP BOTTOMRIGHT")
ORIENTATIONS     = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")
NET_KEYWORDS     = ("USE", "SOURCE", "WEIGHT", "PROPERTY", "ORIGINAL", "PATTERN", "ESTCAP",
                    "NONDEFAULTRULE", "FIXEDBUMP", "FREQUENCY", "XTALK", "SHIELDNET", "VPIN",
                    "VOLTAGE")
WIRING           = ("ROUTED", "FIXED", "COVER", "NOSHIELD", "SHIELD")
SECTIONS         = ("VIAS", "COMPONENTS", "NETS", "SPECIALNETS", "PROPERTYDEFINITIONS", "PINS",
                    "PINPROPERTIES", "BLOCKAGES", "REGIONS", "GROUPS", "FILLS", "SLOTS", "STYLES",
                    "SCANCHAINS", "NONDEFAULTRULES")


class StatsError(Exception):
    pass


@dataclasses.dataclass
class Macro:
    name: str
    kind: str                     # the LEF CLASS, e.g. "CORE WELLTAP"
    width: float
    height: float

    @property
    def physical(self):
        return self.kind in PHYSICAL_CLASSES


@dataclasses.dataclass
class CellUse:
    kind: str
    physical: bool
    count: int = 0
    area: float = 0.0


@dataclasses.dataclass
class Via:
    name: str
    layers: tuple                 # routing layers, bottom first
    cut: str


@dataclasses.dataclass
class Library:
    sites: dict
    macros: dict
    layers: dict                  # layer name to LEF TYPE
    vias: dict


@dataclasses.dataclass
class Wiring:
    length: Counter               # dbu per routing layer
    vias: Counter                 # count per cut layer
    patches: int = 0


@dataclasses.dataclass
class Stats:
    design: str
    core_area: float
    core_width: float
    core_height: float
    rows: int
    cells: dict                   # master to CellUse
    logic_area: float
    physical_area: float
    signal_length: dict           # um per layer
    signal_vias: dict
    signal_patches: int
    special_length: dict
    special_vias: dict
    special_patches: int
    nets: int
    routed_nets: int

    @property
    def utilisation(self):
        return self.logic_area / self.core_area

    @property
    def signal_total(self):
        return sum(self.signal_length.values())

    @property
    def special_total(self):
        return sum(self.special_length.values())


# ==================================================================
# LEF
# ==================================================================

def read_text(path, kind):
    path = Path(path)
    if not path.is_file():
        raise StatsError(f"{path}: no such {kind} file")
    return re.sub(r"#[^\n]*", "", path.read_text(errors="replace"))


def blocks(text, keyword):
    header = rf"^[ \t]*{keyword}[ \t]+([^\s;]+)(?:[ \t]+[^\s;]+)*[ \t]*$"
    for match in re.finditer(header, text, re.M):
        name = match.group(1)
        end = re.compile(rf"^[ \t]*END[ \t]+{re.escape(name)}[ \t]*$", re.M).search(text, match.end())
        if end is None:
            raise StatsError(f"{keyword} {name} has no END {name}")
        yield name, text[match.end():end.start()]


def size_of(body, what):
    match = re.search(r"^\s*SIZE\s+([-\d.eE+]+)\s+BY\s+([-\d.eE+]+)\s*;", body, re.M)
    if match is None:
        raise StatsError(f"{what} has no SIZE")
    return float(match.group(1)), float(match.group(2))


def read_lefs(paths):
    if not paths:
        raise StatsError("no LEF file given")
    library = Library({}, {}, {}, {})
    texts = [(path, read_text(path, "LEF")) for path in paths]

    for path, text in texts:
        for name, body in blocks(text, "LAYER"):
            kind = re.search(r"^\s*TYPE\s+(\w+)\s*;", body, re.M)
            if kind is not None:
                library.layers[name] = kind.group(1)
        for name, body in blocks(text, "SITE"):
            library.sites[name] = size_of(body, f"{path}: SITE {name}")

    for path, text in texts:
        for name, body in blocks(text, "MACRO"):
            head = re.split(r"^\s*(?:PIN|OBS)\b", body, maxsplit=1, flags=re.M)[0]
            kind = re.search(r"^\s*CLASS\s+([^;]+?)\s*;", head, re.M)
            if kind is None:
                raise StatsError(f"{path}: MACRO {name} has no CLASS")
            kind = " ".join(kind.group(1).split())
            width, height = size_of(head, f"{path}: MACRO {name}")
            library.macros[name] = Macro(name, kind, width, height)
        for name, body in blocks(text, "VIA"):
            names = re.findall(r"^\s*LAYER\s+(\S+)\s*;", body, re.M)
            library.vias[name] = make_via(library, name, names, path)
    return library


def make_via(library, name, names, where):
    unknown = [layer for layer in names if layer not in library.layers]
    if unknown:
        raise StatsError(f"{where}: via {name} is on layer {unknown[0]}, which no LEF defines")
    routing = tuple(layer for layer in names if library.layers[layer] == "ROUTING")
    cuts = [layer for layer in names if library.layers[layer] == "CUT"]
    if len(routing) != 2 or len(cuts) != 1:
        raise StatsError(f"{where}: via {name} does not join two routing layers through one cut")
    order = list(library.layers)
    return Via(name, tuple(sorted(routing, key=order.index)), cuts[0])


# ==================================================================
# DEF tokens
# ==================================================================

def tokens(text):
    return re.findall(r'"[^"]*"|[();]|[^\s();]+', text)


def statements(items, start, end):
    body = []
    for token in items[start:end]:
        if token == ";":
            if body:
                yield body
            body = []
        else:
            body.append(token)
    if body:
        raise StatsError(f"statement not closed by ';': {' '.join(body[:8])}")


def number(token, what):
    try:
        return float(token)
    except ValueError:
        raise StatsError(f"{what}: expected a number, found {token!r}") from None


def sections(items):
    """Each section's header and token range, and every other top-level
    statement under its keyword."""
    ranges, found = {}, {}
    index = 0
    while index < len(items):
        if items[index] == "END":
            index += 2
            continue
        try:
            close = items.index(";", index)
        except ValueError:
            raise StatsError(f"statement not closed by ';': {' '.join(items[index:index + 8])}") \
                from None
        statement = items[index:close]
        index = close + 1
        keyword = statement[0]
        if keyword in SECTIONS and len(statement) <= 2:
            if keyword in ranges:
                raise StatsError(f"two {keyword} sections")
            last = find_end(items, index, keyword)
            ranges[keyword] = (statement, index, last)
            index = last + 2
        else:
            found.setdefault(keyword, []).append(statement)
    return ranges, found


def find_end(items, start, name):
    for index in range(start, len(items) - 1):
        if items[index] == "END" and items[index + 1] == name:
            return index
    raise StatsError(f"section {name} has no END {name}")


# ==================================================================
# DEF sections
# ==================================================================

def declared(statement, name, count):
    if len(statement) == 2 and int(number(statement[1], name)) != count:
        raise StatsError(f"{name} declares {statement[1]} entries and holds {count}")


def read_vias(library, items, section):
    if section is None:
        return
    statement, start, end = section
    entries = list(statements(items, start, end))
    declared(statement, "VIAS", len(entries))
    for entry in entries:
        if entry[0] != "-":
            raise StatsError(f"VIAS: unparsed entry {' '.join(entry[:6])}")
        name = entry[1]
        names = []
        for index, token in enumerate(entry):
            if token == "LAYERS" and entry[index - 1] == "+":
                names = entry[index + 1:index + 4]
                break
            if token in ("RECT", "POLYGON") and entry[index - 1] == "+":
                if entry[index + 1] not in names:
                    names.append(entry[index + 1])
        if not names:
            raise StatsError(f"VIAS: via {name} names no layer")
        library.vias[name] = make_via(library, name, names, "DEF VIAS")


def read_rows(library, rows, scale):
    if not rows:
        raise StatsError("the DEF has no ROW")
    area, count = 0.0, 0
    box = [float("inf"), float("inf"), float("-inf"), float("-inf")]
    for row in rows:
        if len(row) < 6:
            raise StatsError(f"unparsed ROW: {' '.join(row)}")
        site = row[2]
        if site not in library.sites:
            raise StatsError(f"ROW {row[1]}: site {site} is in no LEF")
        if row[5] not in ("N", "S", "FN", "FS"):
            raise StatsError(f"ROW {row[1]}: orientation {row[5]} is not supported")
        width, height = library.sites[site]
        x, y = number(row[3], "ROW") / scale, number(row[4], "ROW") / scale
        across, down, step_x, step_y = 1, 1, width, height
        if len(row) > 6 and row[6] == "DO":
            if len(row) < 10 or row[8] != "BY":
                raise StatsError(f"ROW {row[1]}: unparsed DO {' '.join(row[7:10])}")
            across, down = int(number(row[7], "ROW")), int(number(row[9], "ROW"))
            if len(row) > 10 and row[10] == "STEP":
                step_x, step_y = number(row[11], "ROW") / scale, number(row[12], "ROW") / scale
        area += across * down * width * height
        count += down
        box[0], box[1] = min(box[0], x), min(box[1], y)
        box[2] = max(box[2], x + (across - 1) * step_x + width)
        box[3] = max(box[3], y + (down - 1) * step_y + height)
    return area, box[2] - box[0], box[3] - box[1], count


def read_components(library, items, section):
    if section is None:
        raise StatsError("the DEF has no COMPONENTS section")
    statement, start, end = section
    entries = list(statements(items, start, end))
    declared(statement, "COMPONENTS", len(entries))
    if not entries:
        raise StatsError("the COMPONENTS section is empty")
    cells = {}
    for entry in entries:
        if entry[0] != "-" or len(entry) < 3:
            raise StatsError(f"COMPONENTS: unparsed entry {' '.join(entry[:6])}")
        master = entry[2]
        macro = library.macros.get(master)
        if macro is None:
            raise StatsError(f"component {entry[1]}: cell {master} is in no LEF")
        if macro.kind not in LOGIC_CLASSES + PHYSICAL_CLASSES:
            raise StatsError(f"cell {master}: CLASS {macro.kind} is neither logic nor physical")
        use = cells.setdefault(master, CellUse(macro.kind, macro.physical))
        use.count += 1
        use.area += macro.width * macro.height
    return cells


# ==================================================================
# Wiring
# ==================================================================

def read_point(entry, index, previous, what):
    if entry[index] != "(":
        raise StatsError(f"{what}: expected '(' at {entry[index]!r}")
    close = entry.index(")", index)
    values = entry[index + 1:close]
    if len(values) not in (2, 3):
        raise StatsError(f"{what}: unparsed point ( {' '.join(values)} )")
    point = []
    for axis, value in enumerate(values[:2]):
        if value == "*":
            if previous is None:
                raise StatsError(f"{what}: '*' with no previous point")
            point.append(previous[axis])
        else:
            point.append(number(value, what))
    return tuple(point), close + 1


def wiring(library, entry, start, end, special, result, what):
    index = start
    while index < end:
        while index < end and entry[index] == "+":
            index += 3
        if index >= end:
            break
        layer = entry[index]
        if library.layers.get(layer) != "ROUTING":
            raise StatsError(f"{what}: unparsed routing statement at {layer!r}, not a routing layer")
        index += 1
        if special:
            number(entry[index], what)
            index += 1
        previous, fill = None, False
        while index < end and entry[index] != "NEW":
            token = entry[index]
            if token == "(":
                point, index = read_point(entry, index, previous, what)
                if previous is not None:
                    if point[0] != previous[0] and point[1] != previous[1]:
                        raise StatsError(f"{what}: diagonal segment {previous} to {point}")
                    if not fill:
                        result.length[layer] += abs(point[0] - previous[0]) + abs(point[1] - previous[1])
                previous = point
            elif token == "+" and entry[index + 1] == "SHAPE" and entry[index + 2] == "DRCFILL":
                # A DRC fill wire only widens metal under a via stack, so it
                # counts as a patch, like a RECT
                fill = True
                result.patches += 1
                index += 3
            elif token == "+" and entry[index + 1] in ("SHAPE", "STYLE", "MASK"):
                index += 3
            elif token in ("STYLE", "MASK", "TAPERRULE"):
                index += 2
            elif token == "TAPER":
                index += 1
            elif token == "RECT":
                if entry[index + 1:index + 7:5] != ["(", ")"]:
                    raise StatsError(f"{what}: unparsed RECT")
                result.patches += 1
                index += 7
            elif token == "VIRTUAL":
                previous, index = read_point(entry, index + 1, previous, what)
            elif token in library.vias:
                via = library.vias[token]
                if layer not in via.layers:
                    raise StatsError(f"{what}: via {token} does not touch {layer}")
                layer = via.layers[1] if layer == via.layers[0] else via.layers[0]
                index += 1
                count = 1
                if index < end and entry[index] in ORIENTATIONS:
                    index += 1
                if index < end and entry[index] == "DO":
                    if entry[index + 2] != "BY" or entry[index + 4] != "STEP":
                        raise StatsError(f"{what}: unparsed via array after {token}")
                    count = int(number(entry[index + 1], what)) * int(number(entry[index + 3], what))
                    index += 7
                result.vias[via.cut] += count
            else:
                raise StatsError(f"{what}: unparsed routing statement at {token!r}")
        index += 1


def read_nets(library, items, section, special):
    name = "SPECIALNETS" if special else "NETS"
    if section is None:
        raise StatsError(f"the DEF has no {name} section")
    statement, start, end = section
    entries = list(statements(items, start, end))
    declared(statement, name, len(entries))
    if not entries:
        raise StatsError(f"the {name} section is empty")
    result = Wiring(Counter(), Counter())
    routed = 0
    for entry in entries:
        if entry[0] != "-" or len(entry) < 2:
            raise StatsError(f"{name}: unparsed entry {' '.join(entry[:6])}")
        what = f"{name} {entry[1]}"
        marks = [index for index, token in enumerate(entry)
                 if token == "+" and index + 1 < len(entry)
                 and entry[index + 1] not in ("SHAPE", "STYLE", "MASK", "SYNTHESIZED")]
        has_wiring = False
        for position, mark in enumerate(marks):
            keyword = entry[mark + 1]
            close = marks[position + 1] if position + 1 < len(marks) else len(entry)
            if keyword in WIRING:
                first = mark + 3 if keyword == "SHIELD" else mark + 2
                if first < close:
                    wiring(library, entry, first, close, special, result, what)
                    has_wiring = True
            elif special and keyword in ("RECT", "POLYGON"):
                result.patches += 1
                has_wiring = True
            elif special and keyword == "VIA":
                via = library.vias.get(entry[mark + 2])
                if via is None:
                    raise StatsError(f"{what}: via {entry[mark + 2]} is in no LEF or VIAS")
                result.vias[via.cut] += entry[mark + 2:close].count("(")
                has_wiring = True
            elif keyword not in NET_KEYWORDS:
                raise StatsError(f"{what}: unparsed statement + {keyword}")
        routed += has_wiring
    return result, len(entries), routed


# ==================================================================
# Measurement
# ==================================================================

def measure(def_path, lef_paths):
    library = read_lefs(lef_paths)
    items = tokens(read_text(def_path, "DEF"))
    ranges, found = sections(items)

    units = found.get("UNITS", [[]])[0]
    if len(units) != 4 or units[1:3] != ["DISTANCE", "MICRONS"]:
        raise StatsError(f"{def_path}: no UNITS DISTANCE MICRONS statement")
    scale = number(units[3], "UNITS")
    design = found.get("DESIGN", [[None, None]])[0]

    # A statement that ends early runs an index off its end
    try:
        read_vias(library, items, ranges.get("VIAS"))
        core_area, core_width, core_height, rows = read_rows(library, found.get("ROW", []), scale)
        cells = read_components(library, items, ranges.get("COMPONENTS"))
        signal, nets, routed = read_nets(library, items, ranges.get("NETS"), special=False)
        special, _, _ = read_nets(library, items, ranges.get("SPECIALNETS"), special=True)
    except (IndexError, ValueError) as error:
        raise StatsError(f"{def_path}: a statement ends early or is garbled ({error})") from None
    if sum(signal.length.values()) <= 0:
        raise StatsError(f"{def_path}: NETS holds no routed wire")

    logic = sum(use.area for use in cells.values() if not use.physical)
    if logic <= 0:
        raise StatsError(f"{def_path}: no logic cell")
    physical = sum(use.area for use in cells.values() if use.physical)
    order = [name for name, kind in library.layers.items() if kind in ("ROUTING", "CUT")]

    def microns(counter):
        return {layer: counter[layer] / scale for layer in order if counter[layer]}

    def counts(counter):
        return {layer: counter[layer] for layer in order if counter[layer]}

    return Stats(design=design[1], core_area=core_area, core_width=core_width,
                 core_height=core_height, rows=rows, cells=cells,
                 logic_area=logic, physical_area=physical,
                 signal_length=microns(signal.length), signal_vias=counts(signal.vias),
                 signal_patches=signal.patches,
                 special_length=microns(special.length), special_vias=counts(special.vias),
                 special_patches=special.patches, nets=nets, routed_nets=routed)


# ==================================================================
# Comparison report
# ==================================================================

HEADER = ".. Generated by agate.block.stats from the routed DEFs; rebuild with make compare-block"


def table(rows, align):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        cells = [text.rjust(width) if side == "r" else text.ljust(width)
                 for text, width, side in zip(row, widths, align)]
        return "  ".join(cells).rstrip()

    return [rule, line(rows[0]), rule] + [line(row) for row in rows[1:]] + [rule, ""]


def ratio(agate, hd):
    return f"{agate / hd:.2f}" if agate and hd else "-"


def figure(value, digits):
    return f"{value:.{digits}f}" if value else "-"


def area_rows(agate, hd):
    def count(stats, physical):
        return str(sum(use.count for use in stats.cells.values() if use.physical == physical))

    def area(label, name):
        first, second = getattr(agate, name), getattr(hd, name)
        return (label, figure(first, 1), figure(second, 1), ratio(first, second))

    return [("figure", "agate", "hd", "agate / hd"),
            ("core, um", f"{agate.core_width:.2f} x {agate.core_height:.2f}",
             f"{hd.core_width:.2f} x {hd.core_height:.2f}", "-"),
            ("rows", str(agate.rows), str(hd.rows), "-"),
            area("core area, um2", "core_area"),
            ("logic cells", count(agate, False), count(hd, False), "-"),
            area("logic cell area, um2", "logic_area"),
            ("physical cells", count(agate, True), count(hd, True), "-"),
            area("physical cell area, um2", "physical_area"),
            ("logic area / core area", f"{agate.utilisation:.3f}", f"{hd.utilisation:.3f}", "-")]


def wire_rows(agate, hd, field, unit, digits):
    first, second = getattr(agate, field), getattr(hd, field)
    layers = list(dict.fromkeys(list(first) + list(second)))
    rows = [(f"layer", f"agate, {unit}", f"hd, {unit}", "agate / hd")]
    for layer in layers:
        rows.append((layer, figure(first.get(layer, 0), digits), figure(second.get(layer, 0), digits),
                     ratio(first.get(layer, 0), second.get(layer, 0))))
    total_first, total_second = sum(first.values()), sum(second.values())
    rows.append(("total", figure(total_first, digits), figure(total_second, digits),
                 ratio(total_first, total_second)))
    return rows


def cell_rows(stats):
    rows = [("cell", "class", "count", "area, um2")]
    for name, use in sorted(stats.cells.items(), key=lambda item: (item[1].physical, item[0])):
        rows.append((f"``{name}``", use.kind, str(use.count), f"{use.area:.1f}"))
    return rows


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), width=78).splitlines() + [""]


def check_utilisation(agate, hd, tolerance):
    if not 0 <= tolerance < 1:
        raise StatsError(f"utilisation tolerance {tolerance} is not between 0 and 1")
    difference = abs(agate.utilisation - hd.utilisation)
    if difference > tolerance:
        raise StatsError(f"the achieved utilisations differ by {difference:.4f} (agate "
                         f"{agate.utilisation:.4f}, hd {hd.utilisation:.4f}), more than "
                         f"{tolerance:g}")


def report(agate, hd, agate_def, hd_def, tolerance):
    lines = [HEADER, "", "Routed block beside hd", "======================", ""]
    lines += paragraph(
        "The routed block ``agate_block`` holds the flat netlist of ``agate_decoder_6to64``",
        "and one spare instance of each logic cell that the decoder does not use.",
        "The agate block is placed and routed by the project's own OpenROAD script.",
        "The hd block is the same netlist with each agate cell replaced by the",
        "``sky130_fd_sc_hd`` cell of the same function, run through the stock sky130hd",
        "platform of OpenROAD-flow-scripts with synthesis and the netlist repair steps",
        "turned off. Each core is a whole number of rows and sites, sized for 50%",
        "utilisation (logic cell area over core area) and as near square as the rows",
        "allow. The comparison is written only when the two achieved utilisations",
        f"differ by no more than {tolerance:g}.",
        "Every figure is measured by ``agate.block.stats`` from the DEF and LEF views.")
    lines += ["The DEF of each block is named in the table below.", ""]
    lines += table([("block", "DEF"), ("agate", f"``{agate_def}``"), ("hd", f"``{hd_def}``")],
                   "ll")

    lines += ["1. Area", "-------", ""]
    lines += paragraph(
        "The core area is the summed area of the DEF's rows, each row's site count times",
        "its site's LEF size. Cell areas come from each cell's LEF size. Logic cells are",
        "those of LEF class CORE, CORE TIEHIGH and CORE TIELOW, and physical cells those",
        "of class CORE WELLTAP, CORE SPACER, CORE ANTENNACELL and ENDCAP. The table below",
        "gives both blocks.")
    lines += table(area_rows(agate, hd), "lrrr")

    lines += ["2. Signal wire length", "---------------------", ""]
    lines += paragraph(
        "The wire length is the centre-line length of every routed segment in the DEF's",
        "NETS section, without end extensions. Vias add no length and are counted by cut",
        "layer, one per placed via whatever its number of cuts. Patches (a RECT, or a",
        "wire of SHAPE DRCFILL, in a routed net) add no length either. They number",
        f"{agate.signal_patches} in the agate block and {hd.signal_patches} in the hd block.",
        "The table below gives the length on each layer.")
    lines += table(wire_rows(agate, hd, "signal_length", "um", 1), "lrrr")
    lines += ["The signal vias of each block are counted in the table below.", ""]
    lines += table(wire_rows(agate, hd, "signal_vias", "vias", 0), "lrrr")

    lines += ["3. Power wiring", "---------------", ""]
    lines += paragraph(
        "The SPECIALNETS section holds the rails and straps of each flow's own power grid,",
        "so it is reported apart from the signal wiring. Its length is counted the same",
        "way, in the table below. Its patches (a RECT, or a wire of SHAPE DRCFILL, which",
        "widens the metal under a via stack) add no length, as in section 2. They number",
        f"{agate.special_patches} in the agate block and {hd.special_patches} in the hd block.")
    lines += table(wire_rows(agate, hd, "special_length", "um", 1), "lrrr")

    lines += ["4. Cells", "--------", ""]
    lines += paragraph(
        "The tables below list every cell of each block, the flow's taps and fillers",
        "included. The agate block holds these cells.")
    lines += table(cell_rows(agate), "llrr")
    lines += ["The hd block holds these cells.", ""]
    lines += table(cell_rows(hd), "llrr")
    return "\n".join(lines).rstrip() + "\n"


# ==================================================================
# Command line
# ==================================================================

def print_stats(stats):
    physical = [use for use in stats.cells.values() if use.physical]
    logic = [use for use in stats.cells.values() if not use.physical]
    lines = [("design", stats.design),
             ("core_um", f"{stats.core_width:.3f} x {stats.core_height:.3f}"),
             ("rows", str(stats.rows)),
             ("core_area_um2", f"{stats.core_area:.3f}"),
             ("logic_cells", str(sum(use.count for use in logic))),
             ("logic_area_um2", f"{stats.logic_area:.3f}"),
             ("physical_cells", str(sum(use.count for use in physical))),
             ("physical_area_um2", f"{stats.physical_area:.3f}"),
             ("utilisation", f"{stats.utilisation:.4f}"),
             ("nets", f"{stats.nets} ({stats.routed_nets} routed)"),
             ("signal_wire_um", f"{stats.signal_total:.3f}")]
    lines += [(f"signal_wire_um.{layer}", f"{length:.3f}") for layer, length in stats.signal_length.items()]
    lines += [(f"signal_vias.{layer}", str(count)) for layer, count in stats.signal_vias.items()]
    lines += [("signal_patches", str(stats.signal_patches)),
              ("special_wire_um", f"{stats.special_total:.3f}")]
    lines += [(f"special_wire_um.{layer}", f"{length:.3f}") for layer, length in stats.special_length.items()]
    lines += [(f"special_vias.{layer}", str(count)) for layer, count in stats.special_vias.items()]
    lines += [("special_patches", str(stats.special_patches))]
    width = max(len(name) for name, _ in lines)
    for name, value in lines:
        print(f"blockstats.{name.ljust(width)} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agate.block.stats")
    commands = parser.add_subparsers(dest="command", required=True)
    single = commands.add_parser("measure", help="figures of one routed DEF")
    single.add_argument("def_file")
    single.add_argument("--lef", nargs="+", required=True)
    both = commands.add_parser("compare", help="write the agate and hd comparison")
    both.add_argument("--agate", required=True, help="agate block DEF")
    both.add_argument("--agate-lef", nargs="+", required=True)
    both.add_argument("--hd", required=True, help="hd block DEF")
    both.add_argument("--hd-lef", nargs="+", required=True)
    both.add_argument("--output", required=True)
    both.add_argument("--tolerance", type=float, required=True,
                      help="greatest difference of the two achieved utilisations")
    args = parser.parse_args(argv)

    try:
        if args.command == "measure":
            print_stats(measure(args.def_file, args.lef))
            return 0
        agate = measure(args.agate, args.agate_lef)
        hd = measure(args.hd, args.hd_lef)
        check_utilisation(agate, hd, args.tolerance)
    except StatsError as error:
        print(f"blockstats: error: {error}", file=sys.stderr)
        return 2

    text = report(agate, hd, args.agate, args.hd, args.tolerance)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"blockstats: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
