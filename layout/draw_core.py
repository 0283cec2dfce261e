# ============================================================================
# draw_core.py   Layout of the NORA ring core on SKY130
# ============================================================================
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
INPUT_FROM = {element: (element - 1) % ELEMENTS for element in range(ELEMENTS)}
FEEDBACK_FROM = {element: (element + FEEDBACK) % ELEMENTS for element in range(ELEMENTS)}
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
STRAP         = (80, 230)      # poly strap above the diffusion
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
IMPLANT       = 135            # implant beyond diffusion and tap
WELL          = 180            # nwell beyond p diffusion and n tap
TRACK         = 420            # met2 channel pitch
TRACK_MARGIN  = 250            # first channel track beyond a row
CHANNEL_GAP   = 480            # n channel to p channel, so that facing stubs clear
SEGMENT_SPACE = 150            # met2 end to end on one track
COLUMN        = 700            # met3 column pitch
COLUMN_WIDTH  = 330
BAND          = 700            # met4 feedback track pitch
EDGE_PIN      = 700            # in_n and out_n from the element's edges
PAIR_PIN      = 1500           # in_p and out_p from the element's edges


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
        self.labels = {}

    def box(self, layer, x0, y0, x1, y1):
        (ax, ay), (bx, by) = self.place(x0, y0), self.place(x1, y1)
        if ax == bx or ay == by:
            return
        shape = db.Box(min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def text(self, layer, name, x, y):
        x, y = self.place(x, y)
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
    well_kind = "p" if row.kind == "p" else "n"
    height = row.height
    tap_y = -height - TAP_GAP - TAP_HALF
    edge = tap_y - RAIL_HALF
    device_implant, tap_implant = (NSDM, PSDM) if row.kind == "n" else (PSDM, NSDM)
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
            top = GATE_PAD[1] if gate.contacted else STRAP[1]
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
                sheet.box(POLY, group[0].x - group[0].device.length // 2, STRAP[0],
                          group[-1].x + group[-1].device.length // 2, STRAP[1])
    sheet.box(NPC, row.start, NPC_BAND[0], row.end, NPC_BAND[1])
    if tie:
        sheet.box(LI, row.start + CONTACT // 2 - half, GATE_PAD[0], row.end - CONTACT // 2 + half, GATE_PAD[1])

    # rail and tap
    sheet.box(TAP, TAP_INSET, tap_y - TAP_HALF, width - TAP_INSET, tap_y + TAP_HALF)
    sheet.box(LI, TAP_INSET, tap_y - CONTACT // 2, width - TAP_INSET, tap_y + CONTACT // 2)
    first = TAP_INSET + 120 + CONTACT // 2
    for x in range(first, width - first + 1, CONTACT_PITCH):
        sheet.centred(LICON, x, tap_y, CONTACT, CONTACT)
    for x in range(first, width - first + 1, 2 * CONTACT_PITCH):
        sheet.centred(MCON, x, tap_y, CONTACT, CONTACT)
    sheet.box(MET1, 0, edge, width, tap_y + RAIL_HALF)

    # implants and well
    boundary = -height - IMPLANT
    sheet.box(device_implant, 0, boundary, width, IMPLANT)
    sheet.box(tap_implant, 0, edge, width, boundary)
    if well_kind == "p":
        sheet.box(NWELL, 0, edge, width, WELL)
    return edge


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
    tracks.sort(key=lambda track: -max(weight(net) for net in track["nets"]))
    return {net: number for number, track in enumerate(tracks) for net in track["nets"]}, len(tracks)


def slots(width):
    """Column places: the edge pins, then a grid between the pair pins."""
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
    """A drawn cell: its outline, pins and where its columns are."""
    name: str
    width: int
    height: int
    columns: dict
    column_span: dict
    labels: dict
    rows: tuple = ()


def plan_rows(order_n, order_p, devices, geometry):
    row_n = chain([devices[name] for name in order_n], geometry, "n", "vss")
    row_p = chain([devices[name] for name in order_p], geometry, "p", "vdd")
    return row_n, row_p


def draw_cell(layout, name, rows, pins, width=None, fixed=None, reserved=(), weights=None,
              ties=None, labels=None, align="left", margin=COLUMN):
    """Draw one cell from planned rows.

    pins maps a net to the edges its column must reach ("top", "bottom" or "" for a label only).
    fixed maps a net to its column x; reserved holds x where no column may go. ties maps a net
    to the rail that its column joins at the cell's edge (the dummy gates of the element).
    """
    row_n, row_p = rows
    fixed = dict(fixed or {})
    weights = weights or {}
    ties = ties or {}
    sheet = Sheet(layout, name)

    # nets that need wiring: more than one point
    points = {}
    for row in rows:
        for column in row.columns():
            if column.net != row.rail:
                points[column.net] = points.get(column.net, 0) + 1
        for device in dict.fromkeys(gate.device.name for gate in row.gates()):
            gate = next(gate for gate in row.gates() if gate.device.name == device)
            points[gate.device.gate] = points.get(gate.device.gate, 0) + 1
    for net in pins:
        points[net] = points.get(net, 0) + 1
    routed = {net for net, count in points.items() if count > 1 or net in pins}
    for row in rows:
        mark(row, routed)

    # x placement: rows side by side in the same span
    for row in rows:
        place(row, 0)
    span = max(row.end - row.start for row in rows)
    kinds = {}
    for row in rows:
        for column in row.columns():
            if column.stub:
                kinds.setdefault(column.net, set()).add(row.kind)
        for gate in row.gates():
            kinds.setdefault(gate.device.gate, set()).add(row.kind)
    count = sum(1 for net in routed if len(kinds.get(net, ())) == 2 or net in pins) + len(reserved)
    needed = max(span + 2 * margin, (count + 2) * COLUMN)
    if width is None:
        width = fit_width(needed)
    elif width < needed:
        raise RuntimeError(f"{name}: {needed} nm of devices do not fit {width} nm")
    for row in rows:
        shift = margin - row.start if align == "left" else width - margin - (row.end - row.start) - row.start
        place(row, snap(shift))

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
    places = slots(width)
    for net in sorted((net for net in crossing if net not in columns),
                      key=lambda net: (-weights.get(net, 0), net)):
        xs = sorted(stubs["n"].get(net, []) + stubs["p"].get(net, []))
        columns[net] = free_slot(xs[len(xs) // 2], places, taken)
        taken.append(columns[net])

    # channel spans and tracks
    def points_of(kind):
        return {net: sorted(xs + ([columns[net]] if net in columns else [])) for net, xs in stubs[kind].items()}

    def spans(kind):
        return {net: (xs[0] - 185, xs[-1] + 185) for net, xs in points_of(kind).items()}

    def upward(net):
        return weights.get(net, 0) + (1 if net in columns and (net in stubs["p"] or "top" in pins.get(net, "")) else 0)

    def downward(net):
        return weights.get(net, 0) + (1 if net in columns and (net in stubs["n"] or "bottom" in pins.get(net, "")) else 0)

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
    sheet.place = lambda x, y: (x, base_n + y)
    draw_row(sheet, row_n, width)
    sheet.place = lambda x, y: (x, base_p - y)
    draw_row(sheet, row_p, width)
    sheet.place = lambda x, y: (x, y)

    # stubs and tracks
    for kind, base, sign in (("n", base_n, 1), ("p", base_p, -1)):
        for net, xs in stubs[kind].items():
            y = track_y(kind, net)
            row = row_n if kind == "n" else row_p
            gate_xs = {gate.x for gate in row.gates() if gate.contacted}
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
        low_y, high_y = min(ys, default=None), max(ys, default=None)
        if "bottom" in pins.get(net, ""):
            low_y = 0
        if "top" in pins.get(net, ""):
            high_y = height
        low_y = min(low_y, high_y) if low_y is not None else high_y
        high_y = max(high_y, low_y) if high_y is not None else low_y
        bottom = low_y if low_y == 0 else low_y - 165
        top = high_y if high_y == height else high_y + 165
        sheet.box(MET3, x - COLUMN_WIDTH // 2, bottom, x + COLUMN_WIDTH // 2, top)
        column_span[net] = (bottom, top)

    # ties of dummy gate columns to the rails
    for net, rail in ties.items():
        x = columns[net]
        y = RAIL_HALF if rail == "vss" else height - RAIL_HALF
        stack(sheet, x, y, 1, 3)

    # labels, at the top end of a column or on a rail
    for port, (layer, where) in (labels or {}).items():
        if layer == MET3:
            low_y, high_y = column_span[where]
            edges = pins.get(where, "")
            y = high_y - 200 if "top" in edges else low_y + 200 if "bottom" in edges else (low_y + high_y) // 2
            sheet.text(MET3, port, columns[where], y)
        else:
            sheet.text(MET1, port, width // 2, RAIL_HALF if where == "bottom" else height - RAIL_HALF)

    sheet.merge()
    return Cell(name, width, height, columns, column_span, sheet.labels, rows), sheet


# ----------------------------------------------------------------------------
# The element, the initial element and the latch
# ----------------------------------------------------------------------------
ORDER_N = ["xn_foot", "xn_in", "xn_dummy", "xn_outn", "xp_outn", "xp_keep", "xrd_n1", "xrd_n2",
           "xen_n_n1", "xen_n_n2", "xpre_n_n2", "xpre_n_n1", "xpre_p_n1", "xpre_p_n2", "xen_p_n2",
           "xen_p_n1", "xp_pre"]
ORDER_P = ["xp_head", "xp_in", "xp_dummy", "xn_outp", "xp_outp", "xn_keep", "xrd_p1", "xrd_p2",
           "xen_n_p1", "xen_n_p2", "xpre_n_p2", "xpre_n_p1", "xpre_p_p1", "xpre_p_p2", "xen_p_p2",
           "xen_p_p1", "xn_pre"]
START = {"xn_dummy": "xn_start", "xp_dummy": "xp_start"}
LATCH_N = ["xsync_n", "xhold_n2", "xhold_n1"]
LATCH_P = ["xsync_p", "xhold_p2", "xhold_p1"]
DYNAMIC = {"out_n": 3, "out_p": 3, "in_n": 2, "in_p": 2, "outb_n": 1, "outb_p": 1, "fb_n": 1, "fb_p": 1}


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


def element_pins(width, outb, fb, start_b):
    """Pin columns of the element, as offsets from its left edge."""
    return {
        "in_n": EDGE_PIN, "in_p": PAIR_PIN, "out_n": width - EDGE_PIN, "out_p": width - PAIR_PIN,
        "outb_n": outb[0], "outb_p": outb[1], "fb_n": fb[0], "fb_p": fb[1], "start_b": start_b,
    }


ELEMENT_EDGES = {
    "in_n": "top", "in_p": "top", "out_n": "top bottom", "out_p": "top bottom",
    "outb_n": "top", "outb_p": "top", "fb_n": "top", "fb_p": "top", "start_b": "top",
    "start": "bottom", "precharge": "bottom", "precharge_b": "bottom", "enable": "bottom",
    "enable_b": "bottom", "phase_enable": "bottom", "phase": "bottom", "en_n": "", "en_p": "",
}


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
                     weights=DYNAMIC, ties=ties, labels=labels)


LATCH_EDGES = {"out_n": "bottom", "out_p": "bottom", "static": "top", "static_b": "top"}


def latch_layout(layout, element):
    """The latch, as wide as the element, its out columns under the element's."""
    ports, devices = read_subcircuit("sync_latch")
    geometry = {name: device.width for name, device in devices.items()}
    rows = plan_rows(LATCH_N, LATCH_P, devices, geometry)
    passing = [x for net, x in element.columns.items()
               if net not in ("out_n", "out_p") and element.column_span[net][0] == 0]
    fixed = {"out_n": element.columns["out_n"], "out_p": element.columns["out_p"]}
    labels = {port: (MET3, port) for port in ports if port not in ("vdd", "vss")}
    labels["vss"] = (MET1, "bottom")
    labels["vdd"] = (MET1, "top")
    return draw_cell(layout, "sync_latch", rows, LATCH_EDGES, width=element.width, fixed=fixed,
                     reserved=passing, weights=DYNAMIC, labels=labels, align="right")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    element, initial, geometry = element_devices()

    # first pass for the width, second with the pins placed
    scratch = db.Layout()
    scratch.dbu = 0.001
    trial, _ = element_layout(scratch, "nora_element", element, geometry, reserved=(-10**9, -10**9))
    width = trial.width
    places = slots(width)
    outb = (free_slot(width * 0.30, places, []), free_slot(width * 0.30 + COLUMN, places, []))
    fb = (free_slot(width * 0.62, places, []), free_slot(width * 0.62 + COLUMN, places, []))
    start_b = free_slot(width * 0.45, places, [])
    fixed = element_pins(width, outb, fb, start_b)
    reserved = [width - outb[0], width - outb[1]]

    cells = {}
    for name, devices in (("nora_element", element), ("nora_initial", initial)):
        layout = db.Layout()
        layout.dbu = 0.001
        cells[name], _ = element_layout(layout, name, devices, geometry, width=width, fixed=fixed, reserved=reserved)
        layout.write(str(OUT / f"{name}.gds"))
    layout = db.Layout()
    layout.dbu = 0.001
    cells["sync_latch"], _ = latch_layout(layout, cells["nora_element"])
    layout.write(str(OUT / "sync_latch.gds"))
    for cell in cells.values():
        print(f"{cell.name}: {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um")


if __name__ == "__main__":
    main()
