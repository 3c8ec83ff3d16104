# ------------------------------------------------------------------
# characterize.py    arc-class characterisation of the row decoder
# ------------------------------------------------------------------

# Every arc of the macro is simulated at its table's centre point, and
# one arc of each class (the input pin) on the whole grid. The other
# entries of an arc are its class's table moved by the arc's own offset
# at the centre (delays) or scaled by its ratio there (transitions and
# energies). The work is split by corner and by stretch of the walk,
# one ngspice session and run folder each, models loaded once.

import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

from agate.characterizer import characterize as leaf_characterizer
from agate.characterizer import common, spice
from agate.macro import decode

MACRO        = decode.MACRO
BITS         = decode.ADDRESS_BITS
ROWS         = decode.ROWS
GRID         = "char/decoder.toml"
CORNERS      = "char/corners.toml"
CONFIG       = "signoff/decoder.toml"
NETLIST      = f"build/extracted/{MACRO}.spice"
WORK         = "build/macro_char"

# The wordline of the decode bench's slowest access on the extracted
# macro; each class's whole grid is simulated on the arc to this row
REFERENCE_ROW = 33

# Arcs simulated apart at the grid's far corner (last slew, last load),
# to compare with their moved and scaled entries: the address arc to
# the bottom row and the enable arc to the top row
DIRECT = (("addr[0]", 0), ("en_n", ROWS - 1))

SETTLED       = 0.01    # fraction of VDD from the rail at a window's end
TAIL          = 0.1     # share of a window at its end, over which leakage is taken
STEPS         = 20      # largest time step, per window
CHUNKS        = 16      # stretches of the address walk at each corner
ENABLE_CHUNKS = 8       # stretches of the enable walk at each corner

# Numerics of every transient: the sparse solver and Gear integration,
# with the configured gmin appended from the sign-off configuration
NUMERICS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-13"

DELAY_PCT = common.DELAY_PCT
SLEW_LOW  = common.SLEW_LOW
SLEW_HIGH = common.SLEW_HIGH


class MacroCharError(Exception):
    pass


# ==================================================================
# Pins and arcs
# ==================================================================

INPUTS = tuple(f"addr[{bit}]" for bit in range(BITS)) + ("en_n",)


def output(row):
    return f"wl_n[{row}]"


def node(port):
    return decode.node(port)


def selects(pin, row, level):
    # Whether the input at this level, with every other input at the
    # row's sensitising state, drives the row's wordline low
    if pin == "en_n":
        return level == 0
    bit = int(pin[5:-1])
    return ((row >> bit) & 1) == level


def sense(pin, row):
    # A rising input that selects the row drives wl_n down
    return "negative_unate" if selects(pin, row, 1) else "positive_unate"


@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str
    row: int

    @property
    def key(self):
        return f"{self.pin}->{output(self.row)}"


def every_arc():
    return [Arc(pin, row) for row in range(ROWS) for pin in INPUTS]


# ==================================================================
# Grid
# ==================================================================

