# ------------------------------------------------------------------
# common.py    corners, cell functions, arcs and tables
# ------------------------------------------------------------------

import dataclasses
import itertools
import pathlib
import re
import tomllib

from agate.characterizer import spice

CORNERS   = "char/corners.toml"
CELLS     = "char/cells.toml"
SIGNOFF   = "signoff/library.toml"
EXTRACTED = "build/extracted"

KIT_PREFIX = "sky130_fd_sc_hd__"

OUTPUT    = "Y"
GROUNDS   = ("VGND", "VNB")
SUPPLIES  = ("VPWR", "VPB")

DELAY_PCT    = 50
SLEW_LOW     = 20
SLEW_HIGH    = 80


class CharError(Exception):
    pass


# ==================================================================
# Corners and cells
# ==================================================================

@dataclasses.dataclass(frozen=True)
class Corner:
    name:            str
    process:         str
    vdd:             float
    temp:            float
    slews_ns:        tuple
    verilog_slew_ns: float
    settle_ns:       float


def read_toml(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CharError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}")


def grid(values, what):
    if (not isinstance(values, list) or len(values) < 2
            or not all(isinstance(value, (int, float)) and value > 0 for value in values)
            or any(later <= earlier for earlier, later in zip(values, values[1:]))):
        raise CharError(f"{what} must be two or more rising positive numbers")
    return tuple(float(value) for value in values)


def read_corners(path=CORNERS):
    corners = {}
    for name, row in read_toml(path).items():
        try:
            corner = Corner(name, row["process"], float(row["vdd"]), float(row["temp"]),
                            grid(row["slews_ns"], f"{name} slews_ns"),
                            float(row["verilog_slew_ns"]), float(row["settle_ns"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CharError(f"{path}: corner {name} is incomplete ({error})")
        if corner.verilog_slew_ns not in corner.slews_ns:
            raise CharError(f"{path}: {name} verilog_slew_ns is not a point of its grid")
        corners[name] = corner
    return corners


@dataclasses.dataclass(frozen=True)
class Cell:
    name:        str
    function:    str    # Liberty syntax, None for a cell with no logic
    loads_ff:    tuple
    description: str
    hd:          str = ""   # nearest kit cell, without its prefix

    @property
    def kit_name(self):
        return KIT_PREFIX + self.hd if self.hd else None

    @property
    def inputs(self):
        return pins_of(self.function) if self.function else ()

    @property
    def ports(self):
        return self.inputs + ((OUTPUT,) if self.function else ()) + GROUNDS + SUPPLIES

    def output(self, state):
        return evaluate(self.function, state)


def read_cells(path=CELLS):
    table = read_toml(path)
    load = table.pop("verilog_load_ff", None)
    if not isinstance(load, (int, float)):
        raise CharError(f"{path}: verilog_load_ff is missing")

    cells = {}
    for name, row in table.items():
        if not isinstance(row, dict):
            raise CharError(f"{path}: {name} is not a table")
        description = row.get("description")
        if not isinstance(description, str) or not description:
            raise CharError(f"{path}: {name} has no description")
        if "function" in row:
            loads = grid(row.get("loads_ff"), f"{name} loads_ff")
            if float(load) not in loads:
                raise CharError(f"{path}: {name} loads_ff does not hold verilog_load_ff")
            pins_of(row["function"])
            hd = row.get("hd", "")
            if not isinstance(hd, str):
                raise CharError(f"{path}: {name} hd is not a cell name")
            cells[name] = Cell(name, row["function"], loads, description, hd)
        elif set(row) != {"description"}:
            raise CharError(f"{path}: {name} has settings but no function")
        else:
            cells[name] = Cell(name, None, (), description)
    return cells, float(load)


def kit_pairs(cells):
    # Each logic cell beside its nearest kit cell, in the table's order
    return [(name, cell.kit_name) for name, cell in cells.items() if cell.hd]


# ==================================================================
# Functions
# ==================================================================

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|()]))")


def tokens(function):
    found, position = [], 0
    while position < len(function.rstrip()):
        match = TOKEN.match(function, position)
        if not match:
            raise CharError(f"function '{function}' has an unknown character "
                            f"at {position}")
        found.append(match.group(1) or match.group(2))
        position = match.end()
    return found


def pins_of(function):
    pins = []
    for token in tokens(function):
        if token[0].isalpha() or token[0] == "_":
            if token not in pins:
                pins.append(token)
    if not pins:
        raise CharError(f"function '{function}' has no inputs")
    return tuple(pins)


def evaluate(function, state):
    # Recursive descent over ! (highest), & and | (lowest)
    words = tokens(function)
    position = 0

    def peek():
        return words[position] if position < len(words) else None

    def take():
        nonlocal position
        if position >= len(words):
            raise CharError(f"function '{function}' ends too early")
        position += 1
        return words[position - 1]

    def primary():
        word = take() if peek() is not None else None
        if word == "!":
            return not primary()
        if word == "(":
            value = either()
            if take() != ")":
                raise CharError(f"function '{function}' has an open bracket")
            return value
        if word is None or word in "&|)":
            raise CharError(f"function '{function}' is incomplete")
        if word not in state:
            raise CharError(f"function '{function}' reads {word}, which has no value")
        return bool(state[word])

    def both():
        value = primary()
        while peek() == "&":
            take()
            value = primary() and value
        return value

    def either():
        value = both()
        while peek() == "|":
            take()
            value = both() or value
        return value

    result = either()
    if position != len(words):
        raise CharError(f"function '{function}' has extra text after "
                        f"'{' '.join(words[:position])}'")
    return result


