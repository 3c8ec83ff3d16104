# ------------------------------------------------------------------
# decode.py    exhaustive decode bench of the row decoder
# ------------------------------------------------------------------

import argparse
import bisect
import concurrent.futures
import dataclasses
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

MACRO          = "agate_decoder_6to64"
ADDRESS_BITS   = 6
GROUP_BITS     = 3      # address bits of one predecoder
ROWS           = 1 << ADDRESS_BITS
MODEL          = "verilog/agate_decoder_6to64.v"
CORNERS        = "char/corners.toml"
CONFIG         = "signoff/library.toml"
WORK           = "build/decode"

HIGH_LIMIT     = 0.9    # fraction of VDD, lowest passing high level
LOW_LIMIT      = 0.1    # fraction of VDD, highest passing low level
MIDPOINT       = 0.5    # fraction of VDD, delay and edge threshold
LOAD_FF        = 20     # on every wordline
WINDOW_SETTLES = 100    # window length in settle_ns of the corner
SETTLE_WINDOWS = 1      # windows before the first judged state, not judged
STEPS          = 100    # largest time step, per window
NUMERICS       = "klu"  # solver and error control beside the configured options


class DecodeError(Exception):
    pass


def port_names():
    return ([f"addr[{bit}]" for bit in range(ADDRESS_BITS - 1, -1, -1)]
            + ["en_n"]
            + [f"wl_n[{row}]" for row in range(ROWS - 1, -1, -1)]
            + ["VPWR", "VGND"])


def node(port):
    # ngspice reads a bracket in a vector name as an index
    return re.sub(r"\[(\d+)\]", r"_\1", port).lower()


# ==================================================================
# Corner and timing
# ==================================================================

def read_corner(name, table=CORNERS):
    try:
        corners = common.read_corners(table)
    except common.CharError as error:
        raise DecodeError(str(error))
    if name not in corners:
        raise DecodeError(f"{table} has no corner {name} "
                          f"(known: {', '.join(corners)})")
    return corners[name]


@dataclasses.dataclass(frozen=True)
class Timing:
    window: float   # s, from one input event to the next
    ramp:   float   # s, 0% to 100% of an input edge
    setup:  float   # s, from an address change to the next en_n fall
    steps:  int = STEPS
    numerics: str = NUMERICS

    @property
    def step(self):
        return self.window / self.steps


def timing_for(corner, setup_ns=None, steps=STEPS, numerics=NUMERICS):
    window = WINDOW_SETTLES * corner.settle_ns * 1e-9
    # Liberty slews are 20% to 80%, so the full ramp is 1/0.6 of one
    ramp = corner.verilog_slew_ns * 1e-9 / 0.6
    setup = window / 2 if setup_ns is None else setup_ns * 1e-9
    if not -(window - ramp) < setup < window - ramp:
        raise DecodeError(f"setup of {setup * 1e9:g} ns does not fit a window "
                          f"of {window * 1e9:g} ns")
    if not (isinstance(steps, int) and steps > 0):
        raise DecodeError(f"steps a window must be a positive whole number, not {steps}")
    if not re.fullmatch(r"(\s*[a-z]+(=[a-z0-9.+-]+)?)*\s*", numerics):
        raise DecodeError(f"numerics must be ngspice option words, not '{numerics}'")
    return Timing(window, ramp, setup, steps, numerics.strip())


# ==================================================================
# Schedule
# ==================================================================

# The inputs hold the walk's first state for SETTLE_WINDOWS windows
# before it is first judged. ngspice reaches the operating point of the
# extracted macro at the -40 C skew corners only through its transient-op
# fallback, which can leave wordlines anywhere, so the walk never starts
# from that point.
#
# Each address takes two windows. en_n falls at the start of the first.
# It rises at the start of the second, and the address moves on to the
# next one setup before the second window ends. Each state is judged
# once it has settled, just before the next input event. A wordline that
# is high in the judged states on both sides of an input event must stay
# above the high bound in between, so a row that pulses while it is not
# addressed fails.

@dataclasses.dataclass(frozen=True)
class State:
    address:  int
    enable_n: int
    time:     float   # s, when it is judged


@dataclasses.dataclass(frozen=True)
class Window:
    start:   float
    end:     float
    edge:    str            # "fall" or "rise" of en_n at the start
    address: int            # held from the start
    states:  tuple          # indices into the state list, in order
    change:  float = None   # s, address change inside the window


