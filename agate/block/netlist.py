# ------------------------------------------------------------------
# netlist.py    structural Verilog of the routed block
# ------------------------------------------------------------------

import argparse
import dataclasses
import pathlib
import re
import sys

from agate.characterizer import common, spice

# ==================================================================
# Settings
# ==================================================================

TOP       = "agate_decoder_6to64"
BLOCK     = "agate_block"
CELLS     = "char/cells.toml"
SUPPLIES  = ("VPWR", "VGND", "VPB", "VNB")
OUTPUT    = "Y"

LIBRARIES = ("agate", "hd")


class BlockError(Exception):
    pass


# ==================================================================
# SPICE netlist
# ==================================================================

@dataclasses.dataclass
class Subcircuit:
    name:      str
    ports:     list
    instances: list          # (name, nodes, subcircuit)
    pins:      dict          # port name to I, O or B from *.PININFO


def read_netlist(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BlockError(f"netlist {path} is missing")

    subcircuits = {}
    current = None
    for line in spice.logical_lines(path.read_text(errors="replace")):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise BlockError(f"{path}: .subckt with no name")
            if current is not None:
                raise BlockError(f"{path}: .subckt {words[1]} inside {current.name}")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word],
                                 [], {})
        elif keyword == ".ends":
            if current is None:
                raise BlockError(f"{path}: .ends with no .subckt")
            if current.name in subcircuits:
                raise BlockError(f"{path}: subcircuit {current.name} defined twice")
            subcircuits[current.name] = current
            current = None
        elif current is None:
            continue
        elif line.startswith("*.PININFO"):
            for entry in words[1:]:
                name, _, kind = entry.rpartition(":")
                current.pins[name] = kind
        elif keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise BlockError(f"{path}: instance {words[0]} has no subcircuit")
            current.instances.append((words[0], nodes[:-1], nodes[-1]))
        elif keyword[0] in "*$":
            continue
        else:
            raise BlockError(f"{path}: unexpected line in {current.name}: {line.strip()}")
    if current is not None:
        raise BlockError(f"{path}: subcircuit {current.name} has no .ends")
    return subcircuits


# ==================================================================
# Flattening
# ==================================================================

@dataclasses.dataclass(frozen=True)
class Leaf:
    name:  str
    cell:  str
    pins:  tuple     # (pin, net) of signal pins, in port order


def legal(name):
    # Hierarchical SPICE names as plain Verilog identifiers
    return re.sub(r"\[(\d+)\]", r"_\1", name).replace("/", "_")


def local_net(path, net):
    match = re.fullmatch(r"(.*)\[(\d+)\]", net)
    if match:
        return f"{legal(path + '_' + match.group(1))}[{match.group(2)}]"
    return legal(f"{path}_{net}")


def flatten(subcircuits, top, leaves):
    if top not in subcircuits:
        raise BlockError(f"the netlist has no subcircuit {top}")
    found = []

    def walk(circuit, path, mapping):
        for instance, nodes, cell in circuit.instances:
            if cell not in subcircuits:
                raise BlockError(f"{instance} in {circuit.name} is a {cell}, "
                                 "which the netlist does not define")
            child = subcircuits[cell]
            if len(nodes) != len(child.ports):
                raise BlockError(f"{instance} in {circuit.name} has {len(nodes)} nodes "
                                 f"for the {len(child.ports)} ports of {cell}")
            inner = f"{path}_{instance}" if path else instance
            if path:
                nets = [mapping[node] if node in mapping else local_net(path, node)
                        for node in nodes]
            else:
                nets = list(nodes)
            if cell in leaves:
                pins = tuple((port, net) for port, net in zip(child.ports, nets)
                             if port not in SUPPLIES)
                # A signal pin on a supply would read as a floating wire
                tied = [port for port, net in pins if net in SUPPLIES]
                if tied:
                    raise BlockError(f"{legal(inner)} ({cell}) has {tied[0]} on a supply, "
                                     "which the block netlist cannot carry")
                found.append(Leaf(legal(inner), cell, pins))
            else:
                walk(child, inner, dict(zip(child.ports, nets)))

    walk(subcircuits[top], "", {})

    names = [leaf.name for leaf in found]
    if len(set(names)) != len(names):
        raise BlockError("two instances flatten to one name")
    return found


# ==================================================================
# Verilog
# ==================================================================

def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def bus_of(net):
    match = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    return (match.group(1), int(match.group(2))) if match else (net, None)


def declarations(nets):
    buses, scalars = {}, set()
    for net in nets:
        base, index = bus_of(net)
        if index is None:
            scalars.add(base)
        else:
            buses.setdefault(base, set()).add(index)
    clash = scalars & set(buses)
    if clash:
        raise BlockError(f"{sorted(clash)[0]} is both a bus and a single net")
    return buses, scalars


