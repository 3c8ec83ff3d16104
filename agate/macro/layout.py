# ------------------------------------------------------------------
# layout.py    tiled layout of the row decoder as Magic Tcl
# ------------------------------------------------------------------

import argparse
import dataclasses
import itertools
import pathlib
import sys

GENERATOR = "agate.macro"
LEAVES    = ("agate_tap_1", "agate_inv_1", "agate_inv_4", "agate_nand3_1",
             "agate_nor3_1", "agate_fill_1", "agate_fill_2", "agate_fill_4")

# Address widths the floorplan below is drawn for. A 7-bit decoder
# splits its address 3, 2 and 2 and merges the enable into a
# predecoder, so it needs its own predecoder rows.
SUPPORTED_BITS = (6, 6)

# ==================================================================
# Template, in nm
# ==================================================================

SITE        = 460
HEIGHT      = 2380
SITES       = 17
WIDTH       = SITES * SITE
LINES       = 20
FIRST_LINE  = 680
LINE_PITCH  = 340
WIRE        = 140
SPACE       = 140
TRACKS      = (510, 680, 850, 1020, 1190, 1360, 1530, 1700, 1870)    # met1 runs, row-local

# Choices tried in one row before the row is given up
SEARCH_LIMIT = 200000

# Contacts and the metal they need around them
MCON        = 170
MCON_PAD    = (290, 230)
VIA         = 260
VIA_PAD_M1  = (320, 260)
VIA_PAD_M2  = (260, 320)
# Straps are 0.28 um wide so that a via2 above lands on them
VGND_STRAP  = (130, 410)
VPWR_STRAP  = (WIDTH - 410, WIDTH - 130)
PIN_LENGTH  = 500

# Magic writes the leaves here and the macro's Tcl loads them from here
MAG_DIR     = "build/mag"


class LayoutError(Exception):
    pass


def line_x(track):
    return FIRST_LINE + LINE_PITCH * track


def um(value):
    return f"{value / 1000:.3f}"


# ==================================================================
# Leaf abstracts
# ==================================================================

@dataclasses.dataclass
class Leaf:
    name:  str
    width: int
    pins:  dict    # pin -> [(layer, x1, y1, x2, y2)] in nm


def nanometres(text, path):
    try:
        return int(round(float(text) * 1000))
    except ValueError:
        raise LayoutError(f"{path}: {text!r} is not a number") from None


def read_lef(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"leaf LEF {path} is missing; run make lef first")
    leaf = None
    pin = layer = None
    ended = False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "MACRO":
            leaf = Leaf(words[1], 0, {})
        elif leaf is None:
            continue
        elif key == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise LayoutError(f"{path}:{number}: SIZE line does not parse")
            leaf.width = nanometres(words[1], path)
            if nanometres(words[3], path) != HEIGHT:
                raise LayoutError(f"{path}:{number}: {leaf.name} is not {HEIGHT / 1000} um high")
        elif key == "PIN":
            pin = words[1]
            leaf.pins[pin] = []
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT" and pin is not None:
            if len(words) != 5:
                raise LayoutError(f"{path}:{number}: RECT line does not parse")
            leaf.pins[pin].append((layer, *(nanometres(word, path) for word in words[1:])))
        elif key == "END" and len(words) > 1 and words[1] == pin:
            pin = None
        elif key == "END" and len(words) > 1 and words[1] == leaf.name:
            ended = True
    if leaf is None or leaf.width <= 0 or leaf.width % SITE:
        raise LayoutError(f"{path}: no MACRO with a whole number of sites")
    if not ended:
        raise LayoutError(f"{path}: MACRO {leaf.name} has no END; the file is cut short")
    return leaf


def read_leaves(lef_dir, mag_dir=None):
    mag_dir = MAG_DIR if mag_dir is None else mag_dir
    leaves = {}
    for name in LEAVES:
        leaves[name] = read_lef(pathlib.Path(lef_dir) / f"{name}.lef")
        if leaves[name].name != name:
            raise LayoutError(f"{lef_dir}/{name}.lef holds {leaves[name].name}")
        layout = pathlib.Path(mag_dir) / f"{name}.mag"
        if not layout.is_file():
            raise LayoutError(f"leaf layout {layout} is missing; run make layouts first")
    return leaves