def circuit(bits):
    # A closed walk that flips every bit of every value in both directions
    # (Hierholzer's algorithm on the directed hypercube), from 0 back to 0
    unused = {value: list(range(bits)) for value in range(1 << bits)}
    stack, walk = [0], []
    while stack:
        value = stack[-1]
        if unused[value]:
            stack.append(value ^ (1 << unused[value].pop(0)))
        else:
            walk.append(stack.pop())
    return walk[::-1]


def default_walk():
    # Both predecoder groups step through their circuits together, so that
    # every NAND3 pull-up is the only one to turn on in some address change.
    # The lower group is shifted along its circuit by the lag that reaches
    # the most distinct addresses, and the addresses left over follow in order.
    loop = circuit(GROUP_BITS)
    turn = len(loop) - 1

    def walk_at(lag):
        return [(loop[step] << GROUP_BITS) | loop[(step + lag) % turn]
                for step in range(turn + 1)]

    walk = max((walk_at(lag) for lag in range(turn)), key=lambda walk: len(set(walk)))
    return walk + [address for address in range(ROWS) if address not in walk]


def schedule(addresses, timing):
    if not addresses:
        raise DecodeError("no addresses to walk")
    for address in addresses:
        if not 0 <= address < ROWS:
            raise DecodeError(f"address {address} is outside 0 to {ROWS - 1}")

    first = SETTLE_WINDOWS * timing.window
    states = [State(addresses[0], 1, first)]
    windows = []
    early = timing.setup >= 0
    for index, address in enumerate(addresses):
        start = first + 2 * index * timing.window
        middle = start + timing.window
        end = middle + timing.window
        following = addresses[(index + 1) % len(addresses)]

        # A negative setup moves the address after en_n has fallen
        late = None if early or index == 0 else start - timing.setup
        states.append(State(address, 0, middle))
        windows.append(Window(start, middle, "fall", address,
                              (len(states) - 2, len(states) - 1), late))

        if early:
            change = end - timing.setup
            states.append(State(address, 1, change))
            states.append(State(following, 1, end))
            windows.append(Window(middle, end, "rise", address,
                                  (len(states) - 3, len(states) - 2,
                                   len(states) - 1), change))
        else:
            states.append(State(address, 1, end))
            windows.append(Window(middle, end, "rise", address,
                                  (len(states) - 2, len(states) - 1)))
    return states, windows


def waveforms(states, windows, timing, vdd):
    # Address bits and en_n as piecewise-linear sources
    levels = {f"addr_{bit}": [(0.0, vdd * ((states[0].address >> bit) & 1))]
              for bit in range(ADDRESS_BITS)}
    levels["en_n"] = [(0.0, vdd)]

    def move(name, when, volts):
        points = levels[name]
        if points[-1][1] != volts:
            points.append((when, points[-1][1]))
            points.append((when + timing.ramp, volts))

    for window in windows:
        move("en_n", window.start, 0.0 if window.edge == "fall" else vdd)
        if window.change is not None:
            following = states[window.states[-1]].address
            for bit in range(ADDRESS_BITS):
                move(f"addr_{bit}", window.change, vdd * ((following >> bit) & 1))
    return levels


# ==================================================================
# Verilog model
# ==================================================================

