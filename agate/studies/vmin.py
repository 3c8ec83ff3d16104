# ------------------------------------------------------------------
# vmin.py    lowest working supply of the cells and the macro
# ------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import datetime
import itertools
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import threading
import time

from agate.characterizer import common, spice
from agate.characterizer.characterize import workers
from agate.characterizer.common import GROUNDS, SUPPLIES
from agate.macro import decode
from agate.macro.decode import HIGH_LIMIT, LOW_LIMIT

# ==================================================================
# Conditions
# ==================================================================

GRID_MV      = 10
START_MV     = 500      # static sweep runs down from here
BOTTOM_MV    = 50       # lowest supply of the grid
CEILING_MV   = 1800     # upward search stops here
WINDOW       = 1e-3     # s, each vector of the transient walk
LEAD_WINDOWS = 10       # unjudged lead-in of a walk, from power-up
HOLD_WINDOWS = 100      # settling transient of one vector, from power-up
STEPS        = 100      # largest time step, per window

# At ss and -40 C the subthreshold currents of the macro are below
# ngspice's default abstol, and operating points with it converged to
# false solutions with all 64 wordlines near 0.04 V. The tighter abstol
# and longer iteration limit hold for operating points only, because
# abstol 1e-18 stops transients at 1.8 V.
OP_NUMERICS   = "klu itl1=1000 abstol=1e-18"
TRAN_NUMERICS = "klu"

CONFIG    = "signoff/library.toml"
CORNERS   = "char/corners.toml"
EXTRACTED = "build/extracted"
WORK      = "build/vmin"
REPORT    = "doc/vmin.rst"

# Every operating point of the macro at sf and -40 C went through the
# transient-op fallback (four of four at 0.50 V, 273 s), and one at fs
# and -40 C took 26 s. About seven probes of 128 vectors would take
# about a day of CPU time at sf and six hours at fs.
MACRO_SKIPS = ("sf_n40C", "fs_n40C")


class VminError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Condition:
    name:    str
    process: str
    temp:    float
    ramp:    float      # s, 0% to 100% of an input edge, 0 for static only

    @property
    def dynamic(self):
        return self.ramp > 0


def conditions(table=CORNERS):
    # Transients at the signed-off corners, operating points alone at the skews
    try:
        corners = common.read_corners(table)
    except common.CharError as error:
        raise VminError(str(error))
    found = []
    for name, corner in (("tt_025C", "tt_025C_0v50"), ("ss_n40C", "ss_n40C_0v50")):
        if corner not in corners:
            raise VminError(f"{table} has no corner {corner}")
        row = corners[corner]
        found.append(Condition(name, row.process, row.temp, row.verilog_slew_ns * 1e-9 / 0.6))
    for process in ("sf", "fs"):
        for temp in (-40, 125):
            sign = "n" if temp < 0 else ""
            found.append(Condition(f"{process}_{sign}{abs(temp)}C", process, temp, 0.0))
    return {condition.name: condition for condition in found}


# ==================================================================
# Subjects
# ==================================================================

@dataclasses.dataclass(frozen=True)
class Subject:
    name:     str
    netlist:  pathlib.Path
    ports:    tuple       # subcircuit order
    inputs:   tuple
    outputs:  tuple
    supplies: tuple
    grounds:  tuple
    load_ff:  float
    vectors:  tuple       # every input vector once
    expected: dict        # vector -> output bits
    walk:     tuple       # transient order, judged after each window
    bisect:   bool = False    # static floor by bisection, not a downward sweep

    def node(self, port):
        if port in self.supplies:
            return "vdd"
        if port in self.grounds:
            return "0"
        return decode.node(port)


