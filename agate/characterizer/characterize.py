# ------------------------------------------------------------------
# characterize.py    ngspice characterisation of the agate cells
# ------------------------------------------------------------------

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

from agate.characterizer import liberty, spice
from agate.characterizer.common import (CELLS, CORNERS, DELAY_PCT, EXTRACTED, GROUNDS, OUTPUT,
                                       SLEW_HIGH, SLEW_LOW, SUPPLIES, Arc, CharError, arcs,
                                       holds, output_rises, read_cells, read_corners,
                                       read_ports, spice_options, state_key, state_name,
                                       states)

LEF       = "build/lef"
WORK      = "build/char"

SETTLED      = 0.01     # fraction of VDD from the after state's level at the window's end
RETRIES      = 3        # sessions after the first, each with four times the window
STEPS        = 1000     # time steps in the first window, kept on every retry


# ==================================================================
# Deck
# ==================================================================

@dataclasses.dataclass(frozen=True)
class Point:
    index:     int
    arc:       Arc
    slew_ns:   float
    load_ff:   float
    window_ns: float
    step_ns:   float = 0.0

    def __post_init__(self):
        # The step comes from the first window only, so a retry with a
        # longer window simulates the edge exactly as before
        if not self.step_ns:
            object.__setattr__(self, "step_ns", self.window_ns / STEPS)

    @property
    def ramp_ns(self):
        # Straight ramp whose 20% to 80% time is the slew
        return self.slew_ns * 100 / (SLEW_HIGH - SLEW_LOW)

    @property
    def edge_ns(self):
        return 0.1 * self.ramp_ns


def first_window(corner, point_slew, load_ff):
    ramp = point_slew * 100 / (SLEW_HIGH - SLEW_LOW)
    return 1.1 * ramp + 3 * corner.settle_ns * (load_ff + 2)


def number(value):
    return f"{value:.6e}"


def drive_lines(cell, start, end, vdd):
    # Input levels before and after the edge, as 0 or 1 per pin
    lines = []
    for pin in cell.inputs:
        lines.append(f"alterparam {pin.lower()}0={number(vdd * start[pin])}")
        lines.append(f"alterparam {pin.lower()}1={number(vdd * end[pin])}")
    return lines


def edge_lines(cell, arc, vdd):
    side = dict(arc.side)
    return drive_lines(cell, {**side, arc.pin: int(not arc.rising)},
                       {**side, arc.pin: int(arc.rising)}, vdd)


def point_lines(point):
    window = point.window_ns * 1e-9
    return [f"alterparam load={number(point.load_ff * 1e-15)}",
            f"alterparam ramp={number(point.ramp_ns * 1e-9)}",
            f"alterparam edge={number(point.edge_ns * 1e-9)}",
            "reset",
            f"tran {number(point.step_ns * 0.5e-9)} {number(window)} 0 "
            f"{number(point.step_ns * 1e-9)}",
            f"meas tran q_in integ i(v{point.arc.pin.lower()}) from=0 to={number(window)}",
            "let charge = -q_in"]