def cell_pins(cells_table, library="agate"):
    # Input pins of each logic cell, and the name it is placed under
    try:
        cells, _ = common.read_cells(cells_table)
    except common.CharError as error:
        raise BlockError(f"cell table {error}")
    pins, placed = {}, {}
    for name, cell in cells.items():
        if not cell.function:
            continue
        pins[name] = sorted(cell.inputs)
        placed[name] = name
        if library == "hd":
            if not cell.hd:
                raise BlockError(f"{cells_table}: {name} names no hd cell")
            placed[name] = cell.kit_name
    if not pins:
        raise BlockError(f"{cells_table} names no cell with a function")
    return pins, placed


def spares(leaves, row_cells):
    used = {leaf.cell for leaf in leaves}
    extra = []
    for cell, inputs in row_cells.items():
        if cell in used:
            continue
        pins = tuple((pin, f"spare_{cell}_{pin}") for pin in inputs + [OUTPUT])
        extra.append(Leaf(f"spare_{cell}", cell, pins))
    return extra


def write_verilog(top, leaves, extra, placed, source):
    port_nets = []
    for port in top.ports:
        if port not in SUPPLIES:
            port_nets.append(port)
    for leaf in extra:
        port_nets += [net for _, net in leaf.pins]

    kinds = {entry.split("[")[0]: kind for entry, kind in top.pins.items()}
    directions = {}
    for port in top.ports:
        if port in SUPPLIES:
            continue
        base = bus_of(port)[0]
        if kinds.get(base) not in ("I", "O"):
            raise BlockError(f"port {port} of {top.name} has no input or output direction")
        directions[base] = "input" if kinds[base] == "I" else "output"
    for leaf in extra:
        for pin, net in leaf.pins:
            directions[net] = "output" if pin == OUTPUT else "input"

    port_buses, port_scalars = declarations(port_nets)
    every = {net for leaf in leaves + extra for _, net in leaf.pins}
    clash = {leaf.name for leaf in leaves + extra} & {bus_of(net)[0] for net in every}
    if clash:
        raise BlockError(f"{sorted(clash)[0]} names both an instance and a net")
    wire_buses, wire_scalars = declarations(every - set(port_nets))
    wire_buses = {base: indices for base, indices in wire_buses.items()
                  if base not in port_buses}

    names = list(dict.fromkeys(bus_of(net)[0] for net in port_nets))
    lines = [f"// Generated by agate.block.netlist from {source}; rebuild with make block",
             f"// {BLOCK}: the decoder {top.name} and one instance of every row",
             "// cell it does not use, for placement and routing",
             "",
             f"module {BLOCK} ({', '.join(names)});",
             ""]
    for name in names:
        if name in port_buses:
            indices = port_buses[name]
            lines.append(f"    {directions[name]:<6} {f'[{max(indices)}:{min(indices)}]':<7} {name};")
        else:
            lines.append(f"    {directions[name]:<6} {'':<7} {name};")
    lines.append("")
    for base in sorted(wire_buses, key=natural):
        indices = wire_buses[base]
        lines.append(f"    wire   {f'[{max(indices)}:{min(indices)}]':<7} {base};")
    for name in sorted(wire_scalars, key=natural):
        lines.append(f"    wire   {'':<7} {name};")
    lines.append("")
    for leaf in leaves + extra:
        pins = ", ".join(f".{pin}({net})" for pin, net in leaf.pins)
        lines.append(f"    {placed[leaf.cell]} {leaf.name} ({pins});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


# ==================================================================
# Command line
# ==================================================================

def convert(netlist, library="agate", cells_table=CELLS, top=TOP):
    if library not in LIBRARIES:
        raise BlockError(f"unknown library {library} (known: {', '.join(LIBRARIES)})")
    row_cells, placed = cell_pins(cells_table, library)
    subcircuits = read_netlist(netlist)
    leaves = flatten(subcircuits, top, set(row_cells))
    if not leaves:
        raise BlockError(f"{top} holds no cell of {cells_table}")
    for leaf in leaves:
        expected = set(row_cells[leaf.cell] + [OUTPUT])
        if {pin for pin, _ in leaf.pins} != expected:
            raise BlockError(f"{leaf.name} ({leaf.cell}) has pins "
                             f"{' '.join(pin for pin, _ in leaf.pins)}, expected "
                             f"{' '.join(sorted(expected))}")
    return write_verilog(subcircuits[top], leaves, spares(leaves, row_cells),
                         placed, netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m agate.block.netlist",
        description=f"Writes {BLOCK}, the flat Verilog of the decoder from its "
                    "schematic netlist, with one instance of each unused row cell.")
    parser.add_argument("netlist", help="xschem netlist of the decoder")
    parser.add_argument("--library", default="agate", choices=sorted(LIBRARIES),
                        help="cells to map to (default agate)")
    parser.add_argument("--output", required=True, help="Verilog file to write")
    args = parser.parse_args(argv)

    try:
        text = convert(args.netlist, args.library)
    except BlockError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
