# ------------------------------------------------------------------
# standin.py    CI check of the committed macro Liberty
# ------------------------------------------------------------------

# OpenSTA and Yosys must read each committed file without a warning,
# and one toggle of every input class, simulated at the centre point on
# the extracted macro, must agree with the file's entries within 5% or
# 2 ps.

import argparse
import concurrent.futures
import hashlib
import json
import pathlib
import shutil
import subprocess
import sys

from agate.characterizer import common, spice
from agate.characterizer import liberty as leaf
from agate.macro import characterize, verilog
from agate.macro.characterize import (BITS, MACRO, Edge, Job, MacroCharError, Window,
                                      output, read_grid)

LIB_DIR   = "lib"
WORK      = "build/standin"
RESULT    = "standin.json"   # written by agate.macro.session in each corner's folder
CORNERS   = ("tt_025C_0v50", "ss_n40C_0v50")

TOLERANCE = 0.05        # of the simulated figure
FLOOR_NS  = 0.002       # 2 ps

# Six address toggles, one for each bit, walked from this address, then
# en_n high and low again on the last address reached
START = 45


# ==================================================================
# Readers
# ==================================================================

def complaints(text):
    return [line.strip() for line in text.splitlines()
            if "warning" in line.lower() or "error" in line.lower()]


def read_with_opensta(path, folder):
    if shutil.which("sta") is None:
        raise MacroCharError("OpenSTA (sta) is not on the PATH")
    script = folder / f"read_{path.stem}.tcl"
    script.write_text(f"read_liberty {path.resolve()}\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    found = complaints(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        raise MacroCharError(f"OpenSTA on {path}: exit {done.returncode}, "
                             f"{found[0] if found else 'no message'}")


def read_with_yosys(path):
    if shutil.which("yosys") is None:
        raise MacroCharError("Yosys is not on the PATH")
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path.resolve()}"],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    found = complaints(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        raise MacroCharError(f"Yosys on {path}: exit {done.returncode}, "
                             f"{found[0] if found else 'no message'}")


# ==================================================================
# Walk
# ==================================================================

def windows(start=START):
    # Each address toggle times the rising edge of the row left and the
    # falling edge of the row reached, both arcs of that bit's class
    found, address = [], start
    for bit in range(BITS):
        following = address ^ (1 << bit)
        pin = f"addr[{bit}]"
        rising = bool(following >> bit & 1)
        found.append(Window(pin, rising, following, 0,
                            (Edge(pin, rising, address, True),
                             Edge(pin, rising, following, False))))
        address = following
    found.append(Window("en_n", True, address, 1, (Edge("en_n", True, address, True),)))
    found.append(Window("en_n", False, address, 0, (Edge("en_n", False, address, False),)))
    return found


def job(grid):
    return Job("standin", grid.corner.name, START, 0, tuple(windows()), (grid.centre,))


# ==================================================================
# Comparison
# ==================================================================

def agrees(table_ns, simulated_ns):
    return abs(table_ns - simulated_ns) <= max(TOLERANCE * abs(simulated_ns), FLOOR_NS)


def compare(measured, lookup):
    # measured: edges as the characteriser reports them; lookup(pin, row,
    # kind) gives the Liberty entry at the centre point
    lines, misses = [], 0
    for edge in measured:
        for figure, kind in (("delay_ns", f"cell_{edge['out']}"),
                             ("transition_ns", f"{edge['out']}_transition")):
            table = lookup(edge["pin"], edge["row"], kind)
            simulated = edge[figure]
            good = agrees(table, simulated)
            misses += not good
            lines.append(f"{'pass' if good else 'FAIL'}  {edge['pin']} to "
                         f"{output(edge['row'])} {kind}: Liberty {table:.6g} ns, "
                         f"ngspice {simulated:.6g} ns "
                         f"({(table - simulated) / simulated * 100:+.2f}%)")
    return lines, misses


def lookup_for(path, grid):
    cell, templates = verilog.read_library(path)
    slew, load = grid.centre

    def lookup(pin, row, kind):
        return verilog.entry(cell, templates, row, pin, kind, slew,
                             load * leaf.CAP_UNIT, str(path))
    return lookup


# ==================================================================
# Figures from the decode bench's session
# ==================================================================