def expected_rows(states, model, workdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise DecodeError(f"{tool} is not on the PATH")
    model = pathlib.Path(model)
    if not model.is_file():
        raise DecodeError(f"Verilog model {model} is missing")

    lines = ["`timescale 1ns/1ps",
             "module decode_expected;",
             f"    reg  [{ADDRESS_BITS - 1}:0] addr;",
             "    reg        en_n;",
             f"    wire [{ROWS - 1}:0] wl_n;",
             f"    {MACRO} dut (.addr(addr), .en_n(en_n), .wl_n(wl_n));",
             "    initial begin"]
    for state in states:
        lines.append(f"        addr = {ADDRESS_BITS}'d{state.address}; "
                     f"en_n = 1'b{state.enable_n}; #1 $display(\"wl_n %b\", wl_n);")
    lines += ["        $finish;", "    end", "endmodule", ""]

    bench = workdir / "expected.v"
    bench.write_text("\n".join(lines))
    program = workdir / "expected.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(bench),
                            str(model.resolve())],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if built.returncode != 0:
        raise DecodeError(f"iverilog failed on {model}: {built.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise DecodeError(f"vvp failed: {done.stderr.strip()}")
    return parse_expected(done.stdout, len(states))


def parse_expected(text, count):
    rows = []
    for line in text.splitlines():
        if not line.startswith("wl_n "):
            continue
        bits = line.split()[1]
        if len(bits) != ROWS or set(bits) - {"0", "1"}:
            raise DecodeError(f"Verilog model gave wl_n {bits}")
        # Printed MSB first, so row k is the k-th character from the right
        rows.append(tuple(int(bit) for bit in reversed(bits)))
    if len(rows) != count:
        raise DecodeError(f"Verilog model printed {len(rows)} vectors, "
                          f"expected {count}")
    return rows


# ==================================================================
# Deck
# ==================================================================

def read_ports(netlist):
    ports = spice.read_ports(netlist, MACRO, DecodeError)
    if sorted(ports) != sorted(port_names()):
        missing = sorted(set(port_names()) - set(ports))
        extra = sorted(set(ports) - set(port_names()))
        raise DecodeError(f"{MACRO} in {netlist} does not have the macro's ports "
                          f"(missing: {' '.join(missing) or 'none'}, "
                          f"extra: {' '.join(extra) or 'none'})")
    return ports


def header_lines(corner, header):
    if header:
        return [f'.include "{pathlib.Path(header).resolve()}"']
    lines = spice.model_lines(corner.process, DecodeError) + [f".temp {corner.temp:g}"]
    options = spice_options()
    if options:
        lines.append(f".option {options}")
    return lines


def spice_options(config=CONFIG):
    try:
        return common.spice_options(config)
    except common.CharError as error:
        raise DecodeError(str(error))


def load_name(row):
    return f"Cload_{row}"


def pwl(points):
    return " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points)


def write_deck(path, netlist, ports, corner, header, states, windows, timing, after=()):
    vdd = corner.vdd
    stop = windows[-1].end
    rows = [f"wl_n_{row}" for row in range(ROWS)]
    inputs = ["en_n"] + [f"addr_{bit}" for bit in range(ADDRESS_BITS)]

    lines = [f"* decode bench of {MACRO} at {corner.name}"]
    lines += header_lines(corner, header)
    if timing.numerics:
        lines.append(f".option {timing.numerics}")
    lines += [f'.include "{pathlib.Path(netlist).resolve()}"',
              "",
              "Xdut " + " ".join(node(port) for port in ports) + f" {MACRO}",
              f"Vvpwr vpwr 0 {vdd:g}",
              "Vvgnd vgnd 0 0"]
    for name, points in waveforms(states, windows, timing, vdd).items():
        lines.append(f"V{name} {name} 0 PWL({pwl(points)})")
    for row in range(ROWS):
        lines.append(f"{load_name(row)} wl_n_{row} 0 {LOAD_FF}f")

    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran {timing.step:.6g} {stop:.9g}",
              "rusage all",
              "wrdata decode.txt " + " ".join(f"v({name})" for name in inputs + rows),
              "echo decode_written",
              *after,
              ".endc",
              ".end",
              ""]
    pathlib.Path(path).write_text("\n".join(lines))
    return inputs + rows


# ==================================================================
# Waveforms
# ==================================================================

FALLBACK = "Transient op started"
TROUBLE  = re.compile(r"^\s*(error|fatal)\b|\baborted\b|\binterrupted\b|"
                      r"too small|no convergence", re.IGNORECASE)


def check_log(text, source):
    for line in text.splitlines():
        if TROUBLE.search(line):
            raise DecodeError(f"{source}: {line.strip()}")
    if "decode_written" not in text:
        raise DecodeError(f"{source}: the waveforms were not written")


