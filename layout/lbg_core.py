# ----------------------------------------------------------------------------
# lbg_core.py  draws the matched core lbg_core
# ----------------------------------------------------------------------------

import json
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import lde  # noqa: E402
from layout.stack import LAYERS as STACK_LAYERS  # noqa: E402

KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68"
OUTPUT = ROOT / "build" / "layout" / "lbg_core.gds"
FINGERS = ROOT / "build" / "layout" / "lbg_core_fingers.json"

# The strips' layers come from the stack generator; the rest are the core's own.
LAYERS = {
    **{name: STACK_LAYERS[name] for name in ("nwell", "tap", "psdm", "poly", "npc", "mcon", "met1")},
    "licon":   STACK_LAYERS["licon1"],
    "li":      STACK_LAYERS["li1"],
    "polyres": (66, 13),
    "urpm":    (79, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
}
LABEL_PURPOSE = 5
CUTS = {"licon", "mcon", "via1", "via2", "via3"}

# ----------------------------------------------------------------------------
# Rules and pitches, um
# ----------------------------------------------------------------------------

WIRE        = 0.32     # met1 and met2 wires, equal to the via1 pads
WIRE3       = 0.40     # met3 wires
TRACK       = 0.70     # met1 and met2 track pitch
TRACK3      = 0.80     # met3 track pitch

PNP_PITCH   = 3.98     # the kit cell's outline

UNIT_GAP    = 0.80     # poly to poly between resistor strips
HEAD        = 2.08     # poly beyond the body at each end
SLOT        = (0.19, 2.00)
SLOT_PITCH  = 0.71
SLOT_MARGIN = 0.285
URPM_ENCL   = 0.20
PSDM_ENCL   = 0.11
NPC_ENCL    = 0.095
CHANNEL_MIN   = 1.60   # poly to poly between resistor rows
TRACK_EDGE    = 0.40   # poly edge to the first met1 track's centre
CHANNEL_PITCH = 0.50   # met1 tracks between resistor rows
HEAD_EDGE     = 0.40   # poly edge to the nearest met3 track beside the tap row and below the ring
HEAD_REACH    = 1.70   # met3 track centres at most this far over a head, clear of the body
HEAD_PITCH    = 0.70   # met3 tracks over the channels and heads
STUB_OFFSET   = 2.00   # head stubs sit this far either side of the strip's centre
LANE_GAP      = 1.00   # outer strip edge to the first side lane
RESISTOR_ROWS = 6      # keeps the array about as wide as the pair's rows

CAP_MARGIN  = 0.20     # met3 around capm
CAP_CUT     = 0.40     # via3 pitch and inset under the top plate
CAP_CLEAR   = 1.50     # bottom plate to any other met3

GRID = 0.005


class LayoutError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Canvas
# ----------------------------------------------------------------------------

def nm(value):
    units_nm = round(value * 1000)
    if units_nm % 5:
        raise LayoutError(f"{value} um is off the 5 nm grid")
    return units_nm


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.regions = {}
        self.texts = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.regions.setdefault(layer, db.Region()).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def label(self, layer, text, x, y):
        self.texts.append((layer, text, x, y))

    def array(self, cell, x, y, columns, rows, pitch):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(nm(x), nm(y))),
                                         db.Vector(nm(pitch), 0), db.Vector(0, nm(pitch)), columns, rows))

    def finish(self):
        for name, region in self.regions.items():
            index = self.layout.layer(*LAYERS[name])
            self.top.shapes(index).insert(region if name in CUTS else region.merged())
        for name, text, x, y in self.texts:
            index = self.layout.layer(LAYERS[name][0], LABEL_PURPOSE)
            self.top.shapes(index).insert(db.Text(text, db.Trans(db.Vector(nm(x), nm(y)))))


def square(canvas, layer, x, y, side):
    canvas.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via1(canvas, x, y):
    square(canvas, "via1", x, y, 0.15)
    square(canvas, "met1", x, y, WIRE)
    square(canvas, "met2", x, y, WIRE)


def via2(canvas, x, y):
    square(canvas, "via2", x, y, 0.20)
    square(canvas, "met2", x, y, 0.38)
    square(canvas, "met3", x, y, WIRE3)


def mcon(canvas, x, y):
    square(canvas, "mcon", x, y, 0.17)
    square(canvas, "met1", x, y, 0.29)


def hwire(canvas, layer, x0, x1, y, width=WIRE):
    x0, x1 = sorted((x0, x1))
    canvas.box(layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)


def vwire(canvas, layer, x, y0, y1, width=WIRE):
    y0, y1 = sorted((y0, y1))
    canvas.box(layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)


# ----------------------------------------------------------------------------
# pnp array
# ----------------------------------------------------------------------------

# Emitter strap ends and track positions inside one kit cell
EMITTER_Y   = 1.99
C_TRACK_X   = 0.60
A_TRACK_X   = 3.38
TIE_X       = 1.99
COLLECTOR_Y = 0.385
BASE_Y      = 1.125


def pnp_side(cell):
    """Devices a side of the array: 3 by 3 cells of cell by cell devices and the dummy ring."""
    if not isinstance(cell, int) or cell < 1:
        raise LayoutError(f"pnp_cell {cell!r} is not a whole number of devices")
    return 3 * cell + 2


def pnp_roles(cell):
    """Q1 in the centre cell, Q8 in the eight around it, a dummy ring outside."""
    side = pnp_side(cell)
    roles = {}
    for row in range(side):
        for column in range(side):
            if row in (0, side - 1) or column in (0, side - 1):
                roles[row, column] = "dummy"
            elif (row - 1) // cell == 1 and (column - 1) // cell == 1:
                roles[row, column] = "a"
            else:
                roles[row, column] = "c"
    return roles


@dataclass
class PnpArray:
    x: float
    y: float
    count: int                                     # devices a side
    tracks: dict = field(default_factory=dict)     # net: [x of each met2 track]
    track_bottom: dict = field(default_factory=dict)

    @property
    def side(self):
        return self.count * PNP_PITCH