@dataclasses.dataclass(frozen=True)
class Grid:
    corner:    common.Corner
    slews_ns:  tuple
    loads_ff:  tuple
    window_ns: float

    @property
    def centre(self):
        # The middle slew, which is the corner's Verilog slew, and the
        # first load, which is the decode bench's
        return (self.slews_ns[len(self.slews_ns) // 2], self.loads_ff[0])

    @property
    def points(self):
        return [(slew, load) for slew in self.slews_ns for load in self.loads_ff]


def read_grid(corner_name, path=GRID, corners=CORNERS):
    try:
        table = common.read_toml(path)
        known = common.read_corners(corners)
        loads = common.grid(table.get("loads_ff"), f"{path} loads_ff")
    except common.CharError as error:
        raise MacroCharError(str(error))
    if corner_name not in known:
        raise MacroCharError(f"{corners} has no corner {corner_name}")
    row = table.get(corner_name)
    if not isinstance(row, dict):
        raise MacroCharError(f"{path} has no grid for {corner_name}")
    try:
        slews = common.grid(row.get("slews_ns"), f"{path} {corner_name} slews_ns")
    except common.CharError as error:
        raise MacroCharError(str(error))
    window = row.get("window_ns")
    if not isinstance(window, (int, float)) or window <= 0:
        raise MacroCharError(f"{path}: {corner_name} window_ns is not a positive number")
    if len(slews) != 3 or len(loads) != 2:
        raise MacroCharError(f"{path}: the grid must be 3 slews by 2 loads, "
                             f"not {len(slews)} by {len(loads)}")
    corner = known[corner_name]
    grid = Grid(corner, slews, loads, float(window))
    if grid.centre[0] != corner.verilog_slew_ns:
        raise MacroCharError(f"{path}: the middle slew of {corner_name} is not its "
                             f"verilog_slew_ns {corner.verilog_slew_ns:g}")
    ramp = slews[-1] * 100 / (SLEW_HIGH - SLEW_LOW)
    if window < 4 * ramp:
        raise MacroCharError(f"{path}: {corner_name} window_ns is shorter than four "
                             f"ramps of its slowest slew")
    return grid


# ==================================================================
# Schedules
# ==================================================================

# A schedule is a list of windows. Each window starts with one input
# edge and names the edges it measures: (input pin, rising, row, output
# rises). The address walk is a closed walk over every directed edge of
# the six-cube, so each address toggle times two arcs: the row left
# rises, the row reached falls. With en_n low throughout, a walk of 384
# steps times every address arc in both directions once.

@dataclasses.dataclass(frozen=True)
class Edge:
    pin:    str
    rising: bool     # input
    row:    int
    rises:  bool     # output

    @property
    def arc(self):
        return Arc(self.pin, self.row)


@dataclasses.dataclass(frozen=True)
class Window:
    pin:     str            # the input that moves at the window's start
    rising:  bool
    address: int            # after the edge
    enable:  int            # en_n after the edge
    edges:   tuple          # Edge, measured in this window
    change:  int = None     # address set at the window's middle, en_n high


def address_walk():
    return decode.circuit(BITS)


def address_windows(steps):
    # steps: (from, to) pairs of one address bit each
    windows = []
    for before, after in steps:
        flipped = before ^ after
        if flipped == 0 or flipped & (flipped - 1):
            raise MacroCharError(f"address step {before} to {after} is not one bit")
        bit = flipped.bit_length() - 1
        pin = f"addr[{bit}]"
        rising = bool(after & flipped)
        edges = (Edge(pin, rising, before, True), Edge(pin, rising, after, False))
        windows.append(Window(pin, rising, after, 0, edges))
    return windows


def enable_windows(addresses):
    # en_n falls on the address, rises, and the address moves on at the
    # middle of the rising window with en_n high
    windows = []
    for index, address in enumerate(addresses):
        following = addresses[index + 1] if index + 1 < len(addresses) else None
        windows.append(Window("en_n", False, address, 0,
                              (Edge("en_n", False, address, False),)))
        windows.append(Window("en_n", True, address, 1,
                              (Edge("en_n", True, address, True),), following))
    return windows


def reference_windows(pin, row=REFERENCE_ROW):
    # Both edges of one arc: away from the row and back
    if pin == "en_n":
        return enable_windows([row])
    bit = int(pin[5:-1])
    other = row ^ (1 << bit)
    return address_windows([(row, other), (other, row)])


def split(items, parts):
    size = math.ceil(len(items) / parts)
    return [items[start:start + size] for start in range(0, len(items), size)]


@dataclasses.dataclass(frozen=True)
class Job:
    name:    str
    corner:  str
    start:   int            # address before the first window
    enable:  int            # en_n before the first window
    windows: tuple
    points:  tuple          # (slew, load), one transient each


def plan(grid):
    corner = grid.corner.name
    jobs = []
    walk = address_walk()
    steps = list(zip(walk, walk[1:]))
    for index, part in enumerate(split(steps, CHUNKS)):
        jobs.append(Job(f"address_{index}", corner, part[0][0], 0,
                        tuple(address_windows(part)), (grid.centre,)))
    order = gray_order()
    for index, part in enumerate(split(order, ENABLE_CHUNKS)):
        jobs.append(Job(f"enable_{index}", corner, part[0], 1,
                        tuple(enable_windows(part)), (grid.centre,)))
    for pin in INPUTS:
        windows = tuple(reference_windows(pin))
        start = windows[0].edges[0].row if pin != "en_n" else REFERENCE_ROW
        jobs.append(Job(f"grid_{node(pin)}", corner, start, 1 if pin == "en_n" else 0,
                        windows, tuple(point for point in grid.points
                                       if point != grid.centre)))
    for pin, row in DIRECT:
        windows = tuple(reference_windows(pin, row))
        start = windows[0].edges[0].row if pin != "en_n" else row
        jobs.append(Job(f"direct_{node(pin)}_{row}", corner, start,
                        1 if pin == "en_n" else 0, windows,
                        ((grid.slews_ns[-1], grid.loads_ff[-1]),)))
    return jobs


def gray_order():
    return [value ^ (value >> 1) for value in range(ROWS)]


# ==================================================================
# Deck
# ==================================================================

def number(value):
    return f"{value:.9g}"


def waveforms(job, grid, slew_ns):
    # Piecewise-linear levels of every input over the job's windows.
    # The first window is a settle window with no edge.
    vdd = grid.corner.vdd
    window = grid.window_ns * 1e-9
    ramp = slew_ns * 1e-9 * 100 / (SLEW_HIGH - SLEW_LOW)
    levels = {f"addr[{bit}]": [(0.0, vdd * ((job.start >> bit) & 1))] for bit in range(BITS)}
    levels["en_n"] = [(0.0, vdd * job.enable)]
    starts = []

    def move(pin, when, volts):
        points = levels[pin]
        if points[-1][1] != volts:
            points.append((when, points[-1][1]))
            points.append((when + ramp, volts))

    address = job.start
    for index, item in enumerate(job.windows, start=1):
        start = index * window
        starts.append(start)
        move(item.pin, start, vdd if item.rising else 0.0)
        if item.pin != "en_n":
            address = item.address
        if item.change is not None:
            for bit in range(BITS):
                move(f"addr[{bit}]", start + window / 2, vdd * ((item.change >> bit) & 1))
            address = item.change
    return levels, starts, (len(job.windows) + 1) * window


def pwl(points):
    return " ".join(f"{number(when)} {volts:.6g}" for when, volts in points)


def write_deck(path, job, grid, netlist, ports, options):
    corner = grid.corner
    vdd = corner.vdd

    lines = [f"* {MACRO} arcs, {job.name} at {corner.name}",
             *spice.model_lines(corner.process, MacroCharError),
             f'.include "{pathlib.Path(netlist).resolve()}"',
             f".temp {corner.temp:g}",
             f".option {NUMERICS}" + (f" {options}" if options else ""),
             "",
             "Xdut " + " ".join(node(port) for port in ports) + f" {MACRO}",
             f"Vvpwr vpwr 0 {vdd:g}",
             "Vvgnd vgnd 0 0"]
    first = job.points[0]
    levels, starts, stop = waveforms(job, grid, first[0])
    for pin in INPUTS:
        lines.append(f"V{node(pin)} {node(pin)} 0 PWL({pwl(levels[pin])})")
    for row in range(ROWS):
        lines.append(f"{decode.load_name(row)} {node(output(row))} 0 {first[1]:g}f")

    lines += ["", ".control", "set num_threads=1"]
    lines += control_lines(job, grid)
    lines += ["quit", ".endc", ".end", ""]
    pathlib.Path(path).write_text("\n".join(lines))


def control_lines(job, grid):
    # Each point's sources and loads, its transient and its measures, for
    # a session that holds the macro with decode's sources and loads
    vdd = grid.corner.vdd
    half, low, high = (vdd * pct / 100 for pct in (DELAY_PCT, SLEW_LOW, SLEW_HIGH))
    window = grid.window_ns * 1e-9
    lines = []
    for number_of_point, (slew, load) in enumerate(job.points):
        levels, starts, stop = waveforms(job, grid, slew)
        for pin in INPUTS:
            flat = " ".join(f"{number(when)} {volts:.6g}" for when, volts in levels[pin])
            lines.append(f"alter @V{node(pin)}[pwl] = [ {flat} ]")
        for row in range(ROWS):
            lines.append(f"alter {decode.load_name(row)} = {load * 1e-15:.6g}")
        lines.append(f"tran {number(window / STEPS / 10)} {number(stop)} 0 "
                     f"{number(window / STEPS)}")
        lines += measure_lines(job, grid, number_of_point, starts, half, low, high)
        lines.append("destroy all")
    return lines


def measure_lines(job, grid, point, starts, half, low, high):
    window = grid.window_ns * 1e-9
    lines = []
    # Settled levels at the end of each window, and the supply charge
    # and input charge over it
    for index, (item, start) in enumerate(zip(job.windows, starts)):
        end = start + window
        pin = node(item.pin)
        lines += [f"meas tran q_vdd integ i(vvpwr) from={number(start)} to={number(end)}",
                  f"meas tran q_in integ i(v{pin}) from={number(start)} to={number(end)}",
                  f"meas tran i_tail avg i(vvpwr) from={number(end - window * TAIL)} "
                  f"to={number(end)}",
                  f"echo AGATE_WINDOW {point} {index} $&q_vdd $&q_in $&i_tail"]
        for edge in item.edges:
            out = node(output(edge.row))
            into = "rise" if edge.rising else "fall"
            way = "rise" if edge.rises else "fall"
            lines += [f"meas tran t_in when v({pin})={number(half)} {into}=1 td={number(start)}",
                      f"meas tran t_out when v({out})={number(half)} {way}=1 td={number(start)}",
                      f"meas tran t_low when v({out})={number(low)} {way}=1 td={number(start)}",
                      f"meas tran t_high when v({out})={number(high)} {way}=1 td={number(start)}",
                      "let delay = t_out - t_in",
                      "let slew = abs(t_high - t_low)",
                      f"echo AGATE_EDGE {point} {index} {edge.row} $&delay $&slew"]
    # Every wordline at the end of every window, for the settle check
    for index, start in enumerate(starts):
        when = number(start + window * (1 - 1e-3))
        words = []
        for row in range(ROWS):
            lines.append(f"meas tran w{row} find v({node(output(row))}) at={when}")
            words.append(f"$&w{row}")
        lines.append(f"echo AGATE_LEVELS {point} {index} " + " ".join(words))
    return lines


# ==================================================================
# Output
# ==================================================================

TROUBLE = re.compile(r"^\s*(fatal|error)\b|\baborted\b|\binterrupted\b|"
                     r"too small|no convergence", re.IGNORECASE)


def finite(word, source, what):
    try:
        return leaf_characterizer.finite(word, source, what)
    except common.CharError as error:
        raise MacroCharError(str(error))


def parse_output(text, source):
    windows, edges, levels = {}, {}, {}
    for line in text.splitlines():
        if TROUBLE.search(line):
            raise MacroCharError(f"{source}: {line.strip()}")
        words = line.split()
        if not words or not words[0].startswith("AGATE_"):
            continue
        kind = words[0]
        if kind == "AGATE_WINDOW":
            if len(words) != 6:
                raise MacroCharError(f"{source}: unreadable line '{line.strip()}'")
            key = (int(words[1]), int(words[2]))
            windows[key] = tuple(finite(word, source, f"window {key}") for word in words[3:])
        elif kind == "AGATE_EDGE":
            if len(words) != 6:
                raise MacroCharError(f"{source}: an edge was not measured: '{line.strip()}'")
            key = (int(words[1]), int(words[2]), int(words[3]))
            edges[key] = tuple(finite(word, source, f"edge {key}") for word in words[4:])
        elif kind == "AGATE_LEVELS":
            if len(words) != 3 + ROWS:
                raise MacroCharError(f"{source}: unreadable line '{line.strip()}'")
            key = (int(words[1]), int(words[2]))
            levels[key] = tuple(finite(word, source, f"levels {key}") for word in words[3:])
        else:
            raise MacroCharError(f"{source}: unknown line '{line.strip()}'")
    return windows, edges, levels


def expected_levels(address, enable):
    return tuple(0 if (not enable and row == address) else 1 for row in range(ROWS))


def judge_job(job, grid, parsed, source):
    # Figures of every measured edge at every point, or a raise naming
    # the first window that did not settle or edge that was not measured
    windows, edges, levels = parsed
    vdd = grid.corner.vdd
    found = []
    for point, (slew, load) in enumerate(job.points):
        for index, item in enumerate(job.windows):
            address = item.change if item.change is not None else item.address
            want = expected_levels(address, item.enable)
            seen = levels.get((point, index))
            if seen is None:
                raise MacroCharError(f"{source}: no levels for window {index} at point {point}")
            for row, (bit, level) in enumerate(zip(want, seen)):
                if abs(level - vdd * bit) > SETTLED * vdd:
                    raise MacroCharError(
                        f"{source}: wl_n[{row}] is at {level * 1e3:.1f} mV at the end of "
                        f"window {index} ({item.pin} {'rise' if item.rising else 'fall'}, "
                        f"slew {slew:g} ns, load {load:g} fF); lengthen window_ns in {GRID}")
            if (point, index) not in windows:
                raise MacroCharError(f"{source}: no charges for window {index} at point {point}")
            q_vdd, q_in, i_tail = windows[(point, index)]
            rising = sum(edge.rises for edge in item.edges)
            for edge in item.edges:
                raw = edges.get((point, index, edge.row))
                if raw is None:
                    raise MacroCharError(f"{source}: edge to wl_n[{edge.row}] in window "
                                         f"{index} was not printed")
                delay, transition = raw
                if transition <= 0:
                    raise MacroCharError(f"{source}: wl_n[{edge.row}] in window {index} has "
                                         f"transition {transition:g} s")
                found.append({"pin": edge.pin, "row": edge.row, "rising": edge.rising,
                              "out": "rise" if edge.rises else "fall",
                              "slew_ns": slew, "load_ff": load,
                              "delay_ns": delay * 1e9, "transition_ns": transition * 1e9,
                              "supply_fc": -q_vdd * 1e15, "enable": item.enable,
                              "leakage_na": -i_tail * 1e9,
                              "rising_rows": rising,
                              "capacitance_ff": abs(q_in) / vdd * 1e15})
    return found


def energy(grid, edge):
    # Supply energy of the edge's window less the leakage of the state
    # after it, taken at the window's end, and less C V^2 of the load of
    # the wordline that rises
    vdd = grid.corner.vdd
    window = grid.window_ns * 1e-9
    drawn = edge["supply_fc"] * 1e-15 * vdd - edge["leakage_na"] * 1e-9 * vdd * window
    drawn -= edge["rising_rows"] * edge["load_ff"] * 1e-15 * vdd ** 2
    return drawn * 1e15


# ==================================================================
# Runs
# ==================================================================

def ngspice(folder, deck, log):
    with open(folder / log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", "-n", "-D", "ngbehavior=hsa", deck],
                              cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if done.returncode != 0:
        raise MacroCharError(f"{folder / log}: ngspice exited with {done.returncode}")
    return text


def run_job(job, grid, netlist, ports, options, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    write_deck(folder / "arcs.sp", job, grid, netlist, ports, options)
    text = ngspice(folder, "arcs.sp", "arcs.log")
    parsed = parse_output(text, str(folder / "arcs.log"))
    found = judge_job(job, grid, parsed, str(folder / "arcs.log"))
    return {"job": job.name, "seconds": round(time.monotonic() - started, 1),
            "windows": len(job.windows) * len(job.points), "edges": found}


# ==================================================================
# Tables
# ==================================================================

def centre_figures(grid, edges):
    # One figure per arc and output edge at the centre point; an arc
    # timed twice (never, in a closed walk) is an error
    centre = grid.centre
    found = {}
    for edge in edges:
        if (edge["slew_ns"], edge["load_ff"]) != centre:
            continue
        key = (edge["pin"], edge["row"], edge["out"])
        if key in found:
            raise MacroCharError(f"{grid.corner.name}: {edge['pin']} to wl_n[{edge['row']}] "
                                 f"{edge['out']} was timed twice at the centre")
        found[key] = edge
    for arc in every_arc():
        for out in ("rise", "fall"):
            if (arc.pin, arc.row, out) not in found:
                raise MacroCharError(f"{grid.corner.name}: {arc.key} {out} was not timed "
                                     f"at the centre")
    return found


def class_tables(grid, edges):
    # The reference arc of each class at every grid point
    tables = {}
    for pin in INPUTS:
        for out in ("rise", "fall"):
            entries = {}
            for edge in edges:
                if (edge["pin"], edge["row"], edge["out"]) == (pin, REFERENCE_ROW, out):
                    point = (edge["slew_ns"], edge["load_ff"])
                    if point in entries:
                        raise MacroCharError(f"{grid.corner.name}: {pin} to "
                                             f"wl_n[{REFERENCE_ROW}] {out} timed twice at "
                                             f"{point}")
                    entries[point] = edge
            missing = [point for point in grid.points if point not in entries]
            if missing:
                raise MacroCharError(f"{grid.corner.name}: class {pin} {out} has no entry at "
                                     f"slew {missing[0][0]:g} ns, load {missing[0][1]:g} fF")
            tables[(pin, out)] = entries
    return tables


def scaled(grid, classes, centre, arc, out, figure):
    # The arc's table: its class's, moved (delay) or scaled (the rest)
    # to the arc's own value at the centre point
    reference = classes[(arc.pin, out)]
    mine = centre[(arc.pin, arc.row, out)][figure]
    at_centre = reference[grid.centre][figure]
    rows = []
    for slew in grid.slews_ns:
        line = []
        for load in grid.loads_ff:
            value = reference[(slew, load)][figure]
            if (slew, load) == grid.centre:
                line.append(mine)
            elif figure == "delay_ns":
                line.append(value + (mine - at_centre))
            else:
                if at_centre == 0:
                    raise MacroCharError(f"{grid.corner.name}: class {arc.pin} {out} "
                                         f"{figure} is zero at the centre")
                line.append(value * mine / at_centre)
        rows.append(line)
    return rows


def build_tables(grid, edges):
    centre = centre_figures(grid, edges)
    classes = class_tables(grid, edges)
    made = {}
    for arc in every_arc():
        for out in ("rise", "fall"):
            made[(arc.pin, arc.row, out)] = {
                figure: scaled(grid, classes, centre, arc, out, figure)
                for figure in ("delay_ns", "transition_ns", "energy_fj")}
    return made


def capacitances(grid, edges):
    # Charge over swing of each input's source over its edge windows at
    # the centre, the mean over every such edge
    found = {}
    for pin in INPUTS:
        for rising in (True, False):
            values = [edge["capacitance_ff"] for edge in edges
                      if edge["pin"] == pin and edge["rising"] == rising
                      and (edge["slew_ns"], edge["load_ff"]) == grid.centre]
            if not values:
                raise MacroCharError(f"{grid.corner.name}: no capacitance figure for "
                                     f"{pin} {'rise' if rising else 'fall'}")
            found[(pin, "rise" if rising else "fall")] = sum(values) / len(values)
    return found


def summarise(grid, raw):
    # The corner's tables, capacitances and leakage from its raw run
    edges = [{**edge, "energy_fj": energy(grid, edge)}
             for job in raw["jobs"] for edge in job["edges"]]
    tables = build_tables(grid, edges)
    caps = capacitances(grid, edges)
    leakage = {}
    for level, when in ((1, "en_n"), (0, "!en_n")):
        values = [edge["leakage_na"] for edge in edges if edge["enable"] == level
                  and (edge["slew_ns"], edge["load_ff"]) == grid.centre]
        if not values:
            raise MacroCharError(f"{grid.corner.name}: no settled window with en_n {level}")
        if min(values) <= 0:
            raise MacroCharError(f"{grid.corner.name}: a window with en_n {level} ends "
                                 f"drawing {min(values):g} nA")
        leakage[when] = sum(values) / len(values) * grid.corner.vdd
    return {"tables": tables, "capacitance_ff": caps, "leakage_nw": leakage}


def workers():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def task(item):
    job, grid, netlist, ports, options, folder = item
    return run_job(job, grid, netlist, ports, options, folder)


def characterise(corner_names, netlist, workdir, jobs_at_once, options):
    if shutil.which("ngspice") is None:
        raise MacroCharError("ngspice is not on the PATH")
    ports = spice.read_ports(netlist, MACRO, MacroCharError)
    if sorted(ports) != sorted(decode.port_names()):
        raise MacroCharError(f"{MACRO} in {netlist} does not have the macro's ports")
    grids = {name: read_grid(name) for name in corner_names}
    started = time.monotonic()

    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, jobs_at_once)) as pool:
        futures = {}
        for name, grid in grids.items():
            for job in plan(grid):
                item = (job, grid, netlist, ports, options,
                        pathlib.Path(workdir) / name / job.name)
                futures[pool.submit(task, item)] = (name, job)
        results = {name: [] for name in grids}
        for future in concurrent.futures.as_completed(futures):
            name, job = futures[future]
            result = future.result()
            results[name].append(result)
            print(f"{name:<14} {job.name:<14} {result['seconds']:7.1f} s "
                  f"{result['windows']:4d} windows", flush=True)

    seconds = round(time.monotonic() - started, 1)
    return {name: {"corner": name, "seconds": seconds,
                   "slews_ns": list(grids[name].slews_ns),
                   "loads_ff": list(grids[name].loads_ff),
                   "window_ns": grids[name].window_ns,
                   "reference_row": REFERENCE_ROW,
                   "netlist": str(netlist),
                   "jobs": sorted(results[name], key=lambda result: result["job"])}
            for name in grids}


# ==================================================================
# Command line
# ==================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agate.macro.characterize",
                                     description=f"Characterises {MACRO} by arc classes.")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--workdir", default=WORK)
    parser.add_argument("--out", default=WORK)
    parser.add_argument("--jobs", type=int, default=workers())
    args = parser.parse_args(argv)
    try:
        options = common.spice_options(CONFIG)
    except common.CharError as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    try:
        found = characterise(args.corners, args.netlist, args.workdir, args.jobs, options)
    except MacroCharError as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    for name, result in found.items():
        path = pathlib.Path(args.out) / f"{MACRO}_{name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=0))
        print(f"wrote {path} in {result['seconds']:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