def read_waves(path, names, stop):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DecodeError(f"waveform file {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise DecodeError(f"{path} is empty")
    heading = lines[0].split()
    wanted = ["time"] + [f"v({name})" for name in names]
    if heading != wanted:
        raise DecodeError(f"{path}: columns {' '.join(heading[:4])} ... "
                          f"are not the ones written")

    columns = [[] for _ in wanted]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(wanted):
            raise DecodeError(f"{path}:{number}: {len(words)} values, "
                              f"expected {len(wanted)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DecodeError(f"{path}:{number}: unreadable line")
        if not all(math.isfinite(value) for value in values):
            raise DecodeError(f"{path}:{number}: a value is not finite")
        if columns[0] and values[0] < columns[0][-1]:
            raise DecodeError(f"{path}:{number}: time goes backwards")
        for column, value in zip(columns, values):
            column.append(value)

    if len(columns[0]) < 2:
        raise DecodeError(f"{path} holds no transient")
    if not math.isclose(columns[0][-1], stop, rel_tol=1e-6):
        raise DecodeError(f"{path} ends at {columns[0][-1]:g} s, "
                          f"not at the stop time {stop:g} s")
    return columns[0], dict(zip(names, columns[1:]))


def value_at(times, values, when):
    if when <= times[0]:
        return values[0]
    if when >= times[-1]:
        return values[-1]
    high = bisect.bisect_right(times, when)
    low = high - 1
    span = times[high] - times[low]
    if span == 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (when - times[low]) / span


def inside(times, values, start, end):
    # Points strictly inside the span, with the two ends interpolated
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, end)
    return ([start] + times[first:last] + [end],
            [value_at(times, values, start)] + values[first:last]
            + [value_at(times, values, end)])


def crossings(times, values, level, start, end):
    # Times at which the wave passes level, going either way
    found = []
    span_times, span_values = inside(times, values, start, end)
    for index in range(1, len(span_times)):
        before, after = span_values[index - 1], span_values[index]
        if (before - level) * (after - level) < 0 or (after == level != before):
            found.append(span_times[index - 1] + (span_times[index] - span_times[index - 1])
                         * (level - before) / (after - before))
    return found


def extremes(times, values, start, end):
    span_values = inside(times, values, start, end)[1]
    return min(span_values), max(span_values)


# ==================================================================
# Judgement
# ==================================================================

@dataclasses.dataclass(frozen=True)
class Miss:
    kind:   str     # level, pulse or edge
    row:    int
    time:   float   # s, the judged time or the window's start
    detail: str


@dataclasses.dataclass
class Result:
    corner:       str
    states:       int
    combinations: int     # distinct pairs of addr and en_n judged
    misses:       list
    access:       list    # (address, s) from en_n falling to wl_n falling
    release:      list    # (address, s) from en_n rising to wl_n rising
    lowest_high:  float
    highest_low:  float

    @property
    def errors(self):
        return len(self.misses)


def judge(times, waves, states, windows, expected, vdd, corner_name="corner"):
    high, low, middle = HIGH_LIMIT * vdd, LOW_LIMIT * vdd, MIDPOINT * vdd
    misses, access, release = [], [], []
    lowest_high, highest_low = math.inf, -math.inf

    # Settled levels
    for state, rows in zip(states, expected):
        for row, bit in enumerate(rows):
            level = value_at(times, waves[f"wl_n_{row}"], state.time)
            if bit:
                lowest_high = min(lowest_high, level)
                if level < high:
                    misses.append(Miss("level", row, state.time,
                                       f"{level * 1e3:.1f} mV where high is expected "
                                       f"(addr {state.address}, en_n {state.enable_n})"))
            else:
                highest_low = max(highest_low, level)
                if level > low:
                    misses.append(Miss("level", row, state.time,
                                       f"{level * 1e3:.1f} mV where low is expected "
                                       f"(addr {state.address}, en_n {state.enable_n})"))

    # Pulses and edges between each pair of judged states
    enable = waves["en_n"]
    for window in windows:
        edges = crossings(times, enable, middle, window.start, window.end)
        if len(edges) != 1:
            raise DecodeError(f"en_n crosses mid-supply {len(edges)} times in the "
                              f"window from {window.start:g} s")
        trigger = edges[0]
        bounds = ([window.start] + [states[index].time for index in window.states[1:-1]]
                  + [window.end])

        for stretch, (first, second) in enumerate(zip(window.states, window.states[1:])):
            start, end = bounds[stretch], bounds[stretch + 1]
            where = (f"en_n {window.edge}s, addr {window.address}"
                     + (", after the address moves" if stretch else ""))
            for row in range(ROWS):
                before, after = expected[first][row], expected[second][row]
                wave = waves[f"wl_n_{row}"]

                if before == after:
                    least, most = extremes(times, wave, start, end)
                    if before and least < high:
                        misses.append(Miss("pulse", row, start,
                                           f"dips to {least * 1e3:.1f} mV while it "
                                           f"must stay high ({where})"))
                    if not before and most > low:
                        misses.append(Miss("pulse", row, start,
                                           f"rises to {most * 1e3:.1f} mV while it "
                                           f"must stay low ({where})"))
                    continue

                passes = crossings(times, wave, middle, start, end)
                if len(passes) != 1:
                    misses.append(Miss("edge", row, start,
                                       f"crosses mid-supply {len(passes)} times where "
                                       f"one edge is expected ({where})"))
                    continue
                # Delays count only from the en_n edge, in its own stretch
                if stretch == 0 and window.edge == "fall" and before and not after:
                    access.append((window.address, passes[0] - trigger))
                elif stretch == 0 and window.edge == "rise" and after and not before:
                    release.append((window.address, passes[0] - trigger))

    combinations = len({(state.address, state.enable_n) for state in states})
    return Result(corner_name, len(states), combinations, misses, access, release,
                  lowest_high, highest_low)


def slowest(pairs):
    # Ties keep the first, so the pick does not depend on the walk's order
    if not pairs:
        return None
    worst = pairs[0]
    for pair in pairs[1:]:
        if pair[1] > worst[1]:
            worst = pair
    return worst


# ==================================================================
# Runs
# ==================================================================

def run(netlist, corner, workdir, addresses=None, header=None, model=MODEL,
        setup_ns=None, steps=STEPS, numerics=NUMERICS, after=()):
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for stale in ("decode.txt", "decode.log", "report.txt"):
        (workdir / stale).unlink(missing_ok=True)

    ports = read_ports(netlist)
    timing = timing_for(corner, setup_ns, steps, numerics)
    states, windows = schedule(list(addresses or default_walk()), timing)
    expected = expected_rows(states, model, workdir)

    deck = workdir / "decode.sp"
    names = write_deck(deck, netlist, ports, corner, header, states, windows, timing, after)

    if shutil.which("ngspice") is None:
        raise DecodeError("ngspice is not on the PATH")
    log = workdir / "decode.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", "-n", "-D", "ngbehavior=hsa", deck.name],
                              cwd=workdir, stdin=subprocess.DEVNULL,
                              stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    check_log(text, str(log))
    if done.returncode != 0:
        raise DecodeError(f"{log}: ngspice exited with {done.returncode}")

    times, waves = read_waves(workdir / "decode.txt", names, windows[-1].end)
    result = judge(times, waves, states, windows, expected, corner.vdd, corner.name)
    (workdir / "report.txt").write_text(report(result, timing, FALLBACK in text))
    return result