# ==================================================================
# Arcs
# ==================================================================

@dataclasses.dataclass(frozen=True)
class Arc:
    pin:     str
    side:    tuple      # (pin, level) of every other input
    rising:  bool       # input edge

    @property
    def side_name(self):
        return "".join(f"{pin}{level}" for pin, level in self.side) or "-"


def edges(cell, passing):
    # Every input edge under every side state that passes it to the
    # output, or with passing false, that keeps the output still
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            low = cell.output({**dict(side), pin: 0})
            high = cell.output({**dict(side), pin: 1})
            if (low != high) == passing:
                found += [Arc(pin, side, rising) for rising in (True, False)]
    return found


def arcs(cell):
    return edges(cell, True)


def holds(cell):
    return edges(cell, False)


def output_rises(cell, arc):
    return cell.output({**dict(arc.side), arc.pin: int(arc.rising)})


def unateness(cell, pin):
    senses = set()
    for arc in arcs(cell):
        if arc.pin == pin and arc.rising:
            senses.add("positive_unate" if output_rises(cell, arc) else "negative_unate")
    if not senses:
        raise CharError(f"{cell.name}: {pin} never reaches the output")
    return senses.pop() if len(senses) == 1 else "non_unate"


def states(cell):
    return list(itertools.product((0, 1), repeat=len(cell.inputs)))


def state_name(cell, state):
    return "".join(str(bit) for bit in state)


def state_key(cell, levels):
    return state_name(cell, tuple(levels[pin] for pin in cell.inputs))


# ==================================================================
# Options and netlists
# ==================================================================

def spice_options(path=SIGNOFF):
    # The same simulator options as every signoff simulation
    table = read_toml(path).get("spice", {})
    options = table.get("options", "")
    if not isinstance(options, str):
        raise CharError(f"{path}: [spice] options is not a string")
    return options


def read_ports(netlist, name):
    return spice.read_ports(netlist, name, CharError)


# ==================================================================
# Tables
# ==================================================================

def worst(values):
    # Greatest value, first one on a tie
    if not values:
        raise CharError("no values to pick from")
    pick = values[0]
    for value in values[1:]:
        if value > pick:
            pick = value
    return pick


def tables(cell, corner, result):
    # One table per pin, output edge and figure, each entry the slowest
    # side state's
    grouped = {}
    for point in result["points"]:
        arc = Arc(point["pin"], tuple(tuple(pair) for pair in point["side"]),
                  point["rising"])
        out = "rise" if output_rises(cell, arc) else "fall"
        key = (point["pin"], out, point["slew_ns"], point["load_ff"])
        grouped.setdefault(key, []).append(point)

    expected = {}
    for arc in arcs(cell):
        key = (arc.pin, "rise" if output_rises(cell, arc) else "fall")
        expected[key] = expected.get(key, 0) + 1

    made = {}
    for pin in cell.inputs:
        for out in ("rise", "fall"):
            entries = {"delay_ns": [], "transition_ns": [], "energy_fj": []}
            for slew in corner.slews_ns:
                rows = {figure: [] for figure in entries}
                for load in cell.loads_ff:
                    group = grouped.get((pin, out, slew, load), [])
                    if len(group) != expected[(pin, out)]:
                        raise CharError(f"{cell.name} at {corner.name}: {len(group)} side "
                                        f"states of {pin} to {OUTPUT} {out} at {slew:g} ns "
                                        f"and {load:g} fF, not {expected[(pin, out)]}")
                    slowest = max(group, key=lambda point: point["delay_ns"])
                    for figure in rows:
                        rows[figure].append(slowest[figure])
                for figure in entries:
                    entries[figure].append(rows[figure])
            made[(pin, out)] = entries
    return made


def capacitance(cell, corner, result):
    # Mean over every state of the other inputs at the grid's first slew
    # and load, those that switch the output and those that hold it
    found = {}
    slew, load = corner.slews_ns[0], cell.loads_ff[0]
    for pin in cell.inputs:
        for rising in (True, False):
            values = [point["capacitance_ff"] for point in result["points"]
                      if point["pin"] == pin and point["rising"] == rising
                      and point["slew_ns"] == slew and point["load_ff"] == load]
            values += [hold["capacitance_ff"] for hold in result.get("holds", [])
                       if hold["pin"] == pin and hold["rising"] == rising]
            if len(values) != 2 ** (len(cell.inputs) - 1):
                raise CharError(f"{cell.name} at {corner.name}: {len(values)} capacitance "
                                f"figures for {pin}, not one for each state of the others")
            found[(pin, "rise" if rising else "fall")] = sum(values) / len(values)
    return found


def max_capacitance(slews_ns, loads_ff, transitions, limit_ns):
    # Load at which the slowest output transition over every input slew
    # reaches the limit, by linear interpolation, held to the grid
    slowest = [worst([row[column] for row in transitions])
               for column in range(len(loads_ff))]
    if slowest[0] >= limit_ns:
        return loads_ff[0]
    for column in range(1, len(loads_ff)):
        if slowest[column] >= limit_ns:
            below, above = slowest[column - 1], slowest[column]
            share = (limit_ns - below) / (above - below)
            return loads_ff[column - 1] + share * (loads_ff[column] - loads_ff[column - 1])
    return loads_ff[-1]