def leaf(name, function, netlist, load_ff):
    try:
        inputs = common.pins_of(function)
        vectors = tuple(itertools.product((0, 1), repeat=len(inputs)))
        expected = {vector: (int(common.evaluate(function, dict(zip(inputs, vector)))),)
                    for vector in vectors}
    except common.CharError as error:
        raise VminError(f"{name}: {error}")

    ports = tuple(spice.read_ports(netlist, name, VminError))
    wanted = inputs + ("Y",) + GROUNDS + SUPPLIES
    if sorted(port.upper() for port in ports) != sorted(wanted):
        raise VminError(f"{name} in {netlist} has ports {' '.join(ports)}, "
                        f"expected {' '.join(wanted)}")
    ports = tuple(port.upper() for port in ports)

    # Every single-input change from every vector, in both directions
    width = len(inputs)
    loop = decode.circuit(width)
    walk = tuple(tuple((value >> (width - 1 - bit)) & 1 for bit in range(width))
                 for value in loop[1:])
    return Subject(name, pathlib.Path(netlist), ports, inputs, ("Y",), SUPPLIES, GROUNDS,
                   load_ff, vectors, expected, walk)


def macro(netlist, model, workdir):
    try:
        ports = tuple(decode.read_ports(netlist))
    except decode.DecodeError as error:
        raise VminError(str(error))
    bits = decode.ADDRESS_BITS
    inputs = tuple(f"addr[{bit}]" for bit in range(bits - 1, -1, -1)) + ("en_n",)
    outputs = tuple(f"wl_n[{row}]" for row in range(decode.ROWS))

    def vector(address, enable_n):
        return tuple((address >> bit) & 1 for bit in range(bits - 1, -1, -1)) + (enable_n,)

    pairs = [(address, enable_n) for address in range(decode.ROWS) for enable_n in (0, 1)]
    states = [decode.State(address, enable_n, 0.0) for address, enable_n in pairs]
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        rows = decode.expected_rows(states, model, workdir)
    except decode.DecodeError as error:
        raise VminError(str(error))
    expected = {vector(*pair): row for pair, row in zip(pairs, rows)}

    # Each address is reached with en_n high, then selected
    walk = tuple(vector(address, enable_n) for address in decode.default_walk()
                 for enable_n in (1, 0))
    # An operating point of the macro at ss and -40 C took 4 to 58 s, so
    # a downward sweep of 128 vectors a supply would take hours there
    return Subject(decode.MACRO, pathlib.Path(netlist), ports, inputs, outputs,
                   ("VPWR",), ("VGND",), decode.LOAD_FF, tuple(vector(*pair) for pair in pairs),
                   expected, walk, bisect=True)


# ==================================================================
# Levels
# ==================================================================

def level_passes(level, bit, vdd):
    if bit:
        return level >= HIGH_LIMIT * vdd
    return level <= LOW_LIMIT * vdd


def margin(level, bit, vdd):
    return level - HIGH_LIMIT * vdd if bit else LOW_LIMIT * vdd - level


# ==================================================================
# Decks
# ==================================================================

def configured_options(config=CONFIG):
    try:
        return common.spice_options(config)
    except common.CharError as error:
        raise VminError(str(error))


def header(title, condition, numerics):
    lines = [title] + spice.model_lines(condition.process, VminError)
    lines.append(f".temp {condition.temp:g}")
    options = configured_options()
    if options:
        lines.append(f".option {options}")
    if numerics:
        lines.append(f".option {numerics}")
    return lines


def instance(subject):
    return "Xdut " + " ".join(subject.node(port) for port in subject.ports) + f" {subject.name}"


def loads(subject):
    return [f"Cload_{index} {decode.node(port)} 0 {subject.load_ff:g}f"
            for index, port in enumerate(subject.outputs)]


def source(port):
    return "v" + decode.node(port)


def static_deck(subject, condition, vdd, vectors):
    lines = header(f"* operating points of {subject.name} at {condition.name}, {vdd:.2f} V",
                   condition, OP_NUMERICS)
    lines += [f'.include "{subject.netlist.resolve()}"', "", instance(subject),
              f"Vvdd vdd 0 {vdd:g}"]
    lines += [f"{source(port)} {decode.node(port)} 0 0" for port in subject.inputs]
    lines += loads(subject)

    # Each plot is destroyed after printing, so a failed op cannot leave
    # the last vector's levels in place to be read again
    names = " ".join(decode.node(port) for port in subject.outputs)
    lines += ["", ".control", "set num_threads=1"]
    for index, vector in enumerate(vectors):
        for port, bit in zip(subject.inputs, vector):
            lines.append(f"alter {source(port)} dc={vdd * bit:g}")
        lines += [f"echo vmin_vector {index}", "op", f"print {names}",
                  f"echo vmin_end {index}", "destroy all"]
    lines += ["echo vmin_done", ".endc", ".end", ""]
    return "\n".join(lines)


