# ------------------------------------------------------------------
# levels.py    static output levels of every input vector
# ------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import itertools
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

from agate.characterizer import common, spice

# ==================================================================
# Conditions
# ==================================================================

VDD          = 0.50
PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
CONFIG       = "signoff/library.toml"
TEMPERATURES = (-40, 125)
LOW_LIMIT    = 0.1      # fraction of VDD, highest passing low level
HIGH_LIMIT   = 0.9      # fraction of VDD, lowest passing high level

OUTPUT       = "Y"
GROUNDS      = ("VGND", "VNB")
SUPPLIES     = ("VPB", "VPWR")
EXTRACTED    = "build/extracted"
WORK         = "build/levels"


class LevelsError(Exception):
    pass


# ==================================================================
# Cell functions
# ==================================================================

@dataclasses.dataclass(frozen=True)
class Cell:
    inputs:   tuple
    function: object

    @property
    def ports(self):
        return self.inputs + (OUTPUT,) + GROUNDS + SUPPLIES

    def vectors(self):
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def output(self, vector):
        return bool(self.function(*(bool(bit) for bit in vector)))


CELLS = {
    "agate_inv_1":   Cell(("A",),          lambda a: not a),
    "agate_inv_4":   Cell(("A",),          lambda a: not a),
    "agate_nand3_1": Cell(("A", "B", "C"), lambda a, b, c: not (a and b and c)),
    "agate_nor3_1":  Cell(("A", "B", "C"), lambda a, b, c: not (a or b or c)),
    "agate_nand2_1": Cell(("A", "B"),      lambda a, b: not (a and b)),
    "agate_nor2_1":  Cell(("A", "B"),      lambda a, b: not (a or b)),
    "agate_aoi21_1": Cell(("A1", "A2", "B1"), lambda a1, a2, b1: not ((a1 and a2) or b1)),
    "agate_oai21_1": Cell(("A1", "A2", "B1"), lambda a1, a2, b1: not ((a1 or a2) and b1)),
}


def cell_for(name):
    if name not in CELLS:
        raise LevelsError(f"{name} is not a logic cell with a function "
                          f"(known: {', '.join(CELLS)})")
    return CELLS[name]


# ==================================================================
# Operating points
# ==================================================================

@dataclasses.dataclass(frozen=True)
class Point:
    process: str
    temp:    int
    inputs:  tuple
    vector:  tuple
    high:    bool
    level:   float
    vdd:     float = VDD

    @property
    def margin(self):
        if self.high:
            return self.level - HIGH_LIMIT * self.vdd
        return LOW_LIMIT * self.vdd - self.level

    @property
    def fails(self):
        return self.margin < 0

    @property
    def vector_name(self):
        return " ".join(f"{pin}={bit}" for pin, bit in zip(self.inputs, self.vector))


def worst(points):
    # Ties keep the first point, so the pick does not depend on set order
    if not points:
        raise LevelsError("no operating points to judge")
    least = points[0]
    for point in points[1:]:
        if point.margin < least.margin:
            least = point
    return least


def tag(temp, vector):
    sign = "n" if temp < 0 else ""
    return f"level_{sign}{abs(temp)}_{''.join(str(bit) for bit in vector)}"


def judge(cell, process, values):
    points = []
    for temp in TEMPERATURES:
        for vector in cell.vectors():
            points.append(Point(process, temp, cell.inputs, vector,
                                cell.output(vector), values[tag(temp, vector)]))
    return points


# ==================================================================
# Netlist
# ==================================================================

def read_ports(netlist, name):
    return spice.read_ports(netlist, name, LevelsError)


def check_ports(ports, cell, name, netlist):
    if sorted(port.upper() for port in ports) != sorted(cell.ports):
        raise LevelsError(f"{name} in {netlist} has ports {' '.join(ports)}, "
                          f"expected {' '.join(cell.ports)}")


# ==================================================================
# Deck
# ==================================================================

def options():
    try:
        return common.spice_options(CONFIG)
    except common.CharError as error:
        raise LevelsError(str(error))