def write_deck(path, cell, corner, ports, netlist, points, leakage, options="", quiet=()):
    vdd = corner.vdd
    half, low, high = (vdd * pct / 100 for pct in (DELAY_PCT, SLEW_LOW, SLEW_HIGH))
    y = OUTPUT.lower()

    lines = [f"* {cell.name} at {corner.name}",
             *spice.model_lines(corner.process, CharError),
             f'.include "{pathlib.Path(netlist).resolve()}"',
             f".temp {corner.temp:g}",
             f".option {options}" if options else "",
             "",
             ".param load=1f edge=1n ramp=1n "
             + " ".join(f"{pin.lower()}0=0 {pin.lower()}1=0" for pin in cell.inputs),
             "Xdut " + " ".join(port.lower() for port in ports) + f" {cell.name}",
             f"Cload {y} 0 {{load}}"]
    for pin in SUPPLIES:
        lines.append(f"V{pin.lower()} {pin.lower()} 0 {vdd:g}")
    for pin in GROUNDS:
        lines.append(f"V{pin.lower()} {pin.lower()} 0 0")
    for pin in cell.inputs:
        name = pin.lower()
        lines.append(f"V{name} {name} 0 pwl(0 {{{name}0}} {{edge}} {{{name}0}} "
                     f"{{edge + ramp}} {{{name}1}})")

    supply = " + ".join(f"i(v{pin.lower()})" for pin in SUPPLIES)
    lines += ["", ".control", "set num_threads=1"]

    for state in leakage:
        levels = dict(zip(cell.inputs, state))
        lines += drive_lines(cell, levels, levels, vdd)
        lines += ["reset", "op",
                  f"let supply = -({supply})",
                  f"let level = v({y})",
                  f"echo AGATE_LEAK {state_name(cell, state)} $&supply $&level",
                  "destroy all"]

    for point in quiet:
        lines += edge_lines(cell, point.arc, vdd) + point_lines(point)
        lines += [f"echo AGATE_HOLD {point.index} $&charge", "destroy all"]

    for point in points:
        arc = point.arc
        window = point.window_ns * 1e-9
        into = "rise" if arc.rising else "fall"
        out = "rise" if output_rises(cell, arc) else "fall"
        pin = arc.pin.lower()
        lines += edge_lines(cell, arc, vdd) + point_lines(point)
        lines += [f"meas tran t_in when v({pin})={number(half)} {into}=1",
                  f"meas tran t_out when v({y})={number(half)} {out}=1",
                  f"meas tran t_low when v({y})={number(low)} {out}=1",
                  f"meas tran t_high when v({y})={number(high)} {out}=1",
                  f"meas tran q_pwr integ i(vvpwr) from=0 to={number(window)}",
                  f"meas tran q_pb integ i(vvpb) from=0 to={number(window)}",
                  f"let y_end = v({y})[length(v({y})) - 1]",
                  "let delay = t_out - t_in",
                  "let slew = abs(t_high - t_low)",
                  "let drawn = -(q_pwr + q_pb)",
                  f"echo AGATE_ARC {point.index} $&delay $&slew $&charge $&drawn $&y_end",
                  "destroy all"]

    lines += ["quit", ".endc", ".end", ""]
    pathlib.Path(path).write_text("\n".join(lines))


# ==================================================================
# ngspice output
# ==================================================================

TROUBLE  = re.compile(r"^\s*(fatal)\b|\baborted\b|\binterrupted\b", re.IGNORECASE)
ARC_LINE = re.compile(r"^AGATE_ARC\s")
LEAK     = re.compile(r"^AGATE_LEAK\s")
HOLD     = re.compile(r"^AGATE_HOLD\s")
ARC_KEYS = ("delay", "slew", "charge", "drawn", "y_end")


def finite(word, source, what):
    try:
        value = float(word)
    except ValueError:
        raise CharError(f"{source}: {what} is not a number ({word})")
    if not math.isfinite(value):
        raise CharError(f"{source}: {what} is {word}")
    return value


def parse_output(text, source="ngspice output"):
    # Unreadable lines raise. A point with no line is left for the caller.
    arcs_seen, leaks, quiet = {}, {}, {}
    for line in text.splitlines():
        if TROUBLE.search(line):
            raise CharError(f"{source}: {line.strip()}")
        words = line.split()
        if ARC_LINE.match(line):
            # A failed measure drops its word, so a short line is a
            # point to simulate again, not a garbled file
            index = int(finite(words[1], source, "point index")) if len(words) > 1 else None
            if index is None or len(words) > 2 + len(ARC_KEYS):
                raise CharError(f"{source}: unreadable line '{line.strip()}'")
            if index in arcs_seen:
                raise CharError(f"{source}: point {index} printed twice")
            arcs_seen[index] = None
            if len(words) == 2 + len(ARC_KEYS):
                arcs_seen[index] = {key: finite(word, source, f"point {index} {key}")
                                    for key, word in zip(ARC_KEYS, words[2:])}
        elif LEAK.match(line):
            if len(words) != 4:
                raise CharError(f"{source}: unreadable line '{line.strip()}'")
            if words[1] in leaks:
                raise CharError(f"{source}: state {words[1]} printed twice")
            leaks[words[1]] = (finite(words[2], source, f"leakage of state {words[1]}"),
                               finite(words[3], source, f"output of state {words[1]}"))
        elif HOLD.match(line):
            if len(words) != 3:
                raise CharError(f"{source}: unreadable line '{line.strip()}'")
            index = int(finite(words[1], source, "hold index"))
            if index in quiet:
                raise CharError(f"{source}: hold {index} printed twice")
            quiet[index] = finite(words[2], source, f"charge of hold {index}")
    return arcs_seen, leaks, quiet


# ==================================================================
# Figures
# ==================================================================