def draw_pnp_array(canvas, x0, y0, cell_side):
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    if not kit.has_cell(PNP_CELL):
        raise LayoutError(f"{KIT_GDS} has no cell {PNP_CELL}")
    count = pnp_side(cell_side)
    cell = canvas.layout.create_cell(PNP_CELL)
    cell.copy_tree(kit.cell(PNP_CELL))
    canvas.array(cell, x0, y0, count, count, PNP_PITCH)
    array = PnpArray(x0, y0, count)
    side = array.side

    # collector rings joined across the 0.26 um gaps
    for k in range(1, count):
        edge = x0 + k * PNP_PITCH
        for layer in ("tap", "li"):
            canvas.box(layer, edge - 0.2, y0 + 0.13, edge + 0.2, y0 + side - 0.13)
        edge = y0 + k * PNP_PITCH
        for layer in ("tap", "li"):
            canvas.box(layer, x0 + 0.13, edge - 0.2, x0 + side - 0.13, edge + 0.2)

    # vss bar on the bottom collector ring
    canvas.box("met1", x0 + 0.2, y0 + 0.22, x0 + side - 0.2, y0 + 0.55)
    for column in range(count):
        for local in (0.4, 0.9, 1.4, 2.6, 3.1, 3.6):
            mcon(canvas, x0 + column * PNP_PITCH + local, y0 + COLLECTOR_Y)

    roles = pnp_roles(cell_side)
    for (row, column), role in roles.items():
        ox, oy = x0 + column * PNP_PITCH, y0 + row * PNP_PITCH

        # base to collector
        # A dummy's strap runs on into its emitter pad, which puts all three terminals on vss.
        mcon(canvas, ox + TIE_X, oy + COLLECTOR_Y)
        mcon(canvas, ox + TIE_X, oy + BASE_Y)
        top = 1.6 if role == "dummy" else 1.27
        canvas.box("met1", ox + TIE_X - 0.16, oy + 0.24, ox + TIE_X + 0.16, oy + top)

        # emitter to its track
        if role == "c":
            canvas.box("met1", ox + C_TRACK_X - 0.16, oy + EMITTER_Y - 0.16, ox + 1.6, oy + EMITTER_Y + 0.16)
            via1(canvas, ox + C_TRACK_X, oy + EMITTER_Y)
            array.tracks.setdefault("c", set()).add(snap(ox + C_TRACK_X))
        elif role == "a":
            canvas.box("met1", ox + 2.38, oy + EMITTER_Y - 0.16, ox + A_TRACK_X + 0.16, oy + EMITTER_Y + 0.16)
            via1(canvas, ox + A_TRACK_X, oy + EMITTER_Y)
            array.tracks.setdefault("a", set()).add(snap(ox + A_TRACK_X))
        if role != "dummy":
            key = (role, snap(ox + (C_TRACK_X if role == "c" else A_TRACK_X)))
            array.track_bottom[key] = min(array.track_bottom.get(key, 1e9), oy + EMITTER_Y)

    # vss tracks over the two dummy columns
    for column in (0, count - 1):
        x = snap(x0 + column * PNP_PITCH + C_TRACK_X)
        via1(canvas, x, y0 + COLLECTOR_Y)
        array.tracks.setdefault("vss", set()).add(x)
        array.track_bottom["vss", x] = y0 + COLLECTOR_Y
    array.tracks = {net: sorted(xs) for net, xs in array.tracks.items()}
    return array


# ----------------------------------------------------------------------------
# Resistor array: plan
# ----------------------------------------------------------------------------

@dataclass
class String:
    name: str
    start: str
    end: str
    count: int
    device: str
    slots: list = field(default_factory=list)


@dataclass
class Unit:
    string: str
    index: int
    row: int
    column: int
    nets: dict = field(default_factory=dict)   # "bottom"/"top": net


def tap_entry(sizes):
    """Net where R2a's body meets the tap row."""
    return "r2a_fine" if sizes.get("n_r2a_fine", 0) else "r2a_top"


def tap_segments(sizes):
    """Tap-row segments in series from the entry: (name, net after it)."""
    fine = sizes.get("n_r2a_fine", 0)
    after = [f"r2a_fine_{i}" for i in range(1, fine)] + (["r2a_top"] if fine else [])
    names = [f"RF_{i}" for i in range(fine)] + [f"RT_{i}" for i in range(16)]
    after += [f"tap{k}" for k in range(15, -1, -1)]
    return list(zip(names, after))


def resistor_strings(sizes):
    strings = [String(f"R1_{k}", "b", "c", sizes["r1_series"], "R1") for k in range(sizes["r1_strings"])]
    strings += [String("R2B", "vref", "b", sizes["n_r2b"], "R2B"),
                String("R2A", "a", tap_entry(sizes), sizes["n_r2a_body"], "R2A")]
    for side in ("3", "4"):
        strings += [String(f"RS{side}_{k}", f"s{side}", "vss", sizes["n_deg"], f"RS{side}")
                    for k in range(sizes.get("deg_strings", 1))]
    return strings