# ==================================================================
# Shapes
# ==================================================================

@dataclasses.dataclass(frozen=True)
class Shape:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int
    net: str


def box(layer, x, y, size, net):
    # Rectangle of size (width, height) centred on (x, y)
    half_x, half_y = size[0] // 2, size[1] // 2
    return Shape(layer, x - half_x, y - half_y, x + half_x, y + half_y, net)


def too_close(first, second):
    # Magic's spacing rules check corners as squares, so two shapes
    # closer than the space in both directions are a violation
    gap_x = max(first.x1, second.x1) - min(first.x2, second.x2)
    gap_y = max(first.y1, second.y1) - min(first.y2, second.y2)
    return gap_x < SPACE and gap_y < SPACE


# ==================================================================
# Instances and pins
# ==================================================================

@dataclasses.dataclass
class Instance:
    name:   str
    cell:   str
    site:   int
    mirror: bool = False

    def x(self):
        return self.site * SITE


def pin_rects(leaves, instance, pin, layer="li1"):
    # The pin's rectangles in row-local unflipped coordinates
    leaf = leaves[instance.cell]
    if pin not in leaf.pins:
        raise LayoutError(f"{instance.cell} has no pin {pin}")
    rects = []
    for shape_layer, x1, y1, x2, y2 in leaf.pins[pin]:
        if shape_layer != layer:
            continue
        if instance.mirror:
            x1, x2 = leaf.width - x2, leaf.width - x1
        rects.append((instance.x() + x1, y1, instance.x() + x2, y2))
    if not rects:
        raise LayoutError(f"{instance.cell} pin {pin} has no {layer} shape")
    return rects


# ==================================================================
# Connections
# ==================================================================

@dataclasses.dataclass
class Connection:
    net:     str
    pin:     list          # li1 rectangles of the pin
    targets: list          # line x positions to via down to, or "left"/"right"
    tracks:  tuple = TRACKS
    contacts: tuple = None  # fixed (x, y) of the mcon, else searched


def inside_pin(connection, point):
    x, y = point
    half = MCON // 2
    return any(x1 <= x - half and x + half <= x2 and y1 <= y - half and y + half <= y2
               for x1, y1, x2, y2 in connection.pin)