def write_deck(path, name, cell, ports, netlist, process, settings=""):
    drive = {pin: 0.0 for pin in cell.inputs + GROUNDS}
    drive.update({pin: VDD for pin in SUPPLIES})

    lines = [f"* levels of {name} at {process}, {VDD:.2f} V, "
             + " and ".join(f"{temp} C" for temp in TEMPERATURES)]
    lines += spice.model_lines(process, LevelsError)
    if settings:
        lines.append(f".option {settings}")
    lines += [
        f'.include "{pathlib.Path(netlist).resolve()}"',
        "",
        "Xdut " + " ".join(port.lower() for port in ports) + f" {name}",
    ]
    for pin, volts in drive.items():
        lines.append(f"V{pin.lower():<6} {pin.lower():<6} 0 {volts:g}")

    # Destroy each plot after printing, so a failed op cannot leave the
    # last vector's level in place to be read again
    lines += ["", ".control", "set num_threads=1"]
    for temp in TEMPERATURES:
        lines.append(f"option temp={temp}")
        for vector in cell.vectors():
            for pin, bit in zip(cell.inputs, vector):
                lines.append(f"alter v{pin.lower()} dc={VDD * bit:g}")
            lines += ["op",
                      f"let {tag(temp, vector)} = v({OUTPUT.lower()})",
                      f"print {tag(temp, vector)}",
                      "destroy all"]
    lines += [".endc", ".end", ""]

    pathlib.Path(path).write_text("\n".join(lines))


# ==================================================================
# ngspice output
# ==================================================================

TROUBLE = re.compile(r"^\s*(error|fatal)\b|\baborted\b|\binterrupted\b|"
                     r"too small|no convergence", re.IGNORECASE)
VALUE   = re.compile(r"^\s*(level_\w+)\s*=\s*(\S+)\s*$")


def parse_output(text, expected, source="ngspice output"):
    for line in text.splitlines():
        if TROUBLE.search(line):
            raise LevelsError(f"{source}: {line.strip()}")

    values = {}
    for line in text.splitlines():
        if not line.strip().startswith("level_"):
            continue
        match = VALUE.match(line)
        if not match:
            raise LevelsError(f"{source}: unreadable line '{line.strip()}'")
        name, number = match.groups()
        if name not in expected:
            raise LevelsError(f"{source}: unexpected {name}")
        if name in values:
            raise LevelsError(f"{source}: {name} printed twice")
        try:
            values[name] = float(number)
        except ValueError:
            raise LevelsError(f"{source}: {name} is not a number ({number})")
        if not math.isfinite(values[name]):
            raise LevelsError(f"{source}: {name} is {number}")

    missing = [name for name in expected if name not in values]
    if missing:
        raise LevelsError(f"{source}: {len(missing)} of {len(expected)} levels "
                          f"missing, first {missing[0]}")
    return values


# ==================================================================
# Runs
# ==================================================================

@dataclasses.dataclass
class Run:
    name:    str
    process: str
    folder:  pathlib.Path

    @property
    def deck(self):
        return self.folder / "levels.sp"

    @property
    def log(self):
        return self.folder / "levels.log"


def ngspice(run):
    # Skip every .spiceinit (-n), so a user's own settings cannot reach the
    # run, and use the HSPICE mode in which signoff runs its decks
    run.log.unlink(missing_ok=True)
    with open(run.log, "w") as log:
        done = subprocess.run(["ngspice", "-b", "-n", "-D", "ngbehavior=hsa", run.deck.name],
                              cwd=run.folder, stdin=subprocess.DEVNULL,
                              stdout=log, stderr=subprocess.STDOUT)
    return done.returncode


def prepare(name, netlist, workdir, processes):
    cell = cell_for(name)
    ports = read_ports(netlist, name)
    check_ports(ports, cell, name, netlist)
    settings = options()

    runs = []
    for process in processes:
        run = Run(name, process, pathlib.Path(workdir) / process)
        run.folder.mkdir(parents=True, exist_ok=True)
        write_deck(run.deck, name, cell, ports, netlist, process, settings)
        runs.append(run)
    return runs


def simulate(runs):
    if shutil.which("ngspice") is None:
        raise LevelsError("ngspice is not on the PATH")

    workers = min(len(runs), os.cpu_count() or 1)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        codes = list(pool.map(ngspice, runs))

    points = {}
    for run, code in zip(runs, codes):
        cell = CELLS[run.name]
        expected = [tag(temp, vector)
                    for temp in TEMPERATURES for vector in cell.vectors()]
        text = run.log.read_text(errors="replace") if run.log.is_file() else ""
        values = parse_output(text, expected, source=str(run.log))
        if code != 0:
            raise LevelsError(f"{run.log}: ngspice exited with {code}")
        points.setdefault(run.name, []).extend(judge(cell, run.process, values))
    return points


def run_cell(name, netlist, workdir, processes=PROCESSES):
    return simulate(prepare(name, netlist, workdir, processes))[name]


# ==================================================================
# Reports
# ==================================================================