def transient_deck(subject, condition, vdd, lead, vectors, window, start):
    # Supply and inputs rise from zero at power-up, so no operating point
    # is needed, and the lead vector is held unjudged until start
    stop = start + window * len(vectors)
    lines = header(f"* transient of {subject.name} at {condition.name}, {vdd:.2f} V",
                   condition, TRAN_NUMERICS)
    lines += [f'.include "{subject.netlist.resolve()}"', "", instance(subject),
              f"Vvdd vdd 0 PWL(0 0 {condition.ramp:.6g} {vdd:g})"]
    for position, port in enumerate(subject.inputs):
        points = [(0.0, 0.0), (condition.ramp, vdd * lead[position])]
        for index, vector in enumerate(vectors):
            level = vdd * vector[position]
            if level != points[-1][1]:
                when = start + index * window
                points += [(when, points[-1][1]), (when + condition.ramp, level)]
        lines.append(f"{source(port)} {decode.node(port)} 0 PWL({decode.pwl(points)})")
    lines += loads(subject)

    names = " ".join(f"v({decode.node(port)})" for port in subject.outputs)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {window / STEPS:.6g} {stop:.9g} uic",
              f"wrdata transient.txt {names}",
              "echo vmin_done", ".endc", ".end", ""]
    judged = [start + (index + 1) * window for index in range(len(vectors))]
    return "\n".join(lines), judged, stop


# ==================================================================
# ngspice
# ==================================================================

FALLBACK = "Transient op started"
TROUBLE  = decode.TROUBLE
SLOTS    = threading.BoundedSemaphore(os.cpu_count() or 1)


def set_slots(count):
    global SLOTS
    SLOTS = threading.BoundedSemaphore(max(1, count))