# ==================================================================
# Reports
# ==================================================================

def report(result, timing, fallback=False):
    lines = [f"decode of {MACRO} at {result.corner}, generated by agate.macro.decode",
             f"{result.states} judged states, window {timing.window * 1e9:g} ns, "
             f"setup {timing.setup * 1e9:g} ns, {LOAD_FF} fF on every wordline",
             f"largest time step {timing.step * 1e9:g} ns (window / {timing.steps}), "
             f"options {timing.numerics or 'as configured'}",
             f"first state held {SETTLE_WINDOWS * timing.window * 1e9:g} ns before "
             "it is judged, not judged in that time",
             "operating point " + ("from ngspice's transient-op fallback" if fallback
                                   else "converged"),
             f"errors {result.errors}"]
    for miss in result.misses:
        lines.append(f"{miss.kind:<6} wl_n[{miss.row}] at {miss.time * 1e9:.1f} ns: "
                     f"{miss.detail}")
    return "\n".join(lines) + "\n"


def figures(result):
    kinds = {kind: sum(miss.kind == kind for miss in result.misses)
             for kind in ("level", "pulse", "edge")}
    lines = [f"errors = {result.errors}",
             f"level_errors = {kinds['level']}",
             f"pulse_errors = {kinds['pulse']}",
             f"edge_errors = {kinds['edge']}",
             f"states = {result.states}",
             f"combinations = {result.combinations}"]
    access = slowest(result.access)
    release = slowest(result.release)
    if access:
        lines.append(f"access_ns = {access[1] * 1e9:.6g}")
    if release:
        lines.append(f"release_ns = {release[1] * 1e9:.6g}")
    if math.isfinite(result.lowest_high):
        lines.append(f"lowest_high_mv = {result.lowest_high * 1e3:.4f}")
    if math.isfinite(result.highest_low):
        lines.append(f"highest_low_mv = {result.highest_low * 1e3:.4f}")
    return "\n".join(lines)