def figures(cell, corner, point, raw, leakage, levels):
    # Energy drawn from the supplies, less leakage and, on a rising
    # output, the load's C V^2. The leakage comes from the operating
    # points, because the supply current at one time step rings under
    # the trapezoidal rule.
    vdd = corner.vdd
    rises = output_rises(cell, point.arc)
    window = point.window_ns * 1e-9
    edge = point.edge_ns * 1e-9
    before = {**dict(point.arc.side), point.arc.pin: int(not point.arc.rising)}
    after = {**dict(point.arc.side), point.arc.pin: int(point.arc.rising)}

    # Settled means near the after state's own static level, which can
    # sit tens of mV off the rail at a hot skew corner
    final = levels[state_key(cell, after)]
    if abs(final - (vdd if rises else 0.0)) > vdd / 2:
        raise CharError(f"{cell.name} at {corner.name}: the static output of state "
                        f"{state_key(cell, after)} is {final:g} V, on the wrong side")
    if abs(raw["y_end"] - final) > SETTLED * vdd:
        return None
    # A delay may be negative, where a slow ramp meets a skewed trip
    # point (agate_inv_4 at sf and -40 C), but a transition may not
    if raw["slew"] <= 0:
        raise CharError(f"{cell.name} at {corner.name}: point {point.index} has "
                        f"transition {raw['slew']:g} s")
    if (raw["charge"] > 0) != point.arc.rising:
        raise CharError(f"{cell.name} at {corner.name}: point {point.index} input "
                        f"charge {raw['charge']:g} C has the wrong sign")

    static = (leakage[state_key(cell, before)] * edge
              + leakage[state_key(cell, after)] * (window - edge))
    energy = vdd * (raw["drawn"] - static)
    if rises:
        energy -= point.load_ff * 1e-15 * vdd ** 2

    return {"delay_ns":      raw["delay"] * 1e9,
            "transition_ns": raw["slew"] * 1e9,
            "capacitance_ff": abs(raw["charge"]) / vdd * 1e15,
            "energy_fj":     energy * 1e15}


# ==================================================================
# Runs
# ==================================================================

def ngspice(folder, deck, log):
    # HSPICE mode, as signoff runs its own decks; -n keeps any .spiceinit out
    with open(folder / log, "w") as output:
        done = subprocess.run(["ngspice", "-b", "-n", "-D", "ngbehavior=hsa", deck],
                              cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=output, stderr=subprocess.STDOUT)
    return done.returncode


def plan_holds(cell, corner):
    slew, load = corner.slews_ns[0], cell.loads_ff[0]
    return [Point(index, arc, slew, load, first_window(corner, slew, load))
            for index, arc in enumerate(holds(cell))]


def plan(cell, corner):
    points = []
    for arc in arcs(cell):
        for slew in corner.slews_ns:
            for load in cell.loads_ff:
                points.append(Point(len(points), arc, slew, load,
                                    first_window(corner, slew, load)))
    return points


