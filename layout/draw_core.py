# ============================================================================
# draw_core.py   Layout of the NORA ring core on SKY130
# ============================================================================
import itertools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
OUT = ROOT / "build" / "layout"

# ----------------------------------------------------------------------------
# Ring connectivity
# ----------------------------------------------------------------------------
ELEMENTS = 16
ROW = ELEMENTS // 2
FEEDBACK = 3
FEEDBACK_FROM = {(element, polarity): (element + FEEDBACK) % ELEMENTS
                 for element in range(ELEMENTS) for polarity in "np"}
PHASE_ENABLE_VDD = {ROW - 1, ELEMENTS - 1}

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
VIA4  = (71, 44)
MET5  = (72, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
TEXT  = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

# ----------------------------------------------------------------------------
# Drawing rules in nm, from the kit's KLayout deck and Magic's rules
# ----------------------------------------------------------------------------
GRID          = 5
FINGER_N      = 1650   # widest nFET finger
FINGER_P      = 2200   # widest pFET finger
CONTACT       = 170    # licon and mcon
CONTACT_PITCH = 340
CONTACT_GATE  = 55     # licon to gate
DIFF_CONTACT  = 40     # diffusion around licon
DIFF_END      = 60     # diffusion beyond licon along the finger
DIFF_SPACE    = 270
POLY_SPACE    = 210
POLY_DIFF     = 75
ENDCAP        = 130
POLY_STRAP    = (80, 230)      # poly joining a device's fingers above the diffusion
GATE_PAD      = (190, 540)     # poly and li1 pad of a gate contact
GATE_CONTACT  = (280, 450)     # licon and mcon of a gate contact
NPC_BAND      = (180, 550)
PAD_HALF      = 135            # half width of a gate contact's poly pad
LI_TOP        = 20             # li1 of a source or drain ends here
STUB          = 260            # width of a met1 stub
STUB_SPACE    = 400            # stub to stub, centre to centre
ROW_TOP       = 550            # everything of a row stays below this
TAP_HALF      = 170
RAIL_HALF     = 350
TAP_GAP       = 270            # tap to the widest finger
TAP_INSET     = 200            # tap ends inside the nwell at the cell's sides
STRAP_X       = 300            # met1 strap from a lifted latch down to the slice's vss rail
STRAP_M1      = 600
IMPLANT       = 135            # implant beyond diffusion and tap
WELL          = 180            # nwell beyond p diffusion and n tap
TRACK         = 420            # met2 channel pitch
TRACK_MARGIN  = 250            # first channel track beyond a row
CHANNEL_GAP   = 480            # n channel to p channel, so that facing stubs clear
SEGMENT_SPACE = 150            # met2 end to end on one track
COLUMN        = 650            # met3 column pitch
COLUMN_WIDTH  = 330
BAND          = 700            # met4 feedback track pitch
EDGE_PIN      = 700            # in_n from the element's left edge, the out_n tap from the latch's right
PAIR_PIN      = 1600           # the same for in_p and out_p


def nm(text):
    """A SPICE size in um as whole nm."""
    value = float(text.lower().rstrip("u"))
    return int(round(value * 1000))


def snap(value):
    return GRID * int(round(value / GRID))


def snap_down(value):
    return GRID * int(math.floor(value / GRID))


# ----------------------------------------------------------------------------
# Schematic devices
# ----------------------------------------------------------------------------
@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    kind: str
    width: int
    length: int


def read_subcircuit(name):
    """Ports and {instance: Device} of one subcircuit in spice/NAME.sp."""
    lines = []
    for raw in (SPICE / f"{name}.sp").read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = [], {}, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            ports = words[2:] if inside else ports
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            drain, gate, source, _ = words[1:5]
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            kind = "n" if "nfet" in words[5] else "p"
            devices[words[0]] = Device(words[0], drain, gate, source, kind, nm(values["w"]), nm(values["l"]))
    if not devices:
        sys.exit(f"draw_core: no devices of {name} in spice/{name}.sp")
    return ports, devices


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------
class Sheet:
    """One cell under construction; boxes go through a local placement."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.place = lambda x, y: (x, y)
        self.lift = 0
        self.labels = {}

    def box(self, layer, x0, y0, x1, y1):
        (ax, ay), (bx, by) = self.place(x0, y0), self.place(x1, y1)
        if ax == bx or ay == by:
            return
        shape = db.Box(min(ax, bx), min(ay, by) + self.lift, max(ax, bx), max(ay, by) + self.lift)
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def text(self, layer, name, x, y):
        x, y = self.place(x, y)
        y += self.lift
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(name, x, y))
        self.labels[name] = (layer, x, y)

    def merge(self):
        for index in self.layout.layer_indexes():
            shapes = self.cell.shapes(index)
            boxes = db.Region(shapes)
            if boxes.is_empty():
                continue
            texts = [shape.text for shape in shapes.each(db.Shapes.STexts)]
            shapes.clear()
            shapes.insert(boxes.merged())
            for text in texts:
                shapes.insert(text)


def bridge(sheet, xs, y):
    """Fill between via pads on one met2 track that stand closer than the met2 spacing."""
    xs = sorted(set(xs))
    for left, right in zip(xs, xs[1:]):
        if right - left < 185 + 185 + 300:
            sheet.box(MET2, left, y - 130, right, y + 130)


def via1(sheet, x, y):
    sheet.centred(VIA1, x, y, 150, 150)
    sheet.centred(MET1, x, y, 260, 320)
    sheet.centred(MET2, x, y, 320, 260)


def via2(sheet, x, y):
    sheet.centred(VIA2, x, y, 200, 200)
    sheet.centred(MET2, x, y, 370, 280)
    sheet.centred(MET3, x, y, COLUMN_WIDTH, 330)


def via3(sheet, x, y):
    sheet.centred(VIA3, x, y, 200, 200)
    sheet.centred(MET3, x, y, COLUMN_WIDTH, 380)
    sheet.centred(MET4, x, y, 330, 330)


def via4(sheet, x, y):
    sheet.centred(VIA4, x, y, 800, 800)
    sheet.centred(MET4, x, y, 1180, 1180)
    sheet.centred(MET5, x, y, 1600, 1600)


def stack(sheet, x, y, low, high):
    """Vias from metal number low up to metal number high at one point."""
    steps = {1: via1, 2: via2, 3: via3, 4: via4}
    for level in range(low, high):
        steps[level](sheet, x, y)
    for level, layer in ((2, MET2), (3, MET3)):
        if low < level < high:
            sheet.centred(layer, x, y, 500, 500)


# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------
@dataclass
class Column:
    net: str
    x: int = 0
    height: int = 0
    stub: bool = False


@dataclass
class Gate:
    device: Device
    width: int
    x: int = 0
    contacted: bool = False


@dataclass
class Row:
    """Fingers in a local frame: diffusion below y = 0, contacts and channel above."""
    kind: str
    rail: str
    islands: list = field(default_factory=list)
    height: int = 0
    start: int = 0
    end: int = 0

    def gates(self):
        return [item for island in self.islands for item in island if isinstance(item, Gate)]

    def columns(self):
        return [item for island in self.islands for item in island if isinstance(item, Column)]


def fingers(device, geometry):
    """Finger widths of a device, folded by the width that sets the geometry."""
    limit = FINGER_N if device.kind == "n" else FINGER_P
    count = max(1, math.ceil(geometry / limit))
    base = snap_down(device.width / count)
    widths = [base] * count
    for index in range((device.width - base * count) // GRID):
        widths[index % count] += GRID
    return widths


def chain(devices, geometry, kind, rail):
    """Islands of shared diffusion, in the order given, each device turned to share a column."""
    row = Row(kind, rail)
    island = []
    for index, device in enumerate(devices):
        widths = fingers(device, geometry[device.name])
        after = devices[index + 1] if index + 1 < len(devices) else None
        last = island[-1].net if island else None

        def score(ends):
            first, second = ends
            end = first if len(widths) % 2 == 0 else second
            return 2 * (first == last) + (after is not None and end in (after.drain, after.source))

        first, second = max(((device.source, device.drain), (device.drain, device.source)), key=score)
        if first != last:
            if island:
                row.islands.append(island)
            island = [Column(first)]
        for number, width in enumerate(widths):
            island.append(Gate(device, width))
            island.append(Column(second if number % 2 == 0 else first))
    row.islands.append(island)
    row.height = max(gate.width for gate in row.gates())
    for island in row.islands:
        for index, item in enumerate(island):
            if isinstance(item, Column):
                item.height = max(island[k].width for k in (index - 1, index + 1) if 0 <= k < len(island))
    return row


def mark(row, routed):
    """Columns that need a stub, and one contacted finger per device."""
    for column in row.columns():
        column.stub = column.net != row.rail and column.net in routed
    for island in row.islands:
        for index, item in enumerate(island):
            if isinstance(item, Gate):
                item.contacted = False
    by_device = {}
    for island in row.islands:
        for index, item in enumerate(island):
            if isinstance(item, Gate):
                stubs = island[index - 1].stub + island[index + 1].stub
                by_device.setdefault(item.device.name, []).append((stubs, index, item))
    for choices in by_device.values():
        min(choices, key=lambda choice: (choice[0], choice[1]))[2].contacted = True


def pad_half(gate):
    return max(PAD_HALF, gate.device.length // 2) if gate.contacted else gate.device.length // 2


def column_to_gate(column, gate):
    space = gate.device.length // 2 + CONTACT_GATE + CONTACT // 2
    if gate.contacted and column.stub:
        space = max(space, STUB_SPACE)
    if column.height > gate.width:
        space = max(space, CONTACT // 2 + DIFF_CONTACT + POLY_DIFF + gate.device.length // 2)
    return space


def place(row, start):
    """x of every column and finger, from start."""
    x = start
    for number, island in enumerate(row.islands):
        if number:
            x += 2 * (CONTACT // 2 + DIFF_CONTACT) + DIFF_SPACE
        for index, item in enumerate(island):
            if index:
                before = island[index - 1]
                if isinstance(item, Gate):
                    x = before.x + column_to_gate(before, item)
                    if index >= 2:
                        other = island[index - 2]
                        x = max(x, other.x + pad_half(other) + POLY_SPACE + pad_half(item))
                else:
                    x = before.x + column_to_gate(item, before)
            x = snap(x)
            item.x = x
    row.start = start - CONTACT // 2 - DIFF_CONTACT
    row.end = x + CONTACT // 2 + DIFF_CONTACT


def draw_row(sheet, row, width, tie=False):
    """Diffusion, poly, contacts, rail, tap, implants and well of one row in the local frame."""
    height = row.height
    tap_y = -height - TAP_GAP - TAP_HALF
    edge = tap_y - RAIL_HALF
    device_implant = NSDM if row.kind == "n" else PSDM
    half = CONTACT // 2 + DIFF_CONTACT

    # diffusion and contacts
    for island in row.islands:
        for index, item in enumerate(island):
            if isinstance(item, Gate):
                sheet.box(DIFF, island[index - 1].x, -item.width, island[index + 1].x, 0)
                continue
            sheet.box(DIFF, item.x - half, -item.height, item.x + half, 0)
            top = -DIFF_END
            bottom = top
            while top - CONTACT >= -item.height + DIFF_END:
                sheet.centred(LICON, item.x, top - CONTACT // 2, CONTACT, CONTACT)
                bottom = top - CONTACT
                top -= CONTACT_PITCH
            rail = tie or item.net == row.rail
            sheet.box(LI, item.x - CONTACT // 2, tap_y if rail else bottom - 80, item.x + CONTACT // 2,
                      GATE_PAD[1] if tie else LI_TOP)
            if item.stub and not tie:
                sheet.centred(MCON, item.x, -DIFF_END - CONTACT // 2, CONTACT, CONTACT)

    # poly
    for island in row.islands:
        gates = [item for item in island if isinstance(item, Gate)]
        for gate in gates:
            top = GATE_PAD[1] if gate.contacted else POLY_STRAP[1]
            sheet.box(POLY, gate.x - gate.device.length // 2, -gate.width - ENDCAP, gate.x + gate.device.length // 2, top)
            if gate.contacted:
                sheet.box(POLY, gate.x - pad_half(gate), GATE_PAD[0], gate.x + pad_half(gate), GATE_PAD[1])
                sheet.centred(LICON, gate.x, sum(GATE_CONTACT) // 2, CONTACT, CONTACT)
                sheet.box(LI, gate.x - CONTACT // 2, GATE_PAD[0], gate.x + CONTACT // 2, GATE_PAD[1])
                if not tie:
                    sheet.centred(MCON, gate.x, sum(GATE_CONTACT) // 2, CONTACT, CONTACT)
        for name in dict.fromkeys(gate.device.name for gate in gates):
            group = [gate for gate in gates if gate.device.name == name]
            if len(group) > 1:
                sheet.box(POLY, group[0].x - group[0].device.length // 2, POLY_STRAP[0],
                          group[-1].x + group[-1].device.length // 2, POLY_STRAP[1])
    sheet.box(NPC, row.start, NPC_BAND[0], row.end, NPC_BAND[1])
    if tie:
        sheet.box(LI, row.start, GATE_PAD[0], row.end, GATE_PAD[1])

    # rail and tap
    draw_rail(sheet, row.kind, width, tap_y, -height - IMPLANT)

    # implants and well
    sheet.box(device_implant, 0, -height - IMPLANT, width, IMPLANT)
    if row.kind == "p":
        sheet.box(NWELL, 0, edge, width, WELL)
    return edge


def draw_rail(sheet, kind, width, centre, implant_edge):
    """Met1 rail over a contacted tap, with the tap's implant out to implant_edge."""
    sheet.box(TAP, TAP_INSET, centre - TAP_HALF, width - TAP_INSET, centre + TAP_HALF)
    sheet.box(LI, TAP_INSET, centre - CONTACT // 2, width - TAP_INSET, centre + CONTACT // 2)
    first = TAP_INSET + 120 + CONTACT // 2
    for x in range(first, width - first + 1, CONTACT_PITCH):
        sheet.centred(LICON, x, centre, CONTACT, CONTACT)
    for x in range(first, width - first + 1, 2 * CONTACT_PITCH):
        sheet.centred(MCON, x, centre, CONTACT, CONTACT)
    sheet.box(MET1, 0, centre - RAIL_HALF, width, centre + RAIL_HALF)
    sheet.box(PSDM if kind == "n" else NSDM, 0, centre - RAIL_HALF, width, implant_edge)


def row_depth(row):
    """Distance from the rail edge to y = 0 of the local frame."""
    return row.height + TAP_GAP + TAP_HALF + RAIL_HALF


# ----------------------------------------------------------------------------
# Channel routing
# ----------------------------------------------------------------------------
def pack(spans, weight):
    """Left-edge packing of {net: (x0, x1)}; tracks ordered by weight, heaviest first."""
    tracks = []
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for track in tracks:
            if x0 >= track["end"] + SEGMENT_SPACE:
                track["nets"].append(net)
                track["end"] = x1
                break
        else:
            tracks.append({"nets": [net], "end": x1})
    tracks.sort(key=lambda track: -max((weight(net) for net in track["nets"]), key=abs))
    return {net: number for number, track in enumerate(tracks) for net in track["nets"]}, len(tracks)


def slots(width, anchor="left"):
    """Column places: the edge pins, then a grid from the pair pin at the anchored side."""
    if anchor == "right":
        inner = list(range(width - PAIR_PIN, EDGE_PIN + COLUMN - 1, -COLUMN))
        return sorted([width - EDGE_PIN] + inner)
    inner = list(range(PAIR_PIN, width - PAIR_PIN + 1, COLUMN))
    return [EDGE_PIN] + inner + [width - EDGE_PIN]


def fit_width(width):
    """The next width at which the column grid meets the pair pins at both edges."""
    width = max(width, 2 * PAIR_PIN)
    return 2 * PAIR_PIN + COLUMN * math.ceil((width - 2 * PAIR_PIN) / COLUMN)


def free_slot(wanted, places, taken):
    free = [x for x in places if all(abs(x - other) >= COLUMN for other in taken)]
    if not free:
        raise RuntimeError(f"no room for a column near {wanted}")
    return min(free, key=lambda x: (abs(x - wanted), x))


# ----------------------------------------------------------------------------
# Cells with an n row, two channels and a p row
# ----------------------------------------------------------------------------
@dataclass
class Cell:
    """A drawn cell: its outline, its met3 columns and where its labels are."""
    name: str
    width: int
    height: int
    columns: dict
    column_span: dict
    labels: dict
    rows: tuple
    bases: tuple
    sheet: Sheet = None
    lift: int = 0


def plan_rows(order_n, order_p, devices, geometry):
    row_n = chain([devices[name] for name in order_n], geometry, "n", "vss")
    row_p = chain([devices[name] for name in order_p], geometry, "p", "vdd")
    return row_n, row_p


def draw_cell(layout, name, rows, pins, width=None, fixed=None, reserved=(), weights=None,
              orders=({}, {}), ties=None, labels=None, align="left", lift=0):
    """Draw one cell from planned rows.

    pins maps a net to the edges its column reaches ("top", "bottom", or "" for a label only).
    fixed maps a net to its column's x, and reserved holds x where no column may go. ties maps
    a net to the rail that its column joins at the cell's edge. orders rank the nets of each
    channel, highest nearest the other channel and lowest farthest. lift raises the whole drawing.
    """
    row_n, row_p = rows
    fixed = dict(fixed or {})
    weights = weights or {}
    ties = ties or {}
    sheet = Sheet(layout, name)

    # nets with more than one point need wiring
    points = {}
    for row in rows:
        for column in row.columns():
            if column.net != row.rail:
                points[column.net] = points.get(column.net, 0) + 1
        for gate in {gate.device.name: gate for gate in row.gates()}.values():
            points[gate.device.gate] = points.get(gate.device.gate, 0) + 1
    for net in pins:
        points[net] = points.get(net, 0) + 1
    routed = {net for net, count in points.items() if count > 1 or net in pins}
    for row in rows:
        mark(row, routed)

    # width: the wider row, or the columns it needs
    for row in rows:
        place(row, 0)
    kinds = {}
    for row in rows:
        for column in row.columns():
            if column.stub:
                kinds.setdefault(column.net, set()).add(row.kind)
        for gate in row.gates():
            kinds.setdefault(gate.device.gate, set()).add(row.kind)
    count = sum(1 for net in routed if len(kinds.get(net, ())) == 2 or net in pins) + len(reserved)
    needed = max(max(row.end - row.start for row in rows) + 2 * COLUMN, (count + 2) * COLUMN)
    if width is None:
        width = fit_width(needed)
    elif width < needed:
        raise RuntimeError(f"{name}: {needed} nm of devices and columns do not fit {width} nm")
    for row in rows:
        span = row.end - row.start
        start = COLUMN if align == "left" else width - COLUMN - span
        place(row, snap(start + CONTACT // 2 + DIFF_CONTACT))

    # stubs of each row
    stubs = {"n": {}, "p": {}}
    for row in rows:
        for column in row.columns():
            if column.stub:
                stubs[row.kind].setdefault(column.net, []).append(column.x)
        for gate in row.gates():
            if gate.contacted:
                stubs[row.kind].setdefault(gate.device.gate, []).append(gate.x)

    # met3 columns: nets in both rows, or with a pin
    crossing = [net for net in routed if (net in stubs["n"] and net in stubs["p"]) or net in pins]
    columns = {}
    taken = list(reserved)
    for net in sorted(fixed):
        if net in crossing:
            columns[net] = fixed[net]
            taken.append(fixed[net])
    places = slots(width, align)
    for net in sorted((net for net in crossing if net not in columns), key=lambda net: (-weights.get(net, 0), net)):
        xs = sorted(stubs["n"].get(net, []) + stubs["p"].get(net, []))
        columns[net] = free_slot(xs[len(xs) // 2], places, taken)
        taken.append(columns[net])

    # channel tracks, heaviest nets nearest the other channel
    def points_of(kind):
        return {net: sorted(xs + ([columns[net]] if net in columns else [])) for net, xs in stubs[kind].items()}

    def spans(kind):
        return {net: (xs[0] - 185, xs[-1] + 185) for net, xs in points_of(kind).items()}

    def upward(net):
        return orders[0].get(net, net in columns and (net in stubs["p"] or "top" in pins.get(net, "")))

    def downward(net):
        return orders[1].get(net, net in columns and (net in stubs["n"] or "bottom" in pins.get(net, "")))

    tracks_n, count_n = pack(spans("n"), upward)
    tracks_p, count_p = pack(spans("p"), downward)

    # heights
    base_n = row_depth(row_n)
    first_n = base_n + ROW_TOP + TRACK_MARGIN
    top_n = first_n + (count_n - 1) * TRACK
    first_p = top_n + CHANNEL_GAP
    top_p = first_p + (count_p - 1) * TRACK
    base_p = top_p + TRACK_MARGIN + ROW_TOP
    height = base_p + row_depth(row_p)

    def track_y(kind, net):
        if kind == "n":
            return top_n - tracks_n[net] * TRACK
        return first_p + tracks_p[net] * TRACK

    # rows
    sheet.lift = lift
    sheet.place = lambda x, y: (x, base_n + y)
    draw_row(sheet, row_n, width)
    sheet.place = lambda x, y: (x, base_p - y)
    draw_row(sheet, row_p, width)
    sheet.place = lambda x, y: (x, y)

    # stubs and tracks
    for kind, base, sign, row in (("n", base_n, 1, row_n), ("p", base_p, -1, row_p)):
        gate_xs = {gate.x for gate in row.gates() if gate.contacted}
        for net, xs in stubs[kind].items():
            y = track_y(kind, net)
            for x in xs:
                start = base + sign * (GATE_PAD[0] + 30 if x in gate_xs else -DIFF_END - CONTACT - 60)
                sheet.box(MET1, x - STUB // 2, min(start, y), x + STUB // 2, max(start, y))
                via1(sheet, x, y)
            xs = points_of(kind)[net]
            sheet.box(MET2, xs[0], y - 70, xs[-1], y + 70)
            bridge(sheet, xs, y)

    # columns
    column_span = {}
    for net, x in columns.items():
        ys = [track_y(kind, net) for kind in ("n", "p") if net in stubs[kind]]
        for y in ys:
            via2(sheet, x, y)
        edges = pins.get(net, "")
        bottom = -lift if "bottom" in edges else min(ys) - 165
        top = height if "top" in edges else max(ys) + 165
        sheet.box(MET3, x - COLUMN_WIDTH // 2, bottom, x + COLUMN_WIDTH // 2, top)
        column_span[net] = (bottom, top)

    # dummy gate columns tied to the rails
    for net, rail in ties.items():
        stack(sheet, columns[net], RAIL_HALF if rail == "vss" else height - RAIL_HALF, 1, 3)

    # labels, at the edge end of a column or on a rail
    for port, (layer, where) in (labels or {}).items():
        if layer == MET3:
            low_y, high_y = column_span[where]
            edges = pins.get(where, "")
            y = high_y - 200 if "top" in edges else low_y + 200 if "bottom" in edges else (low_y + high_y) // 2
            sheet.text(MET3, port, columns[where], y)
        else:
            sheet.text(MET1, port, width // 2, RAIL_HALF if where == "bottom" else height - RAIL_HALF)

    sheet.lift = 0
    sheet.merge()
    spans_final = {net: (low + lift, high + lift) for net, (low, high) in column_span.items()}
    return Cell(name, width, height + lift, columns, spans_final, sheet.labels, rows,
                (base_n + lift, base_p + lift), sheet, lift)


def dummy_layout(layout, name, drawn):
    """An end dummy: the rows of a drawn cell with every device tied to its rail."""
    sheet = Sheet(layout, name)
    row_n, row_p = drawn.rows
    base_n, base_p = drawn.bases
    sheet.place = lambda x, y: (x, base_n + y)
    draw_row(sheet, row_n, drawn.width, tie=True)
    sheet.place = lambda x, y: (x, base_p - y)
    draw_row(sheet, row_p, drawn.width, tie=True)
    sheet.place = lambda x, y: (x, y)
    slice_rail(sheet, drawn.width, drawn.lift)
    sheet.merge()
    return sheet.cell


# ----------------------------------------------------------------------------
# The element, the initial element and the latch
# ----------------------------------------------------------------------------
# The devices on out_n and out_p stand together at the left, under the pins
ORDER_N = ["xn_foot", "xn_in", "xn_dummy", "xp_pre", "xp_keep", "xn_outn", "xp_outn", "xrd_n1", "xrd_n2",
           "xen_n_n1", "xen_n_n2", "xpre_n_n2", "xpre_n_n1", "xpre_p_n1", "xpre_p_n2", "xen_p_n2", "xen_p_n1"]
ORDER_P = ["xp_head", "xp_in", "xp_dummy", "xn_pre", "xn_keep", "xn_outp", "xp_outp", "xrd_p1", "xrd_p2",
           "xen_n_p1", "xen_n_p2", "xpre_n_p2", "xpre_n_p1", "xpre_p_p1", "xpre_p_p2", "xen_p_p2", "xen_p_p1"]
START = {"xn_dummy": "xn_start", "xp_dummy": "xp_start"}
LATCH_N = ["xsync_n", "xhold_n2", "xhold_n1"]
LATCH_P = ["xsync_p", "xhold_p2", "xhold_p1"]
DYNAMIC = {"out_n": 3, "out_p": 3, "in_n": 2, "in_p": 2, "outb_n": 1, "outb_p": 1, "fb_n": 1, "fb_p": 1}
# Dynamic nets next to the other channel, each beside one that switches the same way (out_n and
# outb_p fall, out_p and outb_n rise); in_n, alone in the p channel, on its top track
ORDER_CHANNEL_N = {"out_n": 9, "outb_p": 8, "in_p": 7, "outb_n": 6, "out_p": 5, "foot_n": -9}
ORDER_CHANNEL_P = {"out_p": 9, "outb_n": 8, "head_p": -6, "outb_p": -7, "out_n": -8, "in_n": -9}
LATCH_CHANNEL_N = {"out_n": 9, "out_p": -9}
LATCH_CHANNEL_P = {"out_p": 9, "out_n": -9}
ELEMENT_EDGES = {
    "in_n": "top", "in_p": "top", "out_n": "top", "out_p": "top", "outb_n": "top", "outb_p": "top",
    "fb_n": "top", "fb_p": "top", "start_b": "top", "start": "bottom", "precharge": "bottom",
    "precharge_b": "bottom", "enable": "bottom", "enable_b": "bottom", "phase_enable": "bottom",
    "phase": "bottom", "en_n": "", "en_p": "",
}
LATCH_EDGES = {"out_n": "top", "out_p": "top", "static": "bottom", "static_b": "bottom"}
# Nets that switch the opposite way at one firing, whose columns keep APART: coupling between
# them counts twice
OPPOSITE = {"out_n": ("out_p", "outb_n", "in_p"), "out_p": ("out_n", "outb_p", "in_n"),
            "outb_n": ("outb_p", "out_n"), "outb_p": ("outb_n", "out_p")}
APART = 3 * COLUMN


def element_devices():
    """Devices of both elements under one naming, the start devices under the dummies' names."""
    _, element = read_subcircuit("nora_element")
    _, initial = read_subcircuit("nora_initial")
    for dummy, start in START.items():
        initial[dummy] = initial.pop(start)
    if set(element) != set(initial):
        sys.exit("draw_core: nora_element and nora_initial hold different devices")
    geometry = {name: max(element[name].width, initial[name].width) for name in element}
    return element, initial, geometry


def renamed(devices):
    """The element's devices with the dummy and start gates on the nets start and start_b."""
    out = {}
    for name, device in devices.items():
        gate = {"xn_dummy": "start", "xp_dummy": "start_b"}.get(name, device.gate)
        out[name] = Device(name, device.drain, gate, device.source, device.kind, device.width, device.length)
    return out


def element_layout(layout, name, devices, geometry, width=None, fixed=None, reserved=()):
    rows = plan_rows(ORDER_N, ORDER_P, renamed(devices), geometry)
    ports, _ = read_subcircuit(name)
    labels = {port: (MET3, {"start_pulse": "start", "start_pulse_b": "start_b"}.get(port, port))
              for port in ports if port not in ("vdd", "vss")}
    labels["vss"] = (MET1, "bottom")
    labels["vdd"] = (MET1, "top")
    ties = {"start": "vss", "start_b": "vdd"} if name == "nora_element" else {}
    return draw_cell(layout, name, rows, ELEMENT_EDGES, width=width, fixed=fixed, reserved=reserved,
                     weights=DYNAMIC, orders=(ORDER_CHANNEL_N, ORDER_CHANNEL_P), ties=ties, labels=labels)


def latch_layout(layout, width=None, height=None):
    """The latch at its own height, at the top of the slice, with the slice's vss rail below it."""
    ports, devices = read_subcircuit("sync_latch")
    geometry = {name: device.width for name, device in devices.items()}
    rows = plan_rows(LATCH_N, LATCH_P, devices, geometry)
    labels = {port: (MET3, port) for port in ports if port not in ("vdd", "vss")}
    labels["vdd"] = (MET1, "top")
    fixed = {"out_n": width - EDGE_PIN, "out_p": width - PAIR_PIN} if width else {}
    natural = draw_cell(scratch(), "sync_latch", plan_rows(LATCH_N, LATCH_P, devices, geometry), LATCH_EDGES,
                        width=width, fixed=fixed, orders=(LATCH_CHANNEL_N, LATCH_CHANNEL_P), align="right")
    lift = (height or natural.height) - natural.height
    cell = draw_cell(layout, "sync_latch", rows, LATCH_EDGES, width=natural.width, fixed=fixed,
                     orders=(LATCH_CHANNEL_N, LATCH_CHANNEL_P), labels=labels, align="right", lift=lift)
    slice_rail(cell.sheet, cell.width, lift)
    cell.sheet.text(MET1, "vss", cell.width // 2, RAIL_HALF)
    cell.sheet.merge()
    return cell


def slice_rail(sheet, width, lift):
    """The slice's bottom vss rail under a lifted cell, strapped up to the cell's own vss rail."""
    if lift:
        draw_rail(sheet, "n", width, RAIL_HALF, 2 * RAIL_HALF)
        sheet.box(MET1, STRAP_X, 0, STRAP_X + STRAP_M1, lift + 2 * RAIL_HALF)


def scratch():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def plan_slice(element, geometry):
    """Widths of element and latch, and the element's pin columns.

    The in pins stand 0.7 and 1.6 um from the element's left edge, and the latch's out columns
    as far from its right edge. Row B's outb columns come down into row A's element at the
    mirror places of row A's outb columns, so those places stay free of columns.
    """
    trial = element_layout(scratch(), "nora_element", element, geometry, reserved=(-10**9,) * 2)
    width = trial.width
    latch_width = latch_layout(scratch()).width
    latch_width += (2 * PAIR_PIN - width - latch_width) % COLUMN
    pitch = width + latch_width
    places = slots(width)
    fixed = {"in_n": EDGE_PIN, "in_p": PAIR_PIN}
    taken, reserved = list(fixed.values()), []
    for net in ["outb_n", "outb_p", "out_n", "out_p", "fb_n", "fb_p", "start_b"]:
        def allowed(x):
            if any(abs(x - other) < COLUMN for other in taken + reserved):
                return False
            if any(abs(x - fixed[other]) < APART for other in OPPOSITE.get(net, ()) if other in fixed):
                return False
            if net.startswith("outb"):
                mirror = pitch - x
                return mirror < width - COLUMN and all(abs(mirror - other) >= COLUMN for other in taken + [x])
            if net.startswith("out"):
                return all(abs(pitch - x - fixed[other]) >= COLUMN for other in ("outb_n", "outb_p"))
            return True
        fixed[net] = min((x for x in places if allowed(x)), key=lambda x: (abs(x - trial.columns[net]), x))
        taken.append(fixed[net])
        if net.startswith("outb"):
            reserved.append(pitch - fixed[net])
    second = element_layout(scratch(), "nora_element", element, geometry, width=width, fixed=fixed, reserved=reserved)
    pins = {net: second.columns[net] for net in ELEMENT_EDGES if net in second.columns}
    return width, latch_width, pins, reserved


# ----------------------------------------------------------------------------
# Ring of 16: two rows of eight slices, row B turned by 180 degrees
# ----------------------------------------------------------------------------
# Gap between the rows, heights above row A's inner edge
GAP         = 3500
LINK_N      = GAP // 2 - 350                        # n link track
LINK_P      = LINK_N - (PAIR_PIN - EDGE_PIN)        # p link track, lower by the pins' offset
RUN_N       = LINK_N                                # met4 run from the element to its latch, n
RUN_P       = -100                                  # the same, p, just inside row A's edge
LINK_WIDTH  = 280
TURN        = EDGE_PIN - 350                        # loop width at the row's end
# Feedback band on met4 below each row's inner edge
BAND_FIRST  = 1000
BAND_WIDTH  = 300
BAND_GAP    = 300
# Bus region below row A, lines from the bottom edge up
BUSES       = ["precharge", "precharge_b", "enable", "enable_b", "static_b", "static", "vdd"]
BUS_FIRST   = 800
BUS_PITCH   = 1100
BUS_WIDTH   = 400
# Power straps on met3 beyond the dummies, distance from the core
STRAP_WIDTH = 1000
STRAPS      = {"vdd": 1500, "vss": 3000}
# Met5 lines of the bus trunk and of row B's phases, width plus spacing
MET5_PITCH  = 3200
LABEL_INSET = 300
ELEMENT_NETS = {"out_n": "n", "out_p": "p", "outb_n": "nb", "outb_p": "pb", "en_n": "en_n", "en_p": "en_p"}


@dataclass
class Feedback:
    dest: int
    source: int
    polarity: str
    half: int
    outb: int
    fb: int
    crossing: bool
    track: int = 0
    low: int = 0
    high: int = 0
    depth: int = 0

    def met3(self):
        return GAP + self.depth if self.crossing else 0

    def met4(self):
        return self.high - self.low


class Ring:
    """Ring geometry in core coordinates: x from the left dummy slice, y from the bottom edge."""

    def __init__(self, element, latch):
        self.element, self.latch = element, latch
        self.pitch = element.width + latch.width
        self.bus_height = BUS_FIRST + (len(BUSES) - 1) * BUS_PITCH + BUS_WIDTH // 2 + 500
        self.y_inner = self.bus_height + element.height
        self.total = 2 * self.y_inner + GAP
        self.core = (ROW + 2) * self.pitch

    def rotate(self, half, x, y):
        return (x, y) if half == 0 else (self.core - x, self.total - y)

    def at(self, index, x, y):
        """A point of a slice (element from x = 0, latch beyond it) in core coordinates."""
        half, slot = divmod(index, ROW)
        return self.rotate(half, (slot + 1) * self.pitch + x, self.bus_height + y)

    def column_x(self, index, net):
        return self.at(index, self.element.columns[net], 0)[0]

    def column_reach(self, index, net):
        """Lowest and highest y of an element's column in core coordinates."""
        low, high = self.element.column_span[net]
        ys = [self.at(index, 0, low)[1], self.at(index, 0, high)[1]]
        return min(ys), max(ys)

    def inner(self, half):
        return self.y_inner if half == 0 else self.total - self.y_inner

    def band_y(self, half, depth):
        return self.y_inner - depth if half == 0 else self.total - self.y_inner + depth


def plan_feedback(ring, start_b_left):
    """Feedback links on each row's met4 band, padded to one length. Returns (links, extras, length)."""
    links = []
    for dest in range(ELEMENTS):
        for polarity in "np":
            source = FEEDBACK_FROM[dest, polarity]
            half = dest // ROW
            links.append(Feedback(dest, source, polarity, half, ring.column_x(source, "outb_" + polarity),
                                  ring.column_x(dest, "fb_" + polarity), source // ROW != half))
    extras = [Feedback(0, 0, "start_b", 0, start_b_left, ring.column_x(0, "start_b"), False)]
    target = max(abs(link.outb - link.fb) + (GAP + BAND_FIRST if link.crossing else 0) for link in links)

    def order(link):
        low, high = sorted((link.outb, link.fb))
        return (not link.crossing, link.polarity, low if link.half == 0 else -high, link.dest % ROW)

    while True:
        tracks = {0: [], 1: []}
        longest = target
        for link in sorted(links, key=order) + extras:
            taken = tracks[link.half]
            for number in range(len(taken) + 1):
                if number == len(taken):
                    taken.append([])
                depth = BAND_FIRST + number * BAND
                low, high = sorted((link.outb, link.fb))
                if link.polarity != "start_b":
                    pad = target - (high - low) - (GAP + depth if link.crossing else 0)
                    longest = max(longest, target - pad)
                    if pad > 0 and link.half == 0:
                        high += pad
                    elif pad > 0:
                        low -= pad
                reach = (low - 165, high + 165)
                if all(reach[1] + BAND_GAP <= other[0] or other[1] + BAND_GAP <= reach[0] for other in taken[number]):
                    taken[number].append(reach)
                    link.track, link.low, link.high, link.depth = number, low, high, depth
                    break
        if longest <= target:
            return links, extras, target
        target = longest


def nearest_free(wanted, keep_off):
    """The x nearest wanted, on a 50 nm grid, at least distance from each (x, distance) in keep_off."""
    for step in range(0, 400000):
        x = snap(wanted) + (step + 1) // 2 * 50 * (1 if step % 2 else -1)
        if all(abs(x - other) >= distance for other, distance in keep_off):
            return x
    raise RuntimeError(f"no room near {wanted}")


def draw_ring(layout, cells, ring):
    element, latch = cells["nora_element"], cells["sync_latch"]
    pitch, total, core = ring.pitch, ring.total, ring.core
    report = {}

    # feedback plan and the ring's extent
    straps_out = max(STRAPS.values()) + STRAP_WIDTH
    links, extras, length = plan_feedback(ring, -straps_out - 500)
    low = min([-straps_out - 500] + [link.low - 500 for link in links + extras])
    high = max([core + straps_out + 500] + [link.high + 500 for link in links + extras])
    margin = snap(max(-low, high - core))
    extras[0].low = -margin
    sheet = Sheet(layout, "ring16")
    top = sheet.cell

    def core_frame(x, y):
        return x + margin, y

    # instances
    turn = db.Trans(db.Trans.R180, core, total)
    shift = db.Trans(margin, 0)
    for half in (0, 1):
        rotate = turn if half else db.Trans()
        for slot in range(ROW + 2):
            index = half * ROW + slot - 1
            end = slot in (0, ROW + 1)
            body = "nora_dummy" if end else "nora_initial" if index == 0 else "nora_element"
            beside = "sync_dummy" if end else "sync_latch"
            for name, x in ((body, slot * pitch), (beside, slot * pitch + element.width)):
                top.insert(db.CellInstArray(layout.cell(name).cell_index(), shift * rotate * db.Trans(x, ring.bus_height)))

    bus_y = {net: BUS_FIRST + number * BUS_PITCH for number, net in enumerate(BUSES)}
    inner = ring.y_inner
    link_y = {"n": inner + LINK_N, "p": inner + LINK_P}
    run_y = {"n": inner + RUN_N, "p": inner + RUN_P}
    pins = {"n": EDGE_PIN, "p": PAIR_PIN}
    lengths = {"link": {}, "run": {}}
    taps = {}

    for half in (0, 1):
        sheet.place = lambda x, y, half=half: core_frame(*ring.rotate(half, x, y))

        for slot in range(ROW):
            left = (slot + 1) * pitch
            edge = left + pitch
            for polarity in "np":
                pin, y = pins[polarity], link_y[polarity]

                # element to its latch on met4
                start = left + element.columns["out_" + polarity]
                tap = edge - pin
                rise = run_y[polarity]
                sheet.box(MET3, start - COLUMN_WIDTH // 2, inner, start + COLUMN_WIDTH // 2, rise + 190)
                via3(sheet, start, rise)
                sheet.box(MET4, start, rise - BAND_WIDTH // 2, tap, rise + BAND_WIDTH // 2)
                via3(sheet, tap, rise)
                lengths["run"].setdefault(polarity, []).append({"met3": max(rise - inner, 0), "met4": tap - start})

                # latch tap to the next element's input, or the turn to row B
                sheet.box(MET3, tap - COLUMN_WIDTH // 2, inner, tap + COLUMN_WIDTH // 2, max(y, rise) + 190)
                via2(sheet, tap, y)
                if slot < ROW - 1:
                    sheet.box(MET3, edge + pin - COLUMN_WIDTH // 2, inner, edge + pin + COLUMN_WIDTH // 2, y + 165)
                    via2(sheet, edge + pin, y)
                    sheet.box(MET2, tap, y - LINK_WIDTH // 2, edge + pin, y + LINK_WIDTH // 2)
                    lengths["link"].setdefault(polarity, []).append({"met3": 2 * (y - inner), "met2": 2 * pin})
                else:
                    back = total - y
                    bend = tap + TURN
                    sheet.box(MET2, tap, y - LINK_WIDTH // 2, bend + LINK_WIDTH // 2, y + LINK_WIDTH // 2)
                    sheet.box(MET2, bend - LINK_WIDTH // 2, y - LINK_WIDTH // 2, bend + LINK_WIDTH // 2, back + LINK_WIDTH // 2)
                    sheet.box(MET2, tap, back - LINK_WIDTH // 2, bend + LINK_WIDTH // 2, back + LINK_WIDTH // 2)
                    via2(sheet, tap, back)
                    sheet.box(MET3, tap - COLUMN_WIDTH // 2, back - 165, tap + COLUMN_WIDTH // 2, total - inner)
                    lengths["link"].setdefault(polarity, []).append(
                        {"met3": (y - inner) + (total - inner - back), "met2": 2 * TURN + back - y})

        # element and latch columns to the bus lines
        ends = {}
        for slot in range(ROW):
            index = half * ROW + slot
            left = (slot + 1) * pitch
            drops = [(element.columns[net], bus) for net, bus in (
                ("precharge", "precharge"), ("precharge_b", "precharge_b"), ("enable", "enable"),
                ("enable_b", "enable_b"),
                ("phase_enable", "vdd" if index in PHASE_ENABLE_VDD else "static"))]
            drops += [(element.width + latch.columns[net], net) for net in ("static", "static_b")]
            for x, bus in drops:
                x += left
                sheet.box(MET3, x - COLUMN_WIDTH // 2, bus_y[bus] - 165, x + COLUMN_WIDTH // 2, ring.bus_height)
                via2(sheet, x, bus_y[bus])
                ends.setdefault(bus, []).append(x)
        for bus, xs in ends.items():
            x0, x1 = min(xs) - 185, max(xs) + 185
            if bus == "vdd":
                x0, x1 = -straps_out, core + straps_out
            sheet.box(MET2, x0, bus_y[bus] - BUS_WIDTH // 2, x1, bus_y[bus] + BUS_WIDTH // 2)
            taps[bus, half] = [ring.rotate(half, x, 0)[0] for x in xs]

        # rails out to the straps
        for y0 in (ring.bus_height, inner - 2 * RAIL_HALF):
            sheet.box(MET1, -straps_out, y0, 0, y0 + 2 * RAIL_HALF)
            sheet.box(MET1, core, y0, core + straps_out, y0 + 2 * RAIL_HALF)

    # power straps at both ends
    sheet.place = core_frame
    joins = {
        "vdd": [(inner - RAIL_HALF, 1), (total - inner + RAIL_HALF, 1), (bus_y["vdd"], 2), (total - bus_y["vdd"], 2)],
        "vss": [(ring.bus_height + RAIL_HALF, 1), (total - ring.bus_height - RAIL_HALF, 1)],
    }
    for net, distance in STRAPS.items():
        for x in (-distance - STRAP_WIDTH // 2, core + distance + STRAP_WIDTH // 2):
            sheet.box(MET3, x - STRAP_WIDTH // 2, 0, x + STRAP_WIDTH // 2, total)
            for y, level in joins[net]:
                for dx in (-250, 250):
                    stack(sheet, x + dx, y, level, 3)
        sheet.text(MET3, net, -distance - STRAP_WIDTH // 2, total // 2)

    # feedback band; a column that stops short of its track is carried on to it
    def land(index, net, x, y):
        via3(sheet, x, y)
        low, high = ring.column_reach(index, net)
        if y - 190 < low:
            sheet.box(MET3, x - COLUMN_WIDTH // 2, y - 190, x + COLUMN_WIDTH // 2, low + 1)
        if y + 190 > high:
            sheet.box(MET3, x - COLUMN_WIDTH // 2, high - 1, x + COLUMN_WIDTH // 2, y + 190)

    for link in links + extras:
        y = ring.band_y(link.half, link.depth)
        sheet.box(MET4, link.low, y - BAND_WIDTH // 2, link.high, y + BAND_WIDTH // 2)
        if link.polarity == "start_b":
            land(0, "start_b", link.fb, y)
            continue
        land(link.dest, "fb_" + link.polarity, link.fb, y)
        if link.crossing:
            via3(sheet, link.outb, y)
        else:
            land(link.source, "outb_" + link.polarity, link.outb, y)
        if link.crossing:
            edge = ring.inner(1 - link.half)
            sheet.box(MET3, link.outb - COLUMN_WIDTH // 2, min(edge, y - 190), link.outb + COLUMN_WIDTH // 2, max(edge, y + 190))
    sheet.text(MET4, "start_pulse_b", extras[0].low + LABEL_INSET, ring.band_y(0, extras[0].depth))

    # phases: row A straight down on met3, row B down on met5
    phase_x = {}
    for index in range(ELEMENTS):
        x = phase_x[index] = ring.column_x(index, "phase")
        if index < ROW:
            sheet.box(MET3, x - COLUMN_WIDTH // 2, 0, x + COLUMN_WIDTH // 2, ring.bus_height)
            sheet.text(MET3, f"phase{index}", x, LABEL_INSET)
        else:
            y = total - ring.bus_height + 900
            sheet.box(MET3, x - COLUMN_WIDTH // 2, total - ring.bus_height, x + COLUMN_WIDTH // 2, y + 190)
            stack(sheet, x, y, 3, 5)
            sheet.box(MET5, x - MET5_PITCH // 4, 0, x + MET5_PITCH // 4, y)
            sheet.text(MET5, f"phase{index}", x, LABEL_INSET + 500)

    # start_pulse straight down from element 0
    x = ring.column_x(0, "start")
    sheet.box(MET3, x - COLUMN_WIDTH // 2, 0, x + COLUMN_WIDTH // 2, ring.bus_height)
    sheet.text(MET3, "start_pulse", x, LABEL_INSET)

    # bus trunk: ports in the middle of the bottom edge, a met5 line up to the middle of row B's
    # taps and a met4 branch over row A's bus line to the middle of row A's taps
    offsets = [element.columns[net] for net in ("precharge", "precharge_b", "enable", "enable_b", "phase_enable", "phase")]
    offsets += [element.width + latch.columns[net] for net in ("static", "static_b")]
    columns = {half: [ring.at(index, x, 0)[0] for index in range(half * ROW, (half + 1) * ROW) for x in offsets]
               for half in (0, 1)}
    columns[0].append(ring.column_x(0, "start"))
    phase_lines = [(phase_x[index], MET5_PITCH) for index in range(ROW, ELEMENTS)]

    def plan(order):
        lines, placed = list(phase_lines), {}
        for net in order:
            middle = {half: (min(taps[net, half]) + max(taps[net, half])) // 2 for half in (0, 1)}
            up = nearest_free(middle[1], lines + [(x, 900) for x in columns[1]])
            branch = nearest_free(middle[0], [(x, 900) for x in columns[0]])
            lines.append((up, MET5_PITCH))
            placed[net] = (up, branch, {half: max(abs(x - feed) for x in taps[net, half]) / pitch
                                        for half, feed in ((0, branch), (1, up))})
        return placed

    # the order of placing the lines that gives the shortest farthest reach
    trunk = min((plan(order) for order in itertools.permutations(BUSES[:-1])),
                key=lambda placed: max(max(reach.values()) for _, _, reach in placed.values()))
    feeds = {}
    for net, (up, branch, reach) in trunk.items():
        y_a, y_b = bus_y[net], total - bus_y[net]
        sheet.box(MET5, up - MET5_PITCH // 4, 0, up + MET5_PITCH // 4, y_b + 800)
        stack(sheet, up, y_b, 2, 5)
        via4(sheet, up, y_a)
        sheet.box(MET4, min(up, branch), y_a - BAND_WIDTH // 2, max(up, branch), y_a + BAND_WIDTH // 2)
        stack(sheet, branch, y_a, 2, 4)
        sheet.text(MET5, net, up, LABEL_INSET + 500)
        feeds[net] = reach

    # ring nets that benches probe, on the elements' own pins
    for index in range(ELEMENTS):
        for port, name in ELEMENT_NETS.items():
            layer, x, y = element.labels[port]
            sheet.text(layer, f"{name}{index}", *ring.at(index, x, y))

    sheet.merge()
    report.update(links=links, length=length, lengths=lengths, feeds=feeds, width=core + 2 * margin)
    return report


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
def write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    element, initial, geometry = element_devices()
    width, latch_width, pins, reserved = plan_slice(element, geometry)

    layout = scratch()
    cells = {}
    for name, devices in (("nora_element", element), ("nora_initial", initial)):
        cells[name] = element_layout(layout, name, devices, geometry, width=width, fixed=pins, reserved=reserved)
    cells["sync_latch"] = latch_layout(layout, width=latch_width, height=cells["nora_element"].height)
    dummy_layout(layout, "nora_dummy", cells["nora_element"])
    dummy_layout(layout, "sync_dummy", cells["sync_latch"])
    ring = Ring(cells["nora_element"], cells["sync_latch"])
    report = draw_ring(layout, cells, ring)

    for name, cell in cells.items():
        write(layout, cell.sheet.cell, OUT / f"{name}.gds")
    write(layout, layout.cell("ring16"), OUT / "ring16.gds")

    # sizes and lengths
    for cell in cells.values():
        print(f"{cell.name:13s} {cell.width / 1000:7.2f} x {cell.height / 1000:6.2f} um")
    print(f"{'ring16':13s} {report['width'] / 1000:7.2f} x {ring.total / 1000:6.2f} um")
    for kind, by_polarity in report["lengths"].items():
        for polarity, rows in sorted(by_polarity.items()):
            for number, row in enumerate(rows):
                layers = "  ".join(f"{layer} {value / 1000:5.2f}" for layer, value in sorted(row.items()))
                print(f"{kind} {polarity} {number:2d}  {layers}  total {sum(row.values()) / 1000:5.2f} um")
    for net, reach in report["feeds"].items():
        print(f"bus {net:11s} farthest tap from its feed: row A {reach[0]:4.2f}, row B {reach[1]:4.2f} slices")
    for link in report["links"]:
        print(f"feedback {link.source:2d} -> {link.dest:2d} {link.polarity}  track {link.track:2d}"
              f"  met3 {link.met3() / 1000:5.2f}  met4 {link.met4() / 1000:6.2f}"
              f"  total {(link.met3() + link.met4()) / 1000:6.2f} um")


if __name__ == "__main__":
    main()