def mv(volts):
    return f"{volts * 1e3:.3f}"


def describe(point):
    sense = "high" if point.high else "low"
    return (f"{point.process}, {point.temp} C, {point.vector_name} "
            f"(Y {sense} at {mv(point.level)} mV, margin {mv(point.margin)} mV)")


def table(name, points):
    lines = [f"levels of {name} at {VDD:.2f} V, generated by agate.verify.levels",
             "",
             f"{'corner':<7} {'temp':>5}  {'vector':<18} {'Y':<5} "
             f"{'level mV':>9} {'margin mV':>10}  result"]
    for point in points:
        lines.append(f"{point.process:<7} {point.temp:>5}  "
                     f"{point.vector_name:<18} {'high' if point.high else 'low':<5} "
                     f"{mv(point.level):>9} {mv(point.margin):>10}  "
                     f"{'FAIL' if point.fails else 'pass'}")
    return "\n".join(lines) + "\n"


def summary(name, points):
    least = worst(points)
    failing = sum(point.fails for point in points)
    lines = [f"levels {name}: {len(points)} operating points, {failing} failing",
             f"worst: {describe(least)}",
             f"{'corner':<7} {'temp':>5}  {'worst vector':<18} {'margin mV':>10}"]
    for process in PROCESSES:
        for temp in TEMPERATURES:
            group = [point for point in points
                     if point.process == process and point.temp == temp]
            if group:
                pick = worst(group)
                lines.append(f"{process:<7} {temp:>5}  {pick.vector_name:<18} "
                             f"{mv(pick.margin):>10}")
    return "\n".join(lines)


def figures(points):
    return (f"failing_vectors = {sum(point.fails for point in points)}\n"
            f"vectors = {len(points)}\n"
            f"worst_margin_mv = {mv(worst(points).margin)}")


# ==================================================================
# Command line
# ==================================================================

def bench(args):
    name = args.cell
    netlist = (args.netlist or os.environ.get("SIGNOFF_NETLIST")
               or f"{EXTRACTED}/{name}.spice")
    workdir = pathlib.Path(args.workdir or os.environ.get("SIGNOFF_DIR")
                           or f"{WORK}/{name}")
    (workdir / "levels.txt").unlink(missing_ok=True)

    points = run_cell(name, netlist, workdir)

    (workdir / "levels.txt").write_text(table(name, points))
    print(summary(name, points), file=sys.stderr)
    print(f"table: {workdir / 'levels.txt'}", file=sys.stderr)
    print(figures(points))


def every_cell(args):
    folder = pathlib.Path(args.netlists)
    workdir = pathlib.Path(args.workdir or WORK)

    runs = []
    for name in CELLS:
        (workdir / name / "levels.txt").unlink(missing_ok=True)
        runs += prepare(name, folder / f"{name}.spice", workdir / name, PROCESSES)
    points = simulate(runs)

    print(f"{'cell':<15} {'margin mV':>9}  {'corner':<6} {'temp':>5}  "
          f"{'vector':<18} failing")
    for name in CELLS:
        (workdir / name / "levels.txt").write_text(table(name, points[name]))
        least = worst(points[name])
        failing = sum(point.fails for point in points[name])
        print(f"{name:<15} {mv(least.margin):>9}  {least.process:<6} "
              f"{least.temp:>5}  {least.vector_name:<18} "
              f"{failing}/{len(points[name])}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m agate.verify.levels",
        description=f"Static output levels of a logic cell at {VDD:.2f} V over "
                    "five process corners at -40 C and 125 C.")
    choice = parser.add_mutually_exclusive_group(required=True)
    choice.add_argument("--cell", help="cell to check, for example agate_inv_1")
    choice.add_argument("--all", action="store_true",
                        help="check every logic cell and print one line each")
    parser.add_argument("--netlist",
                        help="netlist of --cell (default $SIGNOFF_NETLIST, "
                             f"else {EXTRACTED}/CELL.spice)")
    parser.add_argument("--netlists", default=EXTRACTED,
                        help=f"folder of CELL.spice files for --all "
                             f"(default {EXTRACTED})")
    parser.add_argument("--workdir",
                        help=f"work folder (default $SIGNOFF_DIR for --cell, "
                             f"else {WORK}/CELL, or {WORK} for --all)")
    args = parser.parse_args(argv)
    if args.all and args.netlist:
        parser.error("--netlist goes with --cell, use --netlists with --all")

    try:
        if args.all:
            every_cell(args)
        else:
            bench(args)
    except LevelsError as error:
        print(f"levels: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