def ngspice(folder, deck):
    # stdbuf keeps ngspice's notes, which go to stderr, in order with
    # the echoed vector markers on stdout
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            raise VminError(f"{tool} is not on the PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    (folder / "run.sp").write_text(deck)
    with SLOTS, open(folder / "run.log", "w") as log:
        done = subprocess.run(["stdbuf", "-o0", "-e0", "ngspice", "-b", "-n",
                               "-D", "ngbehavior=hsa", "run.sp"],
                              cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise VminError(f"{folder / 'run.log'}: ngspice exited with {done.returncode}")
    if "vmin_done" not in text.split():
        raise VminError(f"{folder / 'run.log'}: the run did not reach its end")
    return text


# ==================================================================
# Operating points
# ==================================================================

@dataclasses.dataclass(frozen=True)
class Point:
    vector: tuple
    levels: tuple       # volts in output order, empty when unsettled
    direct: bool        # converged without the transient-op fallback


MARK  = re.compile(r"^vmin_(vector|end) (\d+)$")
VALUE = re.compile(r"^\s*([\w.]+)\s*=\s*(\S+)\s*$")


def parse_static(text, subject, vectors, source="ngspice output"):
    names = [decode.node(port) for port in subject.outputs]
    points, current, values, trouble = {}, None, {}, False
    for line in text.splitlines():
        mark = MARK.match(line.strip())
        if mark:
            kind, index = mark.group(1), int(mark.group(2))
            if kind == "vector":
                if current is not None or index in points or index >= len(vectors):
                    raise VminError(f"{source}: marker of vector {index} out of order")
                current, values, trouble = index, {}, False
                continue
            if current != index:
                raise VminError(f"{source}: end of vector {index} out of order")
            complete = sorted(values) == sorted(names)
            direct = complete and not trouble
            levels = tuple(values[name] for name in names) if direct else ()
            points[index] = Point(vectors[index], levels, direct)
            current = None
            continue
        if current is None:
            if TROUBLE.search(line):
                raise VminError(f"{source}: {line.strip()}")
            continue

        # Inside one vector's op, a fallback or an error leaves it unsettled
        if FALLBACK in line or TROUBLE.search(line):
            trouble = True
            continue
        match = VALUE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise VminError(f"{source}: {match.group(1)} printed twice")
            try:
                number = float(match.group(2))
            except ValueError:
                raise VminError(f"{source}: {match.group(1)} is not a number "
                                f"({match.group(2)})")
            if not math.isfinite(number):
                raise VminError(f"{source}: {match.group(1)} is {match.group(2)}")
            values[match.group(1)] = number

    if current is not None:
        raise VminError(f"{source}: vector {current} has no end marker")
    if len(points) != len(vectors):
        raise VminError(f"{source}: {len(points)} of {len(vectors)} vectors reported")
    return [points[index] for index in range(len(vectors))]


def point_passes(subject, point, vdd):
    return all(level_passes(level, bit, vdd)
               for level, bit in zip(point.levels, subject.expected[point.vector]))


# ==================================================================
# Transients
# ==================================================================

def read_transient(folder, subject, stop):
    names = [decode.node(port) for port in subject.outputs]
    try:
        return decode.read_waves(pathlib.Path(folder) / "transient.txt", names, stop)
    except decode.DecodeError as error:
        raise VminError(str(error))


@dataclasses.dataclass(frozen=True)
class Judged:
    vector: tuple
    passes: bool
    worst:  float       # V, least margin over the outputs


def judge_transient(subject, times, waves, vectors, judged, vdd):
    results = []
    for vector, when in zip(vectors, judged):
        margins = [margin(decode.value_at(times, waves[decode.node(port)], when), bit, vdd)
                   for port, bit in zip(subject.outputs, subject.expected[vector])]
        results.append(Judged(vector, min(margins) >= 0, min(margins)))
    return results


def transient(subject, condition, vdd, lead, vectors, window, start, folder):
    deck, judged, stop = transient_deck(subject, condition, vdd, lead, vectors, window, start)
    text = ngspice(folder, deck)
    for line in text.splitlines():
        if TROUBLE.search(line):
            raise VminError(f"{folder}/run.log: {line.strip()}")
    times, waves = read_transient(folder, subject, stop)
    return judge_transient(subject, times, waves, vectors, judged, vdd)


def parallel(calls):
    # Threads wait on SLOTS, so the number of ngspice runs stays bounded
    if len(calls) == 1:
        return [calls[0]()]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(calls)) as pool:
        return [job.result() for job in [pool.submit(call) for call in calls]]


def split(items, count):
    size = max(1, math.ceil(len(items) / max(1, count)))
    return [(start, items[start:start + size]) for start in range(0, len(items), size)]


# ==================================================================
# Probes
# ==================================================================

@dataclasses.dataclass
class Probe:
    mv:      int
    static:  bool = None    # None where not simulated
    window:  bool = None
    settled: int = 0        # vectors settled by a transient
    seconds: float = 0.0

    @property
    def reason(self):
        if self.static is False:
            return "static"
        if self.window is False:
            return "window"
        return None


class Prober:
    def __init__(self, subject, condition, workdir, chunks):
        self.subject = subject
        self.condition = condition
        self.workdir = pathlib.Path(workdir)
        self.chunks = chunks
        self.probes = {}

    def probe(self, mv):
        return self.probes.setdefault(mv, Probe(mv))

    def unsimulated(self, mv, kind):
        probe = self.probe(mv)
        if getattr(probe, kind) is not None:
            raise VminError(f"{self.subject.name} at {self.condition.name}: "
                            f"{mv} mV simulated twice")
        return probe

    def static(self, mv):
        probe = self.unsimulated(mv, "static")
        began = time.monotonic()
        vdd = mv / 1000
        vectors = list(self.subject.vectors)
        folder = self.workdir / f"{mv:04d}mV"

        def chunk(start, part):
            path = folder / f"op_{start:03d}"
            text = ngspice(path, static_deck(self.subject, self.condition, vdd, part))
            return parse_static(text, self.subject, part, str(path / "run.log"))

        points = [point for part in parallel([lambda start=start, part=part: chunk(start, part)
                                              for start, part in split(vectors, self.chunks)])
                  for point in part]

        # A failing or undecided point is settled by a transient before it
        # counts, failing ones first, and the first confirmed failure ends it
        failing = [point.vector for point in points
                   if point.direct and not point_passes(self.subject, point, vdd)]
        undecided = [point.vector for point in points if not point.direct]
        passed = True
        queue = failing + undecided
        while queue and passed:
            batch, queue = queue[:self.chunks], queue[self.chunks:]
            hold = HOLD_WINDOWS * WINDOW
            results = parallel([
                lambda vector=vector: transient(
                    self.subject, self.condition, vdd, vector, [vector], hold, 0.0,
                    folder / f"settle_{self.subject.vectors.index(vector):03d}")[0]
                for vector in batch])
            probe.settled += len(batch)
            passed = all(result.passes for result in results)

        probe.static = passed
        probe.seconds += time.monotonic() - began
        return passed

    def window(self, mv):
        probe = self.unsimulated(mv, "window")
        began = time.monotonic()
        walk = list(self.subject.walk)
        folder = self.workdir / f"{mv:04d}mV"
        calls = [lambda start=start, part=part: transient(
                     self.subject, self.condition, mv / 1000, walk[start - 1], part, WINDOW,
                     LEAD_WINDOWS * WINDOW, folder / f"walk_{start:03d}")
                 for start, part in split(walk, self.chunks)]
        results = [judged for part in parallel(calls) for judged in part]
        probe.window = all(result.passes for result in results)
        probe.seconds += time.monotonic() - began
        return probe.window

    def both(self, mv):
        return self.static(mv) and self.window(mv)


# ==================================================================
# Search
# ==================================================================

def grid_middle(low, high):
    return low + (high - low) // (2 * GRID_MV) * GRID_MV


def lowest_supply(probes, dynamic):
    # The least passing supply with no failing probe above it, and the
    # failing probe just below it, in any order of arrival
    def passes(probe):
        return probe.static is True and (probe.window is True or not dynamic)

    def failed(probe):
        return probe.static is False or (dynamic and probe.window is False)

    found = None
    for probe in sorted(probes, key=lambda probe: -probe.mv):
        if failed(probe):
            return found, probe
        if passes(probe):
            found = probe
    return found, None


@dataclasses.dataclass
class Outcome:
    subject:   str
    condition: str
    vmin_mv:   int       # None above the ceiling
    set_by:    str       # static, window, grid bottom or ceiling
    floor_mv:  int       # static floor of the downward sweep, None if 0.50 V fails
    probes:    list
    seconds:   float

    def text(self):
        if self.vmin_mv is None:
            return f"above {CEILING_MV / 1000:.2f} V"
        if self.set_by == "grid bottom":
            return f"{BOTTOM_MV / 1000:.2f} V or below"
        return f"{self.vmin_mv / 1000:.2f} V"


def bisect(low, high, check):
    # low fails and high passes, both on the grid
    while high - low > GRID_MV:
        middle = grid_middle(low, high)
        if check(middle):
            high = middle
        else:
            low = middle
    return high


def search(prober):
    began = time.monotonic()
    dynamic = prober.condition.dynamic

    def check(mv):
        # A supply whose operating points were not run gets them first
        if not dynamic:
            return prober.static(mv)
        if prober.probe(mv).static is None:
            return prober.both(mv)
        return prober.window(mv)

    # Static floor, downward or, for the macro, by bisection from the grid's bottom
    floor = None
    if prober.subject.bisect:
        if prober.static(START_MV):
            floor = bisect(BOTTOM_MV - GRID_MV, START_MV, prober.static)
    else:
        for mv in range(START_MV, BOTTOM_MV - 1, -GRID_MV):
            if not prober.static(mv):
                break
            floor = mv

    # Transients between the floor and the start, or upward to the ceiling
    if floor is not None and (not dynamic or prober.window(START_MV)):
        if dynamic:
            bisect(floor - GRID_MV, START_MV, check)
    elif check(CEILING_MV):
        bisect(START_MV, CEILING_MV, check)

    probes = sorted(prober.probes.values(), key=lambda probe: probe.mv)
    found, below = lowest_supply(probes, dynamic)
    if found is None:
        vmin, set_by = None, "ceiling"
    elif below is None:
        vmin, set_by = found.mv, "grid bottom"
    else:
        vmin, set_by = found.mv, below.reason
    return Outcome(prober.subject.name, prober.condition.name, vmin, set_by, floor,
                   probes, time.monotonic() - began)


# ==================================================================
# Report
# ==================================================================

def floor_text(outcome):
    if outcome.floor_mv is None:
        return "above 0.50 V"
    if outcome.floor_mv == BOTTOM_MV:
        return f"{BOTTOM_MV / 1000:.2f} V or below"
    return f"{outcome.floor_mv / 1000:.2f} V"


def cause_text(outcome):
    return {"static": "static floor", "window": "window", "grid bottom": "grid bottom",
            "ceiling": "ceiling"}[outcome.set_by]


def table_start(title, contents):
    return [title, "-" * len(title), "", f"The table gives {contents}.", "",
            ".. list-table::", "   :header-rows: 1", ""]


def report(outcomes, found_conditions, run_name, load_ff, pairs):
    table = {(outcome.subject, outcome.condition): outcome for outcome in outcomes}
    dynamic = [condition for condition in found_conditions.values() if condition.dynamic]
    static = [condition for condition in found_conditions.values() if not condition.dynamic]

    def row(cells):
        return ["   * - " + cells[0]] + [f"     - {cell}" for cell in cells[1:]]

    lines = [".. Generated by agate.studies.vmin; rebuild with make vmin",
             "",
             "Minimum supply",
             "==============",
             "",
             "1. Method",
             "---------",
             "",
             "Each cell and the macro were simulated from the netlists that signoff",
             "extract writes, the hd cells from the kit's own layouts. A supply passes",
             "when the operating point of every input vector gives every output within",
             f"{LOW_LIMIT:g} VDD of its rail, and a transient walk that holds each vector for",
             f"{WINDOW * 1e3:g} ms then finds every output within the same bounds at the end",
             "of its window. The leaves' walk changes every input in both directions from",
             "every vector. The macro's walk takes the decode bench's 65 addresses,",
             "each with en_n high and then low, so every one of its 128 vectors is",
             "judged, and its expected wordlines come from its Verilog model.",
             f"Each leaf output carries {load_ff:g} fF, four agate_inv_1 inputs, and each",
             f"wordline {decode.LOAD_FF:g} fF.",
             "",
             f"Operating points run from {START_MV / 1000:.2f} V downward on a {GRID_MV} mV grid to",
             "the first failing supply, and the lowest passing one is the static floor.",
             f"Transients then bisect between the floor and {START_MV / 1000:.2f} V. A cell that fails",
             f"at {START_MV / 1000:.2f} V is bisected upward to {CEILING_MV / 1000:.2f} V instead. No supply is",
             "simulated twice. An operating point that ngspice reached only through its",
             "transient-op fallback, or that failed the bounds, was settled by a",
             f"transient that held the vector for {HOLD_WINDOWS * WINDOW * 1e3:g} ms from power-up, and",
             "that transient's levels were taken. The column set by names what failed",
             f"{GRID_MV} mV below the minimum: the static floor or the {WINDOW * 1e3:g} ms window.",
             "",
             "The macro's static floor is bisected between the grid's bottom and",
             f"{START_MV / 1000:.2f} V instead of swept, because one of its operating points took",
             "4 s to 58 s at ss and -40 C in trials. The bisection assumes that once its static",
             "levels fail, they fail at every lower supply. Every supply that its",
             "transients probe also gets the operating points of all 128 vectors.",
             "Each transient walk starts from power-up and holds its first vector for",
             f"{LEAD_WINDOWS * WINDOW * 1e3:g} ms before the first judged window, and the macro's walk is",
             "split into parts that run side by side, each led by the vector before it.",
             "",
             f"Operating points add the options {OP_NUMERICS} to the configured",
             f"gmin, and transients add {TRAN_NUMERICS}. The largest transient step is a",
             f"hundredth of the window. {run_name}",
             ""]

    number = 2
    for condition in dynamic:
        lines += table_start(f"{number}. {condition.name} ({condition.process}, "
                             f"{condition.temp:g} C, input edges {condition.ramp * 1e9:.4g} ns)",
                             "each agate cell beside the hd cell of the same function")
        lines += row(["cell", "minimum", "set by", "static floor",
                      "hd cell", "hd minimum", "hd set by", "hd static floor"])
        for ours, kit in pairs:
            mine, theirs = table.get((ours, condition.name)), table.get((kit, condition.name))
            if mine is None or theirs is None:
                raise VminError(f"no result of {ours} or {kit} at {condition.name}")
            lines += row([ours, mine.text(), cause_text(mine), floor_text(mine),
                          kit, theirs.text(), cause_text(theirs), floor_text(theirs)])
        outcome = table.get((decode.MACRO, condition.name))
        if outcome is None:
            raise VminError(f"no result of {decode.MACRO} at {condition.name}")
        lines += row([decode.MACRO, outcome.text(), cause_text(outcome), floor_text(outcome),
                      "", "", "", ""])
        lines.append("")
        number += 1

    lines += table_start(f"{number}. Static floors at the skew corners",
                         "the static floor from operating points alone")
    lines += row(["cell"] + [condition.name for condition in static])
    for name in [name for pair in pairs for name in pair] + [decode.MACRO]:
        cells = [name]
        for condition in static:
            outcome = table.get((name, condition.name))
            if outcome is None and name == decode.MACRO and condition.name in MACRO_SKIPS:
                cells.append("not run")
                continue
            if outcome is None:
                raise VminError(f"no result of {name} at {condition.name}")
            cells.append(outcome.text())
        lines += row(cells)
    lines += ["",
              "The macro was not run at sf and fs at -40 C. There every one of four",
              "trial operating points at 0.50 V went through the transient-op fallback",
              "at sf (273 s for the four), and one took 26 s at fs. About seven probes",
              "of 128 vectors would take about a day of CPU time at sf and six hours",
              "at fs.",
              ""]
    number += 1

    lines += table_start(f"{number}. Run", "each search's probes and wall time")
    lines += row(["cell", "condition", "supplies simulated", "settled points", "wall time (s)"])
    for outcome in outcomes:
        lines += row([outcome.subject, outcome.condition, str(len(outcome.probes)),
                      str(sum(probe.settled for probe in outcome.probes)),
                      f"{outcome.seconds:.0f}"])
    lines.append("")
    return "\n".join(lines)


ROW = re.compile(r"^   \* - (\S+)$")


def read_report(path, condition):
    # Minimum supplies of the section of one condition, in volts
    path = pathlib.Path(path)
    if not path.is_file():
        raise VminError(f"{path} is missing")
    found, inside, cells = {}, False, []
    for line in path.read_text().splitlines() + [""]:
        if re.match(r"^\d+\. ", line):
            inside = line.split()[1] == condition
        if not inside:
            continue
        if ROW.match(line) or not line.strip():
            if len(cells) >= 2 and cells[0] != "cell":
                found[cells[0]] = cells[1]
            if len(cells) >= 6 and cells[0] != "cell" and cells[4]:
                found[cells[4]] = cells[5]
            cells = [ROW.match(line).group(1)] if ROW.match(line) else []
        elif line.startswith("     - ") and cells:
            cells.append(line[7:].strip())
    volts = {}
    for name, text in found.items():
        match = re.fullmatch(r"(\d+\.\d+) V", text)
        if match:
            volts[name] = float(match.group(1))
    if not volts:
        raise VminError(f"{path} has no minimum supplies at {condition}")
    return volts


# ==================================================================
# Command line
# ==================================================================

def run_name():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise VminError("git cannot name the commit of this run")
    state = " with uncommitted changes" if dirty else ""
    day = datetime.date.today().isoformat()
    return (f"The figures come from make vmin on commit {commit}{state}, "
            f"run on {day} with {workers()} workers.")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agate.studies.vmin")
    parser.add_argument("--cell", action="append",
                        help="leaf or hd cell to sweep (default every leaf, its hd "
                             "cell and the macro); may repeat")
    parser.add_argument("--netlist", help="netlist of a single --cell")
    parser.add_argument("--netlists", default=EXTRACTED)
    parser.add_argument("--condition", action="append",
                        help="condition to run (default all); may repeat")
    parser.add_argument("--model", default=decode.MODEL)
    parser.add_argument("--workdir", default=WORK)
    parser.add_argument("--report", help=f"report to write (default {REPORT} for a whole run)")
    parser.add_argument("--jobs", type=int, default=workers())
    args = parser.parse_args(argv)
    if args.netlist and (not args.cell or len(args.cell) != 1):
        parser.error("--netlist goes with one --cell")

    try:
        set_slots(args.jobs)
        name_of_run = run_name()
        found = conditions()
        chosen = args.condition or list(found)
        for name in chosen:
            if name not in found:
                raise VminError(f"no condition {name} (known: {', '.join(found)})")
        cells, load_ff = read_cells()
        pairs = common.kit_pairs(cells)
        names = args.cell or [name for pair in pairs for name in pair] + [decode.MACRO]
        whole = not args.cell and not args.condition

        subjects = []
        for name in names:
            netlist = pathlib.Path(args.netlist or f"{args.netlists}/{name}.spice")
            if name == decode.MACRO:
                subjects.append(macro(netlist, args.model, pathlib.Path(args.workdir) / name))
                continue
            function = function_of(name, cells, pairs)
            subjects.append(leaf(name, function, netlist, load_ff))

        jobs = [(subject, found[name]) for subject in subjects for name in chosen
                if not (subject.name == decode.MACRO and name in MACRO_SKIPS
                        and not args.condition)]
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            futures = [pool.submit(search, Prober(subject, condition,
                                                  pathlib.Path(args.workdir) / subject.name
                                                  / condition.name,
                                                  args.jobs if subject.name == decode.MACRO else 1))
                       for subject, condition in jobs]
            outcomes = [future.result() for future in futures]

        results = pathlib.Path(args.workdir) / "results.json"
        results.parent.mkdir(parents=True, exist_ok=True)
        results.write_text(json.dumps({"run": name_of_run,
                                       "outcomes": [dataclasses.asdict(outcome)
                                                    for outcome in outcomes]},
                                      indent=1) + "\n")
        for outcome in outcomes:
            print(f"{outcome.subject:<26} {outcome.condition:<8} {outcome.text():<16} "
                  f"{cause_text(outcome):<13} floor {floor_text(outcome):<13} "
                  f"{len(outcome.probes):>3} supplies {outcome.seconds:>7.0f} s")

        target = args.report or (REPORT if whole else None)
        if target:
            text = report(outcomes, {name: found[name] for name in chosen}, name_of_run, load_ff,
                          pairs)
            pathlib.Path(target).parent.mkdir(parents=True, exist_ok=True)
            pathlib.Path(target).write_text(text)
    except VminError as error:
        print(f"vmin: {error}", file=sys.stderr)
        return 1
    return 0


def read_cells():
    try:
        return common.read_cells()
    except common.CharError as error:
        raise VminError(str(error))


def function_of(name, cells, pairs):
    # An hd cell takes the function of the agate cell it is compared with
    mine = next((ours for ours, kit in pairs if kit == name), name)
    if mine not in cells or not cells[mine].function:
        raise VminError(f"{name} is not a logic cell of {common.CELLS}")
    return cells[mine].function


if __name__ == "__main__":
    sys.exit(main())