def circuit_digest(netlist):
    # Comment lines aside, since signoff heads its copy with one of its own
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise MacroCharError(f"netlist {path} is missing")
    digest = hashlib.sha256()
    for line in path.read_text(errors="replace").splitlines():
        if not line.startswith("*"):
            digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def read_session(folder, name, netlist, grid):
    path = pathlib.Path(folder) / name / RESULT
    if not path.is_file():
        raise MacroCharError(f"{path} is missing; the decode bench's session at {name} "
                             f"did not run or did not finish")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MacroCharError(f"{path}: unreadable ({error})") from None
    if not isinstance(found, dict):
        raise MacroCharError(f"{path}: unreadable")
    if found.get("error"):
        raise MacroCharError(f"{path}: {found['error']}")
    if found.get("corner") != name:
        raise MacroCharError(f"{path} is of corner {found.get('corner')}, not {name}")
    if found.get("circuit_sha256") != circuit_digest(netlist):
        raise MacroCharError(f"{path} was simulated on another netlist than {netlist}")
    if tuple(found.get("centre") or ()) != tuple(grid.centre):
        raise MacroCharError(f"{path} was simulated at {found.get('centre')}, "
                             f"not at the centre point {list(grid.centre)}")
    edges = found.get("edges")
    wanted = sorted((edge.pin, edge.row, "rise" if edge.rises else "fall")
                    for window in windows() for edge in window.edges)
    if not isinstance(edges, list) or len(edges) != len(wanted):
        raise MacroCharError(f"{path} holds {len(edges) if isinstance(edges, list) else 'no'} "
                             f"edges, not {len(wanted)}")
    for edge in edges:
        if not isinstance(edge, dict) or not all(
                key in edge for key in ("pin", "row", "out", "delay_ns", "transition_ns")):
            raise MacroCharError(f"{path}: an edge lacks its figures")
    if sorted((edge["pin"], edge["row"], edge["out"]) for edge in edges) != wanted:
        raise MacroCharError(f"{path} holds other edges than the stand-in's walk")
    return {"edges": edges, "seconds": 0.0}


# ==================================================================
# Runs
# ==================================================================

def check_corner(name, netlist, lib_dir, workdir, options, bench=None):
    grid = read_grid(name)
    path = pathlib.Path(lib_dir) / f"{MACRO}_{name}.lib"
    if not path.is_file():
        raise MacroCharError(f"{path} is missing")
    folder = pathlib.Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    read_with_opensta(path, folder)
    read_with_yosys(path)
    lookup = lookup_for(path, grid)

    if bench:
        result = read_session(bench, name, netlist, grid)
        where = f"in the decode bench's session ({pathlib.Path(bench) / name})"
    else:
        ports = spice.read_ports(netlist, MACRO, MacroCharError)
        result = characterize.run_job(job(grid), grid, netlist, ports, options, folder)
        where = f"in {result['seconds']:.0f} s"
    lines, misses = compare(result["edges"], lookup)
    header = [f"{name}: {path} read by OpenSTA and Yosys with no warning",
              f"{name}: {len(result['edges'])} edges simulated {where} "
              f"at {grid.centre[0]:g} ns and {grid.centre[1]:g} fF"]
    return header + [f"{name}: {line}" for line in lines], misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agate.macro.standin",
                                     description=f"Reads and re-simulates the committed "
                                                 f"Liberty of {MACRO}.")
    parser.add_argument("--netlist", default=characterize.NETLIST)
    parser.add_argument("--lib-dir", default=LIB_DIR)
    parser.add_argument("--workdir", default=WORK)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--from-bench", metavar="FOLDER",
                        help="take the toggles from the decode bench's sessions, one "
                             "folder a corner under FOLDER (python3 -m agate.macro.session), "
                             "instead of simulating them here")
    args = parser.parse_args(argv)

    try:
        if not args.from_bench and shutil.which("ngspice") is None:
            raise MacroCharError("ngspice is not on the PATH")
        options = common.spice_options(characterize.CONFIG)
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
            jobs = [pool.submit(check_corner, name, args.netlist, args.lib_dir,
                                args.workdir, options, args.from_bench)
                    for name in args.corners]
            results = [job.result() for job in jobs]
    except (MacroCharError, common.CharError) as error:
        print(f"standin: {error}", file=sys.stderr)
        return 1

    misses = 0
    lines = []
    for found, missed in results:
        lines += found
        misses += missed
    lines.append(f"standin: {misses} entries outside {TOLERANCE * 100:g}% or "
                 f"{FLOOR_NS * 1e3:g} ps")
    report = pathlib.Path(args.workdir) / "report.txt"
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