def characterise(cell, corner, netlist, folder, options=""):
    if shutil.which("ngspice") is None:
        raise CharError("ngspice is not on the PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("session_*"):
        old.unlink()

    ports = read_ports(netlist, cell.name)
    if sorted(port.upper() for port in ports) != sorted(cell.ports):
        raise CharError(f"{cell.name} in {netlist} has ports {' '.join(ports)}, "
                        f"expected {' '.join(cell.ports)}")

    started = time.monotonic()
    todo = plan(cell, corner)
    leak_states = states(cell)
    quiet = plan_holds(cell, corner)
    results, currents, levels, held = {}, {}, {}, []

    for session in range(RETRIES + 1):
        deck, log = f"session_{session}.sp", f"session_{session}.log"
        write_deck(folder / deck, cell, corner, ports, netlist, todo, leak_states, options,
                   quiet)
        code = ngspice(folder, deck, log)
        text = (folder / log).read_text(errors="replace")
        if code != 0:
            raise CharError(f"{folder / log}: ngspice exited with {code}")
        seen, leaks, charges = parse_output(text, str(folder / log))

        # The output stays still, so one window always suffices
        for point in quiet:
            if point.index not in charges:
                raise CharError(f"{folder / log}: no charge for {point.arc.pin} "
                                f"{'rise' if point.arc.rising else 'fall'} side "
                                f"{point.arc.side_name}")
            charge = charges[point.index]
            if (charge > 0) != point.arc.rising:
                raise CharError(f"{folder / log}: hold {point.index} input charge "
                                f"{charge:g} C has the wrong sign")
            held.append({"pin": point.arc.pin,
                         "side": [list(pair) for pair in point.arc.side],
                         "rising": point.arc.rising,
                         "capacitance_ff": abs(charge) / corner.vdd * 1e15})
        quiet = []

        if leak_states:
            missing = [state_name(cell, state) for state in leak_states
                       if state_name(cell, state) not in leaks]
            if missing:
                raise CharError(f"{folder / log}: no leakage for state {missing[0]}")
            for name, (current, level) in leaks.items():
                if current <= 0:
                    raise CharError(f"{folder / log}: state {name} draws "
                                    f"{current:g} A from the supplies")
                currents[name] = current
                levels[name] = level
            leak_states = []

        again = []
        for point in todo:
            raw = seen.get(point.index)
            result = figures(cell, corner, point, raw, currents, levels) if raw else None
            if result is None:
                again.append(dataclasses.replace(point, window_ns=4 * point.window_ns))
            else:
                results[point.index] = (point, result)
        todo = again
        if not todo:
            break
    else:
        point = todo[0]
        raise CharError(f"{cell.name} at {corner.name}: {len(todo)} points never "
                        f"settled or measured, first {point.arc.pin} "
                        f"{'rise' if point.arc.rising else 'fall'} side "
                        f"{point.arc.side_name}, slew {point.slew_ns:g} ns, "
                        f"load {point.load_ff:g} fF, window {point.window_ns / 4:g} ns")

    return {"cell": cell.name, "corner": corner.name,
            "seconds": round(time.monotonic() - started, 1),
            "sessions": session + 1,
            "points": [{"pin": point.arc.pin, "side": [list(pair) for pair in point.arc.side],
                        "rising": point.arc.rising, "slew_ns": point.slew_ns,
                        "load_ff": point.load_ff, "window_ns": point.window_ns,
                        **result}
                       for point, result in (results[index] for index in sorted(results))],
            "holds": held,
            "leakage_nw": {name: current * corner.vdd * 1e9
                           for name, current in currents.items()}}


# ==================================================================
# Command line
# ==================================================================

def task(job):
    cell, corner, netlist, folder, options = job
    result = characterise(cell, corner, netlist, folder, options)
    (pathlib.Path(folder) / "result.json").write_text(json.dumps(result, indent=1))
    return result


def workers():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agate.characterizer.characterize")
    parser.add_argument("corners", nargs="+", help="corner names of char/corners.toml")
    parser.add_argument("--cells", nargs="*", help="default: every cell of char/cells.toml")
    parser.add_argument("--netlists", default=EXTRACTED)
    parser.add_argument("--lef", default=LEF)
    parser.add_argument("--workdir", default=WORK)
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--jobs", type=int, default=workers())
    args = parser.parse_args(argv)

    try:
        corners = read_corners()
        cells, verilog_load = read_cells()
        unknown = [name for name in args.corners if name not in corners]
        if unknown:
            raise CharError(f"no corner {unknown[0]} in {CORNERS} "
                            f"(known: {', '.join(corners)})")
        names = args.cells or list(cells)
        unknown = [name for name in names if name not in cells]
        if unknown:
            raise CharError(f"no cell {unknown[0]} in {CELLS}")

        options = spice_options()
        jobs = [(cells[name], corners[corner], f"{args.netlists}/{name}.spice",
                 pathlib.Path(args.workdir) / corner / name, options)
                for corner in args.corners for name in names if cells[name].function]
        started = time.monotonic()
        results = {}
        with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            for job, result in zip(jobs, pool.map(task, jobs)):
                results[(job[1].name, job[0].name)] = result
                print(f"{job[0].name:<15} {job[1].name:<14} {result['seconds']:7.1f} s "
                      f"{len(result['points']):4d} points {result['sessions']} sessions")

        for corner in args.corners:
            path = pathlib.Path(args.out) / f"agate_{corner}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            text = liberty.library(corners[corner], [cells[name] for name in names],
                                   {name: results.get((corner, name)) for name in names},
                                   args.lef, verilog_load, args.netlists)
            path.write_text(text)
            print(f"wrote {path}")
        print(f"characterised {len(jobs)} cell corners in "
              f"{time.monotonic() - started:.0f} s with {args.jobs} workers")
    except CharError as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