def contact_points(connection, track):
    if connection.contacts is not None:
        # A fixed contact must still land on the leaf's pin as drawn
        for point in connection.contacts:
            if not inside_pin(connection, point):
                raise LayoutError(f"net {connection.net}: the contact at ({um(point[0])}, "
                                  f"{um(point[1])}) is off its pin; has the leaf changed?")
        return list(connection.contacts)
    points = []
    half = MCON // 2
    for x1, y1, x2, y2 in connection.pin:
        if x2 - x1 < MCON or y2 - y1 < MCON:
            continue
        y = min(max(track, y1 + half), y2 - half)
        y = y - y % 5
        for x in sorted({x1 + half, (x1 + x2) // 2 // 5 * 5, x2 - half}):
            points.append((x, y))
    return points


def route(connection, track, point):
    # mcon on the pin, a jog to the track, the run, and a via per line.
    # Wires overlap by half their width at every bend, and a via near
    # the contact shares one rectangle with it, so no notch is left.
    x, y = point
    net = connection.net
    half = WIRE // 2
    pad = box("metal1", x, y, MCON_PAD, net)
    shapes = [box("mcon", x, y, (MCON, MCON), net), pad]
    ends = [x]
    vias = []
    for target in connection.targets:
        if target == "left":
            ends.append(0)
        elif target == "right":
            ends.append(WIDTH)
        else:
            ends.append(target)
            vias.append(target)
    far = [end for end in ends[1:] if end not in vias
           or not too_close(pad, box("metal1", end, track, VIA_PAD_M1, net))]
    if far:
        if y != track:
            low, high = sorted((y, track))
            shapes.append(Shape("metal1", x - half, low - (half if low == track else 0),
                                x + half, high + (half if high == track else 0), net))
        left, right = min([x] + far), max([x] + far)
        shapes.append(Shape("metal1", left - (half if left == x else 0), track - half,
                            right + (half if right == x else 0), track + half, net))
    for via in vias:
        via_pad = box("metal1", via, track, VIA_PAD_M1, net)
        shapes.append(box("via1", via, track, (VIA, VIA), net))
        shapes.append(via_pad)
        shapes.append(box("metal2", via, track, VIA_PAD_M2, net))
        if via not in far:
            shapes.append(Shape("metal1", min(pad.x1, via_pad.x1), min(pad.y1, via_pad.y1),
                                max(pad.x2, via_pad.x2), max(pad.y2, via_pad.y2), net))
    return shapes, [(via, track) for via in vias]


def clash(shapes, placed):
    for shape in shapes:
        if shape.layer not in ("metal1", "metal2"):
            continue
        for other in placed:
            if other.layer == shape.layer and other.net != shape.net and too_close(shape, other):
                return True
    return False


def solve_row(connections, fixed, order_rule):
    # Depth-first choice of a met1 track and contact for every
    # connection, fewest choices first
    options = []
    for connection in connections:
        choices = []
        for track in connection.tracks:
            for point in contact_points(connection, track):
                choices.append(route(connection, track, point))
        if not choices:
            raise LayoutError(f"net {connection.net}: its pin has no room for a contact")
        options.append(choices)
    order = sorted(range(len(connections)), key=lambda index: len(options[index]))
    chosen = {}
    tried = [0]

    def place(depth, placed, vias):
        if depth == len(order):
            return True
        index = order[depth]
        for shapes, new_vias in options[index]:
            tried[0] += 1
            if tried[0] > SEARCH_LIMIT:
                raise LayoutError(f"no met1 assignment found in {SEARCH_LIMIT} choices for "
                                  f"the row with {', '.join(c.net for c in connections)}")
            if clash(shapes, placed):
                continue
            if not order_rule(connections[index].net, new_vias, vias):
                continue
            chosen[index] = (shapes, new_vias)
            if place(depth + 1, placed + shapes,
                     vias + [(connections[index].net, via) for via in new_vias]):
                return True
        return False

    if not place(0, list(fixed), []):
        nets = ", ".join(connection.net for connection in connections)
        raise LayoutError(f"no legal met1 assignment for the row with {nets}")
    return [chosen[index] for index in range(len(connections))]


# ==================================================================
# Floorplan
# ==================================================================

# Lines in the array, by track: pa_n[i] on PA_TRACKS[i], pb_n[j] on
# PB_TRACKS[j] and row_en_n[i] on EN_TRACKS[i]. Tracks 9 and 10 lie
# beside the wordline contact, where only a row_en_n pad (two met1
# tracks away) fits. row_en_n[3] and pb_n[5], and row_en_n[2] with
# pb_n[0] and pb_n[1], are neighbours that never serve the same row.
PA_TRACKS = (8, 7, 6, 4, 3, 2, 1, 0)
PB_TRACKS = (19, 17, 16, 15, 14, 11, 12, 13)
EN_TRACKS = (5, 9, 18, 10)


def pa_track(index):
    return PA_TRACKS[index]


def pb_track(index):
    return PB_TRACKS[index]


def en_track(index):
    return EN_TRACKS[index]


# Predecoder columns. Each ends at or below the row where the line
# that takes its track over begins.
COLUMN_TRACKS = {"addr[0]": 13, "addr[1]": 12, "addr[2]": 11,
                 "xpa_a_n[0]": 14, "xpa_a_n[1]": 18, "xpa_a_n[2]": 8,
                 "addr[3]": 17, "addr[4]": 16, "addr[5]": 15,
                 "xpb_a_n[0]": 5, "xpb_a_n[1]": 18, "xpb_a_n[2]": 19}

# en climbs on two tracks, one to each row of enable drivers
EN_COLUMNS = (9, 10)

# One chain a row: NAND3, an inv_1 and the line's inv_4, joined in li1.
# Group a fills the lower eight rows and group b the upper eight, each
# from unit 7 down, so that every complement is made below its first
# use.
CHAIN_ORDER = tuple(("xpa", unit) for unit in range(7, -1, -1)) + \
              tuple(("xpb", unit) for unit in range(7, -1, -1))

# The three sites after a chain: (cell, site, mirrored, role)
SLOTS = {0: ("agate_inv_1", 14, False, ("xpa", 0)),
         1: ("agate_inv_1", 14, False, ("xpa", 1)),
         2: ("agate_inv_1", 14, False, ("xpa", 2)),
         3: ("agate_inv_1", 14, True,  ("xpb", 0)),
         5: ("agate_inv_1", 14, False, ("xpb", 2)),
         6: ("agate_inv_1", 14, True,  "enable"),
         8: ("agate_inv_1", 14, False, ("xpb", 1))}

# The rows under the array: the enable drivers, (site, mirrored, bit,
# en column)
ENABLE_ROWS = (((1, False, 0, 9), (6, False, 1, 9), (11, False, 2, 9)),
               ((6, False, 3, 10),))

CHAIN_JUMPERS = ((2565, 900, 2905, 1100), (3980, 900, 4285, 1100))

FILLS = ("agate_fill_4", "agate_fill_2", "agate_fill_1")


@dataclasses.dataclass
class Row:
    index:       int
    kind:        str
    instances:   list = dataclasses.field(default_factory=list)
    connections: list = dataclasses.field(default_factory=list)
    li:          list = dataclasses.field(default_factory=list)
    met1:        list = dataclasses.field(default_factory=list)

    def flipped(self):
        return self.index % 2 == 1

    def absolute(self, y):
        return self.index * HEIGHT + (HEIGHT - y if self.flipped() else y)


def fill_gaps(row, leaves):
    # Fill every free site after the tap, largest filler first
    used = [False] * SITES
    for instance in row.instances:
        width = leaves[instance.cell].width // SITE
        for site in range(instance.site, instance.site + width):
            if site >= SITES or used[site]:
                raise LayoutError(f"row {row.index}: {instance.name} overlaps or leaves the row")
            used[site] = True
    site = 0
    count = 0
    while site < SITES:
        if used[site]:
            site += 1
            continue
        for cell in FILLS:
            width = leaves[cell].width // SITE
            if site + width <= SITES and not any(used[site:site + width]):
                row.instances.append(Instance(f"fill_{row.index}_{count}", cell, site))
                for covered in range(site, site + width):
                    used[covered] = True
                count += 1
                site += width
                break


def column(net):
    return [line_x(COLUMN_TRACKS[net])]


def address_net(prefix, bit, value):
    # Bit of a unit's code: the true address or its complement
    first = 0 if prefix == "xpa" else 3
    if value:
        return f"addr[{first + bit}]"
    return f"{prefix}_a_n[{bit}]"


def line_of(prefix, unit):
    if prefix == "xpa":
        return f"pa_n[{unit}]", pa_track(unit)
    return f"pb_n[{unit}]", pb_track(unit)


def slot(row, leaves, role_cell):
    cell, site, mirror, role = role_cell
    if role == "enable":
        instance = Instance("xen", cell, site, mirror)
        row.instances.append(instance)
        row.connections.append(Connection("en_n", pin_rects(leaves, instance, "A"), ["right"]))
        row.connections.append(Connection("en", pin_rects(leaves, instance, "Y"),
                                          [line_x(track) for track in EN_COLUMNS]))
    elif isinstance(role, tuple) and role[0] == "en":
        _, bit, track = role
        instance = Instance(f"xenbuf[{bit}]", cell, site, mirror)
        row.instances.append(instance)
        row.connections.append(Connection("en", pin_rects(leaves, instance, "A"), [line_x(track)]))
        row.connections.append(Connection(f"row_en_n[{bit}]", pin_rects(leaves, instance, "Y"),
                                          [line_x(en_track(bit))]))
    else:
        prefix, bit = role
        first = 0 if prefix == "xpa" else 3
        instance = Instance(f"{prefix}_xinv[{bit}]", cell, site, mirror)
        row.instances.append(instance)
        row.connections.append(Connection(f"addr[{first + bit}]", pin_rects(leaves, instance, "A"),
                                          column(f"addr[{first + bit}]")))
        row.connections.append(Connection(f"{prefix}_a_n[{bit}]", pin_rects(leaves, instance, "Y"),
                                          column(f"{prefix}_a_n[{bit}]")))


def chain_rows(leaves):
    rows = []
    for index, (prefix, unit) in enumerate(CHAIN_ORDER):
        row = Row(index, "chain")
        nand = Instance(f"{prefix}_xnand[{unit}]", "agate_nand3_1", 1, True)
        first = Instance(f"{prefix}_xbuf[{unit}]", "agate_inv_1", 6)
        second = Instance(f"{prefix}_xdrv[{unit}]", "agate_inv_4", 9)
        row.instances += [Instance(f"tap_{index}", "agate_tap_1", 0), nand, first, second]
        for bit, pin in enumerate("ABC"):
            net = address_net(prefix, bit, (unit >> bit) & 1)
            row.connections.append(Connection(net, pin_rects(leaves, nand, pin), column(net)))
        line, track = line_of(prefix, unit)
        row.connections.append(Connection(line, pin_rects(leaves, second, "Y"), [line_x(track)]))
        row.li += [jumper(leaves, CHAIN_JUMPERS[0], f"{prefix}_sel_n[{unit}]",
                          (nand, "Y"), (first, "A")),
                   jumper(leaves, CHAIN_JUMPERS[1], f"{prefix}_sel[{unit}]",
                          (first, "Y"), (second, "A"))]
        if index in SLOTS:
            slot(row, leaves, SLOTS[index])
        rows.append(row)
    return rows


def enable_rows(leaves, first_row):
    rows = []
    for position, placement in enumerate(ENABLE_ROWS):
        index = first_row + position
        row = Row(index, "enable")
        row.instances.append(Instance(f"tap_{index}", "agate_tap_1", 0))
        for site, mirror, bit, track in placement:
            slot(row, leaves, ("agate_inv_4", site, mirror, ("en", bit, track)))
        rows.append(row)
    return rows


# Row k of the array: tap, NOR3 mirrored, INV x4 and fill. The NOR3's
# Y meets the INV x4's A in li1, and each input takes its own met1
# track, A through a jog to the track the row leaves free.
ARRAY_CONTACTS = {"A": ((690, 1190), 1870), "B": ((1355, 1190), 1190),
                  "C": ((2070, 850), 850), "wl": ((3870, 1530), 1530)}
ROW_JUMPERS = ((2155, 1445, 2705, 1615), (2535, 1195, 2705, 1615))


def touches(first, second):
    # Overlapping or abutting along an edge, not only at a corner
    along_x = min(first[2], second[2]) - max(first[0], second[0])
    along_y = min(first[3], second[3]) - max(first[1], second[1])
    return (along_x > 0 and along_y >= 0) or (along_x >= 0 and along_y > 0)


def jumper(leaves, rectangle, net, *ends):
    # An li1 join drawn by the macro must still touch both pins it joins
    for instance, pin in ends:
        if not any(touches(rectangle, rect) for rect in pin_rects(leaves, instance, pin)):
            raise LayoutError(f"the li1 join of {net} misses {instance.cell} pin {pin}; "
                              "has the leaf changed?")
    return Shape("li", *rectangle, net)


def array_rows(leaves, first_row, rows):
    result = []
    for k in range(rows):
        index = first_row + k
        row = Row(index, "array")
        nor = Instance(f"xrow[{k}]_xnor", "agate_nor3_1", 1, True)
        driver = Instance(f"xrow[{k}]_xdrv", "agate_inv_4", 5)
        row.instances += [Instance(f"tap_{index}", "agate_tap_1", 0), nor, driver]
        inputs = {"A": (f"pa_n[{k % 8}]", pa_track(k % 8)),
                  "B": (f"pb_n[{k // 8}]", pb_track(k // 8)),
                  "C": (f"row_en_n[{k // 16}]", en_track(k // 16))}
        for pin, (net, track) in inputs.items():
            point, level = ARRAY_CONTACTS[pin]
            row.connections.append(Connection(net, pin_rects(leaves, nor, pin), [line_x(track)],
                                              (level,), (point,)))
        point, level = ARRAY_CONTACTS["wl"]
        row.connections.append(Connection(f"wl_n[{k}]", pin_rects(leaves, driver, "Y"),
                                          ["right"], (level,), (point,)))
        selected = f"xrow[{k}]_sel"
        row.met1 += [Shape("metal1", *rect, selected)
                     for rect in pin_rects(leaves, nor, "Y", "met1")]
        row.li += [jumper(leaves, ROW_JUMPERS[0], selected, (nor, "Y")),
                   jumper(leaves, ROW_JUMPERS[1], selected, (driver, "A"))]
        result.append(row)
    return result


def floorplan(leaves, bits):
    low, high = SUPPORTED_BITS
    if isinstance(bits, bool) or not isinstance(bits, int) or not low <= bits <= high:
        raise LayoutError(f"address width {bits!r} is not supported: the generator draws "
                          f"{low} to {high} bits")
    rows = chain_rows(leaves)
    rows += enable_rows(leaves, len(rows))
    rows += array_rows(leaves, len(rows), 2 ** bits)
    for row in rows:
        fill_gaps(row, leaves)
    return rows


# ==================================================================
# Wiring
# ==================================================================

def track_order(rows):
    # Nets that share a track, bottom first: a net from a pin at the
    # bottom edge starts below every row
    spans = {}
    for row in rows:
        for connection in row.connections:
            for target in connection.targets:
                if isinstance(target, int):
                    key = (target, connection.net)
                    low, high = spans.get(key, (row.index, row.index))
                    spans[key] = (min(low, row.index), max(high, row.index))
    for (x, net), (low, high) in list(spans.items()):
        if net.startswith("addr["):
            spans[(x, net)] = (-1, high)
    order = {}
    for (x, net), span in sorted(spans.items(), key=lambda item: (item[0][0], item[1])):
        order.setdefault(x, []).append(net)
    return order


def order_rule(row, order):
    def allowed(net, new_vias, vias):
        for x, y in new_vias:
            for other_net, (other_x, other_y) in vias:
                if other_net == net:
                    continue
                gap = abs(y - other_y)
                if abs(x - other_x) == LINE_PITCH and gap < VIA_PAD_M2[1] + SPACE:
                    return False
                if x != other_x:
                    continue
                if gap < VIA_PAD_M2[1] + SPACE:
                    return False
                nets = order[x]
                below = nets.index(net) < nets.index(other_net)
                if below != (row.absolute(y) < row.absolute(other_y)):
                    return False
        return True
    return allowed


def rail_shapes(row):
    bottom, top = ("VPWR", "VGND") if row.flipped() else ("VGND", "VPWR")
    return [Shape("metal1", 0, -240, WIDTH, 240, bottom),
            Shape("metal1", 0, 2140, WIDTH, 2620, top)]


def to_absolute(row, shape):
    if row.flipped():
        y1, y2 = HEIGHT - shape.y2, HEIGHT - shape.y1
    else:
        y1, y2 = shape.y1, shape.y2
    base = row.index * HEIGHT
    return dataclasses.replace(shape, y1=base + y1, y2=base + y2)


def wire(rows):
    order = track_order(rows)
    shapes = []
    vias = {}
    for row in rows:
        fixed = rail_shapes(row) + row.met1
        routes = solve_row(row.connections, fixed, order_rule(row, order))
        for connection, (route_shapes, route_vias) in zip(row.connections, routes):
            shapes += [to_absolute(row, shape) for shape in route_shapes]
            for x, y in route_vias:
                vias.setdefault((x, connection.net), []).append(row.absolute(y))
        shapes += [to_absolute(row, shape) for shape in row.li]

    # One met2 segment per net and track, from its lowest via (or the
    # bottom edge for an address pin) to its highest
    for (x, net), heights in vias.items():
        low = 0 if net.startswith("addr[") else min(heights)
        shapes.append(Shape("metal2", x - WIRE // 2, low, x + WIRE // 2, max(heights), net))
    return shapes


def leaf_metal(rows):
    # The leaves' own met1, which the wiring must keep clear of
    return [to_absolute(row, shape) for row in rows for shape in row.met1]


def supply_shapes(rows):
    # Straps on met2 at both sides, with a via on every rail of their
    # own net: VGND on the even boundaries, VPWR on the odd ones
    shapes = []
    height = len(rows) * HEIGHT
    for net, (x1, x2) in (("VGND", VGND_STRAP), ("VPWR", VPWR_STRAP)):
        # The end rails lie half outside the boundary, so the straps do too
        shapes.append(Shape("metal2", x1, -VIA_PAD_M2[1] // 2, x2, height + VIA_PAD_M2[1] // 2, net))
        for boundary in range(len(rows) + 1):
            if (boundary % 2 == 0) == (net == "VGND"):
                shapes.append(box("via1", (x1 + x2) // 2, boundary * HEIGHT, (VIA, VIA), net))
    return shapes


def fill_notches(shapes):
    # Two pieces of one net closer than the space leave a notch that
    # Magic reads as a width and a spacing error, so the gap is filled
    fillers = []
    for layer in ("metal1", "metal2"):
        by_net = {}
        for shape in shapes:
            if shape.layer == layer:
                by_net.setdefault(shape.net, []).append(shape)
        for net, pieces in by_net.items():
            for first, second in itertools.combinations(pieces, 2):
                low_y, high_y = max(first.y1, second.y1), min(first.y2, second.y2)
                low_x, high_x = max(first.x1, second.x1), min(first.x2, second.x2)
                if high_y > low_y and 0 < low_x - high_x < SPACE:
                    filler = Shape(layer, high_x, low_y, low_x, high_y, net)
                elif high_x > low_x and 0 < low_y - high_y < SPACE:
                    filler = Shape(layer, low_x, high_y, high_x, low_y, net)
                else:
                    continue
                fillers.append(filler)
    return fillers


def check_spacing(shapes):
    # Every pair of met1 or met2 shapes of different nets, bucketed by
    # height. Notches within one net are left to Magic's DRC in the
    # generated script, which sees the merged shapes.
    problems = []
    for layer in ("metal1", "metal2"):
        layer_shapes = [shape for shape in shapes if shape.layer == layer]
        buckets = {}
        for number, shape in enumerate(layer_shapes):
            for bucket in range((shape.y1 - SPACE) // HEIGHT, (shape.y2 + SPACE) // HEIGHT + 1):
                buckets.setdefault(bucket, []).append(number)
        seen = set()
        for members in buckets.values():
            for first, second in itertools.combinations(members, 2):
                if (first, second) in seen:
                    continue
                seen.add((first, second))
                one, two = layer_shapes[first], layer_shapes[second]
                if one.net != two.net and too_close(one, two):
                    problems.append(f"{layer}: {one.net} at ({um(one.x1)}, {um(one.y1)}) "
                                    f"is within {um(SPACE)} um of {two.net}")
    if problems:
        raise LayoutError("spacing: " + "; ".join(problems[:8]))


# ==================================================================
# Ports
# ==================================================================

def port_shapes(rows, shapes, bits):
    # Pins in the schematic's order: address, enable, wordlines, supplies
    ports = []
    width = 2 ** bits
    for bit in reversed(range(bits)):
        x = line_x(COLUMN_TRACKS[f"addr[{bit}]"])
        ports.append((f"addr[{bit}]", "metal2", "input", "signal",
                      (x - WIRE // 2, 0, x + WIRE // 2, PIN_LENGTH)))
    runs = {shape.net: shape for shape in shapes
            if shape.layer == "metal1" and shape.y2 - shape.y1 == WIRE
            and (shape.x1 == 0 or shape.x2 == WIDTH)}
    for net, direction in [("en_n", "input")] + [(f"wl_n[{k}]", "output")
                                                 for k in reversed(range(width))]:
        if net not in runs:
            raise LayoutError(f"port {net} has no met1 run to the macro's edge")
        run = runs[net]
        ports.append((net, "metal1", direction, "signal",
                      (WIDTH - PIN_LENGTH, run.y1, WIDTH, run.y2)))
    height = len(rows) * HEIGHT
    ports.append(("VPWR", "metal2", "inout", "power", (VPWR_STRAP[0], 0, VPWR_STRAP[1], height)))
    ports.append(("VGND", "metal2", "inout", "ground", (VGND_STRAP[0], 0, VGND_STRAP[1], height)))
    return ports


# ==================================================================
# Magic Tcl
# ==================================================================

ORIENTATIONS = {(False, False): "0", (True, False): "h", (False, True): "v", (True, True): "180"}
PAINT_ORDER  = ("li", "metal1", "metal2", "mcon", "via1")


def tcl(rows, shapes, ports, name, leaves):
    height = len(rows) * HEIGHT
    lines = [f"# {name}.tcl generated by {GENERATOR} from the leaves' LEF; edit the generator",
             "",
             "source cells/agate_template.tcl",
             "drc off",
             "snap internal",
             f"addpath {MAG_DIR}",
             "",
             "# Leaves, with the mask hints that their .mag files lose"]
    used = sorted({instance.cell for row in rows for instance in row.instances})
    for cell in used:
        kind = "tap" if cell == "agate_tap_1" else "logic"
        lines.append(f"agate::leaf {cell} {leaves[cell].width // SITE} {kind}")
    lines += ["",
             "# A saved copy on the search path would be loaded under the new cells",
             f"file delete -force {MAG_DIR}/{name}.mag",
             f"load {name} -silent",
             "",
             "# " + "=" * 66,
             "# Leaves",
             "# " + "=" * 66,
             ""]
    for row in rows:
        lines.append(f"# row {row.index}, {row.kind}")
        for instance in sorted(row.instances, key=lambda item: item.site):
            orientation = ORIENTATIONS[(instance.mirror, row.flipped())]
            lines.append(f"agate::place {instance.cell} {{{instance.name}}} "
                         f"{um(instance.x())} {um(row.index * HEIGHT)} {orientation}")
    lines += ["", "# " + "=" * 66, "# Wiring", "# " + "=" * 66]
    for layer in PAINT_ORDER:
        layer_shapes = sorted({shape for shape in shapes if shape.layer == layer},
                              key=lambda shape: (shape.y1, shape.x1, shape.x2, shape.y2))
        if not layer_shapes:
            continue
        lines += ["", f"# {layer}"]
        for shape in layer_shapes:
            lines.append(f"agate::rect {layer} {um(shape.x1)} {um(shape.y1)} "
                         f"{um(shape.x2)} {um(shape.y2)}")
    lines += ["", "# " + "=" * 66, "# Ports", "# " + "=" * 66, ""]
    for index, (net, layer, direction, use, (x1, y1, x2, y2)) in enumerate(ports, 1):
        lines.append(f"agate::pin {{{net}}} {layer} {index} {direction} {use} "
                     f"{um(x1)} {um(y1)} {um(x2)} {um(y2)}")
    lines += ["", f"agate::finish_block {um(WIDTH)} {um(height)}", ""]
    return "\n".join(lines)


# ==================================================================
# Command line
# ==================================================================

def build(bits, lef_dir):
    leaves = read_leaves(lef_dir)
    rows = floorplan(leaves, bits)
    shapes = wire(rows) + supply_shapes(rows)
    for _ in range(4):
        fillers = [shape for shape in fill_notches(shapes) if shape not in shapes]
        if not fillers:
            break
        shapes += fillers
    check_spacing(shapes + leaf_metal(rows))
    ports = port_shapes(rows, shapes, bits)
    return tcl(rows, shapes, ports, f"agate_decoder_{bits}to{2 ** bits}", leaves)


def address_bits(text):
    try:
        return int(text, 10)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of address bits") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agate.macro",
                                     description="Write the row decoder's layout as Magic Tcl.")
    parser.add_argument("--address-bits", type=address_bits, default=6)
    parser.add_argument("--lef-dir", default="lef")
    parser.add_argument("--output", default="build/layout/agate_decoder_6to64.tcl")
    arguments = parser.parse_args(argv)
    try:
        text = build(arguments.address_bits, arguments.lef_dir)
    except LayoutError as error:
        print(f"agate.macro: {error}", file=sys.stderr)
        return 2
    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"agate.macro: wrote {output}")
    return 0