def summary(result):
    access = slowest(result.access)
    release = slowest(result.release)
    text = (f"decode {result.corner}: {result.errors} errors over {result.states} states "
            f"({result.combinations} combinations of addr and en_n)")
    if access:
        text += f", access {access[1] * 1e9:.4g} ns (addr {access[0]})"
    if release:
        text += f", release {release[1] * 1e9:.4g} ns (addr {release[0]})"
    return text


# ==================================================================
# Command line
# ==================================================================

def parse_addresses(text):
    if text is None:
        return None
    try:
        return tuple(int(word) for word in text.split(","))
    except ValueError:
        raise DecodeError(f"--addresses takes numbers separated by commas, not {text}")


def main(argv=None, companion=None, prog="python3 -m agate.macro.decode"):
    # A companion adds its own transients to each corner's session, after
    # the walk, and reads them back from the session's log
    parser = argparse.ArgumentParser(
        prog=prog,
        description=f"Walks every address of {MACRO} with en_n low and high, and "
                    "compares each wordline with the Verilog model.")
    parser.add_argument("--netlist", help="netlist of the macro "
                        "(default $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", nargs="+",
                        help=f"corners of {CORNERS} (default $SIGNOFF_CORNER)")
    parser.add_argument("--workdir", help="work folder (default $SIGNOFF_DIR, "
                        f"else {WORK}/NETLIST/CORNER)")
    parser.add_argument("--addresses", help="addresses to walk, in order "
                        "(default every single-bit change of each predecoder "
                        "group, then the addresses not yet reached)")
    parser.add_argument("--setup-ns", type=float,
                        help="time from an address change to en_n falling "
                             "(default half a window)")
    parser.add_argument("--steps", type=int, default=STEPS,
                        help=f"largest time step as a fraction of the window "
                             f"(default {STEPS}, for window / {STEPS})")
    parser.add_argument("--numerics", default=NUMERICS,
                        help="ngspice options of the solver and error control, added "
                             f"to the configured ones (default '{NUMERICS}')")
    parser.add_argument("--model", default=MODEL,
                        help=f"Verilog model (default {MODEL})")
    args = parser.parse_args(argv)

    try:
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise DecodeError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        names = args.corner or ([os.environ["SIGNOFF_CORNER"]]
                                if os.environ.get("SIGNOFF_CORNER") else None)
        if not names:
            raise DecodeError("no corner: give --corner or set SIGNOFF_CORNER")
        corners = [read_corner(name) for name in names]
        addresses = parse_addresses(args.addresses)

        # Under signoff its own header carries the models, options and temperature
        header = os.environ.get("SIGNOFF_HEADER") if not args.corner else None
        if header:
            vdd = float(os.environ.get("SIGNOFF_VDD", corners[0].vdd))
            corners = [dataclasses.replace(corners[0], vdd=vdd)]

        def folder(corner):
            if args.workdir:
                base = pathlib.Path(args.workdir)
                return base if len(corners) == 1 else base / corner.name
            if os.environ.get("SIGNOFF_DIR") and header:
                return pathlib.Path(os.environ["SIGNOFF_DIR"])
            return pathlib.Path(WORK) / pathlib.Path(netlist).stem / corner.name

        def session(corner):
            after = companion.lines(corner, folder(corner)) if companion else ()
            result = run(netlist, corner, folder(corner), addresses, header, args.model,
                         args.setup_ns, args.steps, args.numerics, after)
            if companion:
                companion.finish(corner, netlist, folder(corner))
            return result

        with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
            jobs = [pool.submit(session, corner) for corner in corners]
            results = [job.result() for job in jobs]
    except DecodeError as error:
        print(f"decode: {error}", file=sys.stderr)
        return 1

    for result in results:
        print(summary(result), file=sys.stderr)
    if len(results) == 1:
        print(figures(results[0]))
    else:
        for result in results:
            for line in figures(result).splitlines():
                print(f"{result.corner}.{line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