def grid_shape(total, least_columns, most_rows=None):
    """Rows and columns of the unit grid: the most rows up to most_rows and an odd count of columns,
    at least least_columns wide."""
    most_rows = total if most_rows is None else most_rows
    shapes = [(rows, -(-total // rows)) for rows in range(1, most_rows + 1) if -(-total // rows) >= least_columns]
    if not shapes:
        raise LayoutError(f"{total} resistor units can't fill rows of at least {least_columns}")
    rows, columns = max(shapes)

    # The centre column holds the units of the odd-count devices that have no mirror of their own.
    if not columns % 2:
        columns += 1
    return rows, columns


def symmetric_slots(counts, rows, columns):
    """Give each device point-symmetric slots, interleaved in raster order. Returns {slot: device}."""
    cells = [(row, column) for row in range(rows) for column in range(columns)]
    mirror = {cell: (rows - 1 - cell[0], columns - 1 - cell[1]) for cell in cells}
    firsts = [cell for cell in cells if cell < mirror[cell]]
    centre = [cell for cell in cells if cell == mirror[cell]]

    remaining = dict(counts)
    slots = {}
    odd = [device for device, count in counts.items() if count % 2]
    if centre:
        owner = odd.pop(0) if odd else "dummy"
        slots[centre[0]] = owner
        if owner != "dummy":
            remaining[owner] -= 1
    spare_pairs = len(firsts) - sum(count // 2 for count in remaining.values()) - (len(odd) + 1) // 2
    if spare_pairs < 0:
        raise LayoutError(f"{rows} by {columns} slots are too few for {sum(counts.values())} units")
    pairs = {device: remaining[device] // 2 for device in remaining}
    if spare_pairs:
        pairs["dummy"] = spare_pairs
    total_pairs = sum(pairs.values())
    given = {device: 0 for device in pairs}

    # largest remainder keeps each device's pairs evenly spread along the raster
    ordered = []
    for step in range(total_pairs):
        device = max(pairs, key=lambda name: (pairs[name] * (step + 1) / total_pairs - given[name], pairs[name]))
        given[device] += 1
        ordered.append(device)

    # an odd device without the centre shares its last pair with the next odd one
    while odd:
        first, second = odd.pop(0), (odd.pop(0) if odd else "dummy")
        ordered.append((first, second))

    if len(ordered) > len(firsts):
        raise LayoutError("resistor slots overflow")

    # shared pairs take the slots nearest the centre, so their devices' centroids move least
    shared = [device for device in ordered if isinstance(device, tuple)]
    near = sorted(firsts, key=lambda cell: (abs(2 * cell[0] - rows + 1), abs(2 * cell[1] - columns + 1)))[:len(shared)]
    rest = [cell for cell in firsts if cell not in near]
    ordered = [device for device in ordered if not isinstance(device, tuple)] + shared
    firsts = rest[:len(ordered) - len(shared)] + near + rest[len(ordered) - len(shared):]
    for cell, device in zip(firsts, ordered):
        low, high = device if isinstance(device, tuple) else (device, device)
        slots[cell], slots[mirror[cell]] = low, high
    for cell in firsts[len(ordered):]:
        slots[cell] = slots[mirror[cell]] = "dummy"
    return slots


def serpentine(cells, descending=False):
    rows = sorted({row for row, _ in cells}, reverse=descending)
    order = []
    for position, row in enumerate(rows):
        line = sorted(column for r, column in cells if r == row)
        order += [(row, column) for column in (line if position % 2 == 0 else line[::-1])]
    return order


# ----------------------------------------------------------------------------
# Resistor array: geometry
# ----------------------------------------------------------------------------

@dataclass
class ResistorArray:
    x: float                      # left edge of the left dummy strip
    y: float                      # bottom of the tap row's poly
    width: float
    length: float
    tap_length: float
    rows: int
    columns: int                  # units a row, dummies not counted
    units: list
    pitch: float = 0.0
    tap_pitch: float = 0.0
    row_y: list = field(default_factory=list)      # body centre of each main row
    tap_y: float = 0.0
    tracks: dict = field(default_factory=dict)     # (channel, net): track y
    track_layers: dict = field(default_factory=dict)   # (channel, net): met1 or met3
    lanes: dict = field(default_factory=dict)      # net: (side, x)
    top: float = 0.0
    exits: dict = field(default_factory=dict)      # net: [x of each met2 line leaving the top]
    ports: dict = field(default_factory=dict)      # tap port: x at the bottom edge
    bottom: float = 0.0

    def column_x(self, column):
        """Centre of a main-array strip; column 0 and columns + 1 are the dummies."""
        return snap(self.x + self.width / 2 + column * self.pitch)

    def tap_x(self, index):
        """Centre of a tap-row strip; index 0 and the last are the dummies."""
        return snap(self.x + self.width / 2 + index * self.tap_pitch)


def draw_strip(canvas, cx, cy, width, length):
    """One res_xhigh_po unit, body vertical; returns the met1 box of each head."""
    half, body = width / 2, length / 2
    canvas.box("poly", cx - half, cy - body - HEAD, cx + half, cy + body + HEAD)
    canvas.box("polyres", cx - half, cy - body, cx + half, cy + body)
    count = int((width - 2 * SLOT_MARGIN - SLOT[0]) / SLOT_PITCH + 1e-9) + 1
    first = snap(cx - ((count - 1) * SLOT_PITCH + SLOT[0]) / 2)
    mcons = int((width - 2 * 0.08 - 0.17) / 0.36 + 1e-9) + 1
    mcon_first = snap(cx - ((mcons - 1) * 0.36 + 0.17) / 2)
    heads = {}
    for side, sign in (("top", 1), ("bottom", -1)):
        inner = cy + sign * body
        for k in range(count):
            x = snap(first + k * SLOT_PITCH)
            canvas.box("licon", x, inner, x + SLOT[0], inner + sign * SLOT[1])
        canvas.box("li", cx - half, inner - sign * 0.08, cx + half, inner + sign * HEAD)
        for row in range(6):
            y = inner + sign * (0.01 + row * 0.36)
            for k in range(mcons):
                x = snap(mcon_first + k * 0.36)
                canvas.box("mcon", x, y, x + 0.17, y + sign * 0.17)
        heads[side] = (cx - half + 0.02, min(inner - sign * 0.025, inner + sign * 2.02),
                       cx + half - 0.02, max(inner - sign * 0.025, inner + sign * 2.02))
        canvas.box("met1", *heads[side])
    return heads


def implant_row(canvas, x0, x1, y0, y1):
    """URPM, PSDM and NPC over one row of strips, poly from x0..x1, y0..y1."""
    for layer, margin in (("urpm", URPM_ENCL), ("psdm", PSDM_ENCL), ("npc", NPC_ENCL)):
        canvas.box(layer, x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def plan_resistors(sizes):
    strings = resistor_strings(sizes)
    counts = {}
    for string in strings:
        counts[string.device] = counts.get(string.device, 0) + string.count
    rows, columns = grid_shape(sum(counts.values()), len(tap_segments(sizes)), RESISTOR_ROWS)
    slots = symmetric_slots(counts, rows, columns)

    # share each device's slots among its strings
    by_device = {}
    for string in strings:
        by_device.setdefault(string.device, []).append(string)
    for device, members in by_device.items():
        cells = [cell for cell, owner in slots.items() if owner == device]
        # R2a ends at the bottom row, next to the tap row
        order = serpentine(cells, descending=(device == "R2A"))
        start = 0
        for string in members:
            string.slots = order[start:start + string.count]
            start += string.count
    fillers = [cell for cell, owner in slots.items() if owner == "dummy"]
    return strings, rows, columns, fillers


def orient(string, rows, columns, pitch, entry):
    """Pick which head of each unit faces the previous one, to keep links inside one channel."""
    lane = 1000.0
    cells = string.slots

    def channel(cell, side):
        return cell[0] + (side == "top")

    def edge_cost(x):
        return min(x, (columns - 1) * pitch - x)

    def terminal(net, cell, side):
        x = cell[1] * pitch
        if net == entry:
            return abs(x) if channel(cell, side) == 0 else lane + edge_cost(x)
        if net == "vss":
            return edge_cost(x)
        return 10.0 + edge_cost(x) + (rows - channel(cell, side)) * 2.0

    def link(first, first_side, second, second_side):
        if channel(first, first_side) == channel(second, second_side):
            return abs(first[1] - second[1]) * pitch
        return lane + abs(channel(first, first_side) - channel(second, second_side)) * 20.0 \
            + edge_cost(first[1] * pitch) + edge_cost(second[1] * pitch)

    other = {"bottom": "top", "top": "bottom"}
    # state: the side of the unit that faces the previous one
    best = {side: (terminal(string.start, cells[0], side), [side]) for side in ("bottom", "top")}
    for index in range(1, len(cells)):
        step = {}
        for side in ("bottom", "top"):
            step[side] = min((cost + link(cells[index - 1], other[path[-1]], cells[index], side), path + [side])
                             for cost, path in best.values())
        best = step
    _, path = min((cost + terminal(string.end, cells[-1], other[path[-1]]), path) for cost, path in best.values())
    units_out = []
    for index, (cell, side) in enumerate(zip(cells, path)):
        before = string.start if index == 0 else f"{string.name}.{index}"
        after = string.end if index == len(cells) - 1 else f"{string.name}.{index + 1}"
        unit = Unit(string.name, index, cell[0], cell[1] + 1, {side: before, other[side]: after})
        units_out.append(unit)
    return units_out


def interval_colour(spans, gap):
    """Left-edge track assignment: spans is {key: (low, high)}; returns {key: track}."""
    tracks, ends = {}, []
    for key, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[1][1], str(item[0]))):
        for index, end in enumerate(ends):
            if low - end >= gap:
                ends[index] = high
                tracks[key] = index
                break
        else:
            tracks[key] = len(ends)
            ends.append(high)
    return tracks


EXTERNAL = ("a", "b", "c", "vref", "s3", "s4")
NAMED_NETS = ("r2a_fine",)     # inner nets labelled for the extraction


def head_y(array, where):
    """y of the via1 on a head, 0.2 um inside its met1 on the channel side."""
    kind, place = where
    if kind == "tap":
        return snap(array.tap_y + array.tap_length / 2 + 2.02 - 0.2)
    middle = array.row_y[place]
    if kind == "bottom":
        return snap(middle - array.length / 2 - 2.02 + 0.2)
    return snap(middle + array.length / 2 + 2.02 - 0.2)


def draw_resistors(canvas, sizes, x0, y0, port_bottom=None):
    """The ratio, degeneration and tap resistors, routed; x0, y0 is the lower left of the strips.
    The tap ports run down to port_bottom (default 1 um below the strips)."""
    width, length, tap_length = sizes["unit_w"], sizes["unit_l"], sizes["tap_l"]
    strings, rows, columns, fillers = plan_resistors(sizes)
    pitch = snap(width + UNIT_GAP)
    array = ResistorArray(x0, y0, width, length, tap_length, rows, columns, [], pitch=pitch)
    segments_tap = tap_segments(sizes)
    last = len(segments_tap) + 1
    array.tap_pitch = round(int((columns + 1) * pitch / last / 0.01) * 0.01, 2)
    if array.tap_pitch < pitch:
        raise LayoutError("the tap row is wider than the resistor array")

    units_all = []
    for string in strings:
        units_all += orient(string, rows, columns, pitch, tap_entry(sizes))
    for row, column in fillers:
        units_all.append(Unit("dummy", 0, row, column + 1, {"bottom": "vss", "top": "vss"}))
    array.units = units_all
    left_line, right_line = array.column_x(0), array.column_x(columns + 1)
    centre = (left_line + right_line) / 2

    # heads by channel: (x of the stub, (kind, row))
    heads = {}
    for unit in units_all:
        cx = array.column_x(unit.column)
        heads.setdefault((unit.row, unit.nets["bottom"]), []).append((snap(cx + STUB_OFFSET), ("bottom", unit.row)))
        heads.setdefault((unit.row + 1, unit.nets["top"]), []).append((snap(cx - STUB_OFFSET), ("top", unit.row)))

    # The tap row's pitch differs from the units', so its entry stub takes the first place on its head
    # clear of the row's own stubs.
    taken = [x for (channel, _), found in heads.items() if channel == 0 for x, _ in found]
    for offset in (-STUB_OFFSET, STUB_OFFSET, -1.2, 1.2, -0.4, 0.4):
        entry = snap(array.tap_x(1) + offset)
        if all(abs(entry - other) >= TRACK for other in taken):
            break
    else:
        raise LayoutError(f"no place for the tap row's entry stub near x = {array.tap_x(1)}")
    heads.setdefault((0, tap_entry(sizes)), []).append((entry, ("tap", 1)))
    stubs = {}
    for (channel, net), found in heads.items():
        for x, _ in found:
            if any(abs(x - other) < TRACK for other in stubs.get(channel, [])):
                raise LayoutError(f"two head stubs meet at x = {x} in channel {channel}")
            stubs.setdefault(channel, []).append(x)

    # side lanes
    channels_of = {}
    for (channel, net) in heads:
        channels_of.setdefault(net, set()).add(channel)
    wanted = {}
    for net, channels in channels_of.items():
        if net == "vss" or (net not in EXTERNAL and len(channels) == 1):
            continue
        xs = [x for (channel, name), found in heads.items() if name == net for x, _ in found]
        side = "left" if sum(xs) / len(xs) < centre else "right"
        high = rows + 2 if net in EXTERNAL else max(channels)
        wanted[net] = (side, min(channels), high)
    for side in ("left", "right"):
        spans = {net: (low, high) for net, (where, low, high) in wanted.items() if where == side}
        for net, index in interval_colour(spans, 1).items():
            offset = width / 2 + LANE_GAP + index * TRACK
            array.lanes[net] = (side, snap(left_line - offset) if side == "left" else snap(right_line + offset))

    # channel segments and tracks
    segments, ends = {}, {}
    for (channel, net), found in heads.items():
        xs = [x for x, _ in found]
        low, high = min(xs), max(xs)
        if net in array.lanes:
            end = array.lanes[net][1]
        elif net == "vss":
            end = left_line if (low + high) / 2 < centre else right_line
        elif low == high:
            raise LayoutError(f"{net} has one head in channel {channel} and nowhere to go")
        else:
            end = None
        if end is not None:
            low, high = min(low, end), max(high, end)
            ends[channel, net] = end
        segments.setdefault(channel, {})[net] = (low, high)
    track_of = {channel: interval_colour(found, 0.8) for channel, found in segments.items()}

    # rows and channels, bottom up; the channels between rows are equal, so rows sit symmetrically
    tap_poly = tap_length + 2 * HEAD
    unit_poly = length + 2 * HEAD
    array.tap_y = snap(y0 + tap_poly / 2)
    y = y0 + tap_poly
    counts = [max(track_of.get(channel, {0: 0}).values(), default=0) + 1 for channel in range(rows + 1)]

    # Tracks past the channel's met1 ones run on met3 over the channel and the heads on either side, never
    # over a body. The tap row's heads take none, because the tap ports rise between its strips on met2, and
    # the top row's upper side ends at the ring.
    def slots_of(channel, y, height):
        found = [(snap(y + TRACK_EDGE + index * CHANNEL_PITCH), "met1")
                 for index in range(int((height - 2 * TRACK_EDGE) / CHANNEL_PITCH + 1e-9) + 1)]
        low = y + HEAD_EDGE if channel == 0 else y - HEAD_REACH
        high = y + height - HEAD_EDGE if channel == rows else y + height + HEAD_REACH
        found += [(snap(low + index * HEAD_PITCH), "met3") for index in range(int((high - low) / HEAD_PITCH + 1e-9) + 1)]
        return found

    def height_for(channel, count):
        height = CHANNEL_MIN
        while len(slots_of(channel, 0.0, height)) < count:
            height = snap(height + GRID * 10)
        return height

    heights = [height_for(channel, counts[channel]) for channel in range(rows + 1)]
    inner = max(heights[1:rows], default=CHANNEL_MIN)
    for channel in range(rows + 1):
        height = heights[channel] if channel in (0, rows) else inner
        slots = slots_of(channel, y, height)
        for net, track in track_of.get(channel, {}).items():
            if track >= len(slots):
                raise LayoutError(f"channel {channel} needs {track + 1} tracks and has {len(slots)}")
            array.tracks[channel, net], array.track_layers[channel, net] = slots[track]
        y += height
        if channel < rows:
            array.row_y.append(snap(y + unit_poly / 2))
            y += unit_poly
    array.top = snap(y)

    # strips
    for row in range(rows):
        cy = array.row_y[row]
        for column in range(columns + 2):
            draw_strip(canvas, array.column_x(column), cy, width, length)
        implant_row(canvas, array.column_x(0) - width / 2, array.column_x(columns + 1) + width / 2,
                    cy - unit_poly / 2, cy + unit_poly / 2)
    tap_heads = {index: draw_strip(canvas, array.tap_x(index), array.tap_y, width, tap_length) for index in range(last + 1)}
    implant_row(canvas, array.tap_x(0) - width / 2, array.tap_x(last) + width / 2,
                array.tap_y - tap_poly / 2, array.tap_y + tap_poly / 2)

    # channel tracks and head stubs
    for (channel, net), found in heads.items():
        y = array.tracks[channel, net]
        layer = array.track_layers[channel, net]
        joint = via1 if layer == "met1" else via2
        hwire(canvas, layer, *segments[channel][net], y, WIRE if layer == "met1" else WIRE3)
        for x, where in found:
            stub_y = head_y(array, where)
            joint(canvas, x, y)
            via1(canvas, x, stub_y)
            vwire(canvas, "met2", x, stub_y, y)
        if (channel, net) in ends:
            joint(canvas, ends[channel, net], y)

    # R2a's end is named in the extraction, so its body and the fine segments show apart
    if tap_entry(sizes) in NAMED_NETS:
        net = tap_entry(sizes)
        canvas.label(array.track_layers[0, net], net, entry, array.tracks[0, net])

    # side lanes
    top = snap(array.top + 1.0)
    for net, (side, x) in array.lanes.items():
        ys = [array.tracks[key] for key in array.tracks if key[1] == net]
        vwire(canvas, "met2", x, min(ys), top if net in EXTERNAL else max(ys))
        if net in EXTERNAL:
            array.exits.setdefault(net, []).append(x)

    # dummy strips on two vss lines
    for line, column, tap_index in ((left_line, 0, 0), (right_line, columns + 1, last)):
        low = snap(tap_heads[tap_index]["bottom"][1] + 0.2)
        vwire(canvas, "met2", line, low, top)
        via1(canvas, line, low)
        via1(canvas, line, snap(tap_heads[tap_index]["top"][3] - 0.2))
        for row in range(rows):
            via1(canvas, line, head_y(array, ("bottom", row)))
            via1(canvas, line, head_y(array, ("top", row)))
        array.exits.setdefault("vss", []).append(line)

    # tap string: bridges at alternate ends, each tap node down a gap to the bottom edge
    bottom = snap(y0 - 1.0 if port_bottom is None else port_bottom)
    for index, (name, node) in enumerate(segments_tap, start=1):
        if index < last - 1:
            side = "bottom" if index % 2 == 1 else "top"
            left, right = tap_heads[index][side], tap_heads[index + 1][side]
            canvas.box("met1", left[2] - 0.1, left[1], right[0] + 0.1, left[3])
        else:
            side = "top" if index % 2 == 0 else "bottom"
        if not node.startswith("tap"):
            continue
        x = snap((array.tap_x(index) + width / 2 + array.tap_x(index + 1) - width / 2) / 2)
        head = tap_heads[index][side]
        y = snap(head[1] + 0.2) if side == "bottom" else snap(head[3] - 0.2)
        if index == last - 1:
            canvas.box("met1", head[2] - 0.1, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
        via1(canvas, x, y)
        vwire(canvas, "met2", x, bottom + WIRE / 2, y)
        array.ports[node] = x
    array.bottom = bottom
    return array


# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------

RING        = 0.41     # tap width
RING_CUT    = 0.17
WELL_TO_TAP = 0.60     # n-well edge to a p-tap ring


@dataclass
class Ring:
    inner: tuple
    outer: tuple
    lines: dict                 # side: met1 centre line (y for bottom and top, x for left and right)


def ptap_ring(canvas, x0, y0, x1, y1):
    """A p-tap ring whose inner edge is x0, y0, x1, y1, contacted to met1 all round."""
    t = RING
    outer = (snap(x0 - t), snap(y0 - t), snap(x1 + t), snap(y1 + t))
    lines = {"bottom": snap(y0 - t / 2), "top": snap(y1 + t / 2), "left": snap(x0 - t / 2), "right": snap(x1 + t / 2)}
    sides = [(outer[0], outer[1], outer[2], y0, "x", lines["bottom"]), (outer[0], y1, outer[2], outer[3], "x", lines["top"]),
             (outer[0], y0, x0, y1, "y", lines["left"]), (x1, y0, outer[2], y1, "y", lines["right"])]
    for a0, b0, a1, b1, axis, middle in sides:
        canvas.box("tap", a0, b0, a1, b1)
        canvas.box("psdm", a0 - 0.125, b0 - 0.125, a1 + 0.125, b1 + 0.125)
        # The corners belong to the bottom and top sides, so the side columns' cuts stop short of them.
        if axis == "x":
            low, high = a0 + 0.12, a1 - 0.12
        else:
            low, high = b0 + 0.06, b1 - 0.06
        for layer, pitch in (("licon", 0.34), ("mcon", 0.36)):
            count = int((high - low - RING_CUT) / pitch + 1e-9) + 1
            first = snap((low + high - RING_CUT - (count - 1) * pitch) / 2)
            for k in range(count):
                c = snap(first + k * pitch)
                if axis == "x":
                    canvas.box(layer, c, middle - RING_CUT / 2, c + RING_CUT, middle + RING_CUT / 2)
                else:
                    canvas.box(layer, middle - RING_CUT / 2, c, middle + RING_CUT / 2, c + RING_CUT)
        if axis == "x":
            canvas.box("li", low - 0.08, middle - RING_CUT / 2, high + 0.08, middle + RING_CUT / 2)
            canvas.box("met1", low - 0.06, middle - 0.115, high + 0.06, middle + 0.115)
        else:
            canvas.box("li", middle - RING_CUT / 2, b0 - t / 2, middle + RING_CUT / 2, b1 + t / 2)
            canvas.box("met1", middle - 0.115, b0 - t / 2, middle + 0.115, b1 + t / 2)
    return Ring((x0, y0, x1, y1), outer, lines)


def unringed_wells(layout, cell):
    """N-wells, other than the pnp bases, that no closed p-tap ring surrounds; as boxes in um."""
    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    wells = region(LAYERS["nwell"])
    bases = db.Region()
    for instance in cell.each_inst():
        if instance.cell.name == PNP_CELL:
            bases.insert(instance.bbox())
    ptap = (region(LAYERS["tap"]) & region(LAYERS["psdm"])).merged()
    holes = db.Region()
    for polygon in ptap.each():
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    found = []
    for well in wells.each():
        single = db.Region(well)
        if not (single - bases).is_empty() and not any((single - db.Region(hole)).is_empty() for hole in holes.each()):
            found.append(tuple(round(v * layout.dbu, 3) for v in (well.bbox().left, well.bbox().bottom,
                                                                   well.bbox().right, well.bbox().top)))
    return found


# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------

CAP_GAP = 2.0     # capm to capm, the shared bottom plate's riser between


@dataclass
class Capacitors:
    lines: dict        # net: (x, y) where its met2 line starts
    box: tuple


def draw_capacitors(canvas, x0, y0, size_a, size_b):
    """cap_mim_m3_1 for a (left) and b (right) on one met3 bottom plate at vref. Each top plate leaves on
    met4 near its top outer corner for a met3 island beside the bottom plate, so a and b leave as mirror
    images; vref leaves between them. x0 is the left edge of a's island."""
    (wa, la), (wb, lb) = size_a, size_b
    left = snap(x0 + 1.0 + CAP_CLEAR + CAP_MARGIN)
    places = {"a": (left, y0, wa, la), "b": (snap(left + wa + CAP_GAP), y0, wb, lb)}
    right = places["b"][0] + wb
    high = y0 + max(la, lb)
    canvas.box("met3", left - CAP_MARGIN, y0 - CAP_MARGIN, right + CAP_MARGIN, high + CAP_MARGIN)
    lines = {}
    island_y = snap(high - 1.5)
    for net, (cx, cy, w, l) in places.items():
        canvas.box("capm", cx, cy, cx + w, cy + l)
        canvas.box("met4", cx + 0.195, cy + 0.195, cx + w - 0.195, cy + l - 0.195)
        count_x = int((w - 2 * CAP_CUT - 0.2) / CAP_CUT + 1e-9) + 1
        count_y = int((l - 2 * CAP_CUT - 0.2) / CAP_CUT + 1e-9) + 1
        for i in range(count_x):
            for j in range(count_y):
                x, y = snap(cx + CAP_CUT + i * CAP_CUT), snap(cy + CAP_CUT + j * CAP_CUT)
                canvas.box("via3", x, y, x + 0.2, y + 0.2)
        if net == "a":
            island = snap(left - CAP_MARGIN - CAP_CLEAR - 0.5)
            canvas.box("met4", island - 0.5, island_y - 0.5, cx + 1.0, island_y + 0.5)
        else:
            island = snap(right + CAP_MARGIN + CAP_CLEAR + 0.5)
            canvas.box("met4", cx + w - 1.0, island_y - 0.5, island + 0.5, island_y + 0.5)
        canvas.box("met3", island - 0.5, island_y - 0.5, island + 0.5, island_y + 1.1)
        square(canvas, "via3", island - 0.2, island_y, 0.2)
        square(canvas, "via3", island + 0.2, island_y, 0.2)
        via2(canvas, island, snap(island_y + 0.75))
        lines[net] = (island, snap(island_y + 0.75))

    # bottom plate riser in the gap
    middle = snap(left + wa + CAP_GAP / 2)
    for k in range(5):
        via2(canvas, middle, snap(high - 0.6 - k * 0.6))
    lines["vref"] = (middle, snap(high - 0.6 - 4 * 0.6))
    return Capacitors(lines, (x0, y0 - CAP_MARGIN, snap(lines["b"][0] + 0.5), high + CAP_MARGIN))


# ----------------------------------------------------------------------------
# MOS strips
# ----------------------------------------------------------------------------

def columns_of(strip, net):
    """Centres of the diffusion straps of one net, local um."""
    found = []
    for layer, (x0, y0, x1, y1) in strip.pins.get(net, []):
        if layer == "met1" and x0 >= 0 and x1 <= strip.length and y1 - y0 > strip.w / 2:
            found.append(snap((x0 + x1) / 2))
    return found


def ring_sides(strip, net):
    """Centres of the tap ring's two vertical met1 sides, local um."""
    found = []
    for layer, (x0, y0, x1, y1) in strip.pins.get(net, []):
        if layer == "met1" and (x1 < 0 or x0 > strip.length) and y1 - y0 > strip.w:
            found.append(snap((x0 + x1) / 2))
    if len(found) != 2:
        raise LayoutError(f"the strip's ring on {net} has {len(found)} vertical sides, not 2")
    return found


def gate_bar_y(strip, net):
    for layer, (x0, y0, x1, y1) in strip.pins.get(net, []):
        if layer == "met1" and y1 - y0 < 1.0 and (y0 > strip.w or y1 < 0):
            return snap((y0 + y1) / 2)
    raise LayoutError(f"the strip has no gate bar on {net}")


@dataclass
class Block:
    rows: list                  # per row: {net: y of its met3 bus}
    bars: list                  # per row: {gate net: y of its met1 bar}
    columns: list               # gate centres free in every row, left to right
    box: tuple                  # bounding box of the strips' outlines
    spans: list                 # x extent of each strip of the bottom row


def placed(strip, origin, flip, local):
    """x in the core of a local x on a strip drawn at origin, mirrored or not."""
    return snap(origin + strip.local(local, flip))


def draw_block(canvas, option, x0, y0, nets, bulk):
    """A group's strips at their places from lde, the first place at x0, y0. Every diffusion strap and ring
    of a row is joined to a met3 bus of its net across the row; a gate on one of the nets is stubbed to it."""
    strips, places = option.strips, option.places
    rows = sorted({y for _, y, _ in places})
    buses = [{net: snap(y0 + y + strips[0].w * (index + 1) / (len(nets) + 1)) for index, net in enumerate(nets)}
             for y in rows]
    bars = [{} for _ in rows]
    taken, centres = set(), [set() for _ in rows]
    ends = [{} for _ in rows]
    for strip, (px, py, flip) in zip(strips, places):
        row = rows.index(py)
        ox, oy = snap(x0 + px), snap(y0 + py)
        strip.draw(canvas.top, (ox, oy), flip=flip)
        for net in nets:
            for cx in columns_of(strip, net):
                via1(canvas, placed(strip, ox, flip, cx), buses[row][net])
                via2(canvas, placed(strip, ox, flip, cx), buses[row][net])
        sides = [placed(strip, ox, flip, cx) for cx in ring_sides(strip, bulk)]
        for x in sides:
            via1(canvas, x, buses[row][bulk])
            via2(canvas, x, buses[row][bulk])
        ends[row] = {"low": min(ends[row].get("low", sides[0]), *sides),
                     "high": max(ends[row].get("high", sides[0]), *sides)}
        gates = set()
        for name, device in strip.devices.items():
            bar = snap(oy + gate_bar_y(strip, device.gate))
            bars[row][device.gate] = bar
            xs = sorted(placed(strip, ox, flip, finger.x + strip.l / 2) for finger in device.fingers)
            gates.update(xs)
            if device.gate in nets:
                via1(canvas, xs[0], bar)
                vwire(canvas, "met2", xs[0], bar, buses[row][device.gate])
                via2(canvas, xs[0], buses[row][device.gate])
                taken.add(xs[0])
        centres[row] |= gates
    for row, found in enumerate(buses):
        for net, y in found.items():
            hwire(canvas, "met3", ends[row]["low"], ends[row]["high"], y, WIRE3)
    free = sorted(x for x in set.intersection(*centres) if x not in taken)
    outline = (min(snap(x0 + px + strip.bbox[0]) for strip, (px, _, _) in zip(strips, places)),
               min(snap(y0 + py + strip.bbox[1]) for strip, (_, py, _) in zip(strips, places)),
               max(snap(x0 + px + strip.bbox[2]) for strip, (px, _, _) in zip(strips, places)),
               max(snap(y0 + py + strip.bbox[3]) for strip, (_, py, _) in zip(strips, places)))
    spans = sorted((snap(x0 + px + strip.bbox[0]), snap(x0 + px + strip.bbox[2]))
                   for strip, (px, py, _) in zip(strips, places) if py == rows[0])
    return Block(buses, bars, free, outline, spans)


def riser(canvas, block, net, x, low=None, high=None):
    """A met2 line at x through a block's rows, joined to the net's bus or gate bar in every row."""
    ys = []
    for buses, bars in zip(block.rows, block.bars):
        if net in buses:
            via2(canvas, x, buses[net])
            ys.append(buses[net])
        elif net in bars:
            via1(canvas, x, bars[net])
            ys.append(bars[net])
    if not ys:
        raise LayoutError(f"no row of the block has {net}")
    ys += [y for y in (low, high) if y is not None]
    vwire(canvas, "met2", x, min(ys), max(ys))
    return min(ys), max(ys)


# ----------------------------------------------------------------------------
# Buses between the blocks
# ----------------------------------------------------------------------------

class Buses:
    """Horizontal met3 buses, one a net, reached by vertical met2 drops."""

    def __init__(self, canvas, nets, y0):
        self.canvas = canvas
        self.y = {net: snap(y0 + index * TRACK3) for index, net in enumerate(nets)}
        self.reach = {net: [] for net in nets}
        self.drops = []

    @property
    def top(self):
        return max(self.y.values())

    @property
    def bottom(self):
        return min(self.y.values())

    def taken(self, x, low, high):
        return any(abs(x - other) < 1.0 and low < top + 0.5 and high > bottom - 0.5
                   for other, bottom, top, _ in self.drops)

    def drop(self, net, x, y):
        bus = self.y[net]
        low, high = sorted((y, bus))
        for other, bottom, top, name in self.drops:
            if name != net and abs(x - other) < TRACK - 1e-6 and low < top + 0.5 and high > bottom - 0.5:
                raise LayoutError(f"met2 drops of {net} and {name} meet at x = {x}")
        self.drops.append((x, low, high, net))
        vwire(self.canvas, "met2", x, y, bus)
        via2(self.canvas, x, bus)
        self.reach[net].append(x)

    def free(self, candidates, low, high):
        for x in candidates:
            if not self.taken(x, low, high):
                return x
        raise LayoutError("no free place for a met2 drop")

    def finish(self):
        for net, xs in self.reach.items():
            if len(xs) > 1:
                hwire(self.canvas, "met3", min(xs), max(xs), self.y[net], WIRE3)


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

PORT_ORDER = ["vss", "vref", "tail", "x"] + [f"tap{k}" for k in range(16)]
GLOBAL_NETS = ["vss", "c", "s3", "s4", "vref", "a", "b", "d1", "x"]
GAP = 1.0          # between blocks
EDGE_GAP = 0.60    # resistor drawing to its guard ring


def build(sizes=None):
    sizes = lde.read_sizes() if sizes is None else sizes
    figures = lde.core(sizes)
    pair, mirror = figures.kept("pair"), figures.kept("mirror")
    canvas = Canvas("lbg_core")

    # resistor array at the bottom, in its guard ring, tap ports down to the core's edge
    trial = Canvas("trial")
    plan = draw_resistors(trial, sizes, 0.0, 0.0)
    trial.finish()
    left = min(region.bbox().left for region in trial.regions.values()) / 1000
    right = max(region.bbox().right for region in trial.regions.values()) / 1000
    res_x = snap(RING + EDGE_GAP - left)
    res_y = snap(RING + EDGE_GAP + 0.2)
    resistors = draw_resistors(canvas, sizes, res_x, res_y, port_bottom=0.0)
    res_ring = ptap_ring(canvas, RING, RING, snap(res_x + right + EDGE_GAP), snap(res_y + plan.top + 0.2))
    lanes = {net: x for net, (side, x) in resistors.lanes.items() if net in EXTERNAL}
    left_lanes = [x for net, (side, x) in resistors.lanes.items() if net in EXTERNAL and side == "left"]

    # middle band: pnp array, mirror and the two capacitors above the mirror's left part
    band = snap(res_ring.outer[3] + 1.2)
    pnp_x = snap(max(left_lanes) + 0.8)
    pnp = draw_pnp_array(canvas, pnp_x, band, sizes["pnp_cell"])
    first = mirror.strips[0]
    mirror_x = snap(pnp_x + pnp.side + GAP - first.bbox[0])
    mirror_y = snap(band - first.bbox[1])
    rows = draw_block(canvas, mirror, mirror_x, mirror_y, ["s3", "s4", "d1", "x", "vss"], "vss")
    caps = draw_capacitors(canvas, snap(rows.box[0] + 0.5), snap(rows.box[3] + GAP + CAP_MARGIN),
                           sizes["cff_a"], sizes["cff_b"])
    band_top = max(pnp.y + pnp.side + 1.0, caps.box[3] + CAP_CLEAR + WIRE3 / 2, rows.box[3] + 1.0)

    # buses, then the pair above them
    buses = Buses(canvas, GLOBAL_NETS, snap(band_top))
    block = pair.strips[0]
    core_right = max(res_ring.outer[2], rows.box[2])
    pair_width = block.bbox[2] - block.bbox[0] + 2 * (WELL_TO_TAP + RING)
    pair_x = snap(max(0.0, (core_right - pair_width) / 2) + RING + WELL_TO_TAP - block.bbox[0])
    pair_y = snap(buses.top + 1.0 + RING + WELL_TO_TAP - block.bbox[1])
    stack_rows = draw_block(canvas, pair, pair_x, pair_y, ["tail", "x", "d1"], "tail")
    well = stack_rows.box
    canvas.box("nwell", *well)
    pair_ring = ptap_ring(canvas, snap(well[0] - WELL_TO_TAP), snap(well[1] - WELL_TO_TAP),
                          snap(well[2] + WELL_TO_TAP), snap(well[3] + WELL_TO_TAP))

    # resistor exits: c jogs on met1 to the gap between the pnp array and the mirror; the vss lines end on
    # the pnp array's collector bar or a mirror ring above them, else on the vss bus
    jog = snap(res_ring.outer[3] + 0.5)
    c_x = snap((pnp.x + pnp.side + rows.box[0]) / 2)
    for net, x in lanes.items():
        if net == "c":
            vwire(canvas, "met2", x, resistors.top + 1.0, jog)
            via1(canvas, x, jog)
            hwire(canvas, "met1", x, c_x, jog)
            via1(canvas, c_x, jog)
            buses.drop("c", c_x, jog)
        else:
            buses.drop(net, x, resistors.top + 1.0)
    for x in resistors.exits["vss"]:
        x = snap(x)
        via1(canvas, x, res_ring.lines["top"])
        if pnp.x + 0.3 < x < pnp.x + pnp.side - 0.3:
            target = snap(pnp.y + COLLECTOR_Y)
        elif any(low + 0.3 < x < high - 0.3 for low, high in rows.spans):
            target = snap(rows.box[1] + RING / 2)
        else:
            buses.drop("vss", x, resistors.top + 1.0)
            continue
        vwire(canvas, "met2", x, resistors.top + 1.0, target)
        via1(canvas, x, target)

    # pnp tracks up to the buses
    for net in ("a", "c", "vss"):
        for x in pnp.tracks.get(net, []):
            buses.drop(net, x, pnp.track_bottom[net, x])

    # capacitor lines, then the mirror's risers right of the capacitors
    for net in ("a", "b", "vref"):
        x, y = caps.lines[net]
        buses.drop(net, x, y)
    spare = [x for x in rows.columns if x > caps.box[2] + 1.0]
    for net in ("s3", "s4", "d1", "x", "vss"):
        x = buses.free(spare, rows.box[1], buses.top)
        spare.remove(x)
        _, high = riser(canvas, rows, net, x)
        buses.drop(net, x, high)

    # pair: a and b risers placed as mirror images about the rows' middle
    middle = (well[0] + well[2]) / 2
    columns = stack_rows.columns
    left_half = [x for x in columns if x < middle - 6.0]
    for net, side in (("a", -1), ("b", 1)):
        x = left_half[-1] if side < 0 else snap(2 * middle - left_half[-1])
        if x not in columns:
            raise LayoutError(f"the rows have no gate centre at {x} to mirror the a riser")
        columns.remove(x)
        low, _ = riser(canvas, stack_rows, net, x)
        buses.drop(net, x, low)
    for net in ("d1", "x"):
        x = buses.free([c for c in columns if c < middle], buses.bottom, well[3])
        columns.remove(x)
        low, _ = riser(canvas, stack_rows, net, x)
        buses.drop(net, x, low)
    x = buses.free([c for c in columns if c > middle + 12.0], buses.bottom, pair_ring.lines["bottom"])
    via1(canvas, x, pair_ring.lines["bottom"])
    buses.drop("vss", x, pair_ring.lines["bottom"])

    # ports
    top = pair_ring.outer[3]
    for net, offset in (("tail", 12.0), ("x", 20.0)):
        x = min((c for c in columns if c > middle + offset), key=lambda c: c)
        columns.remove(x)
        riser(canvas, stack_rows, net, x, high=top - WIRE / 2)
        canvas.label("met2", net, x, top - 0.16)
    for net in ("vss", "vref"):
        buses.reach[net].append(WIRE3 / 2)
        canvas.label("met3", net, 0.2, buses.y[net])
    for net, x in resistors.ports.items():
        canvas.label("met2", net, x, 0.16)
    labelled = sorted(text for _, text, _, _ in canvas.texts if text not in NAMED_NETS)
    if labelled != sorted(PORT_ORDER):
        raise LayoutError(f"ports labelled: {' '.join(labelled)}; the schematic has {' '.join(PORT_ORDER)}")
    buses.finish()
    canvas.finish()
    parts = dict(pnp=pnp, resistors=resistors, mirror=rows, pair=stack_rows, buses=buses, capacitors=caps,
                 rings=dict(resistors=res_ring, pair=pair_ring))
    return canvas, figures, parts


def centroids(resistors):
    """Offset (dx, dy) of each resistor device's centroid from the array's centre, um."""
    xs, ys = {}, {}
    for unit in resistors.units:
        device = unit.string.split("_")[0]
        xs.setdefault(device, []).append(resistors.column_x(unit.column))
        ys.setdefault(device, []).append(resistors.row_y[unit.row])
    centre_x = (resistors.column_x(0) + resistors.column_x(resistors.columns + 1)) / 2
    centre_y = (resistors.row_y[0] + resistors.row_y[-1]) / 2
    return {device: (sum(xs[device]) / len(xs[device]) - centre_x, sum(ys[device]) / len(ys[device]) - centre_y)
            for device in xs}


def finger_table(figures):
    """sa and sb of every drawn gate, dummies included, grouped by model and terminal nets."""
    groups = {}
    for group, nets in (("pair", lde.PAIR), ("mirror", lde.MIRROR)):
        for strip in figures.strips(group):
            model = f"sky130_fd_pr__{strip.kind}"
            entries = []
            for name, device in strip.devices.items():
                drain, gate, source = nets[name]
                entries += [(name, drain, gate, source, finger.sa, finger.sb) for finger in device.fingers]

            # dummies sit on the pitch of the real gates, on the net of their end diffusion
            first, second = strip.fingers[0], strip.fingers[1]
            pitch = (second.x - first.x) / (second.index - first.index)
            gates = len(strip.order) + strip.left_dummies + strip.right_dummies
            ends = list(range(strip.left_dummies)) + list(range(gates - strip.right_dummies, gates))
            for index in ends:
                x = first.x + (index - first.index) * pitch
                rail = strip.diffusions[0] if index < strip.left_dummies else strip.diffusions[-1]
                entries.append(("dummy", rail, rail, rail, round(x, 4), round(strip.length - x - strip.l, 4)))

            for name, drain, gate, source, sa, sb in entries:
                key = (model, gate, strip.bulk, *sorted((drain, source)))
                found = groups.setdefault(key, dict(model=model, device=name, gate=gate, bulk=strip.bulk,
                                                    ends=sorted((drain, source)), w=strip.w, l=strip.l, fingers=[]))
                found["fingers"].append([round(sa, 4), round(sb, 4)])
    return list(groups.values())


def main():
    canvas, figures, parts = build()
    bare = unringed_wells(canvas.layout, canvas.top)
    if bare:
        raise LayoutError(f"n-wells outside every p-tap ring: {bare}")
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(OUTPUT))
    FINGERS.write_text(json.dumps({"cell": "lbg_core", "layout": str(OUTPUT.relative_to(ROOT)),
                                   "groups": finger_table(figures)}, indent=1) + "\n")
    box = canvas.top.dbbox()
    resistors, pnp = parts["resistors"], parts["pnp"]
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {box.width():.2f} by {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")

    # block outlines
    blocks = {"resistor array and ring": parts["rings"]["resistors"].outer,
              "pnp array": (pnp.x, pnp.y, pnp.x + pnp.side, pnp.y + pnp.side),
              "mirror": parts["mirror"].box,
              "capacitors": parts["capacitors"].box,
              "pair and ring": parts["rings"]["pair"].outer}
    for name, (x0, y0, x1, y1) in blocks.items():
        print(f"  {name:<24} {x1 - x0:7.2f} by {y1 - y0:6.2f} um at ({x0:.2f}, {y0:.2f})")
    print("every n-well other than the pnp bases lies inside a p-tap ring")
    print(f"resistor array: {resistors.rows} rows of {resistors.columns} units between dummies")
    for device, (dx, dy) in sorted(centroids(resistors).items()):
        if device != "dummy":
            print(f"  {device:<4} centroid {dx:+.3f} {dy:+.3f} um from the array's centre")
    for line in lde.report(figures):
        print(line)


if __name__ == "__main__":
    main()
