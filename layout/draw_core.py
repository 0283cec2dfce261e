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
TEXT  = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

# ----------------------------------------------------------------------------
# Drawing rules in nm, from the kit's KLayout deck and Magic's rules
# ----------------------------------------------------------------------------
GRID         = 5
CONTACT      = 170     # licon and mcon
CONTACT_STEP = 340
CONTACT_GATE = 55      # licon to gate
DIFF_SIDE    = 40      # diffusion beside a licon
DIFF_END     = 60      # diffusion beyond a licon along the column
DIFF_SPACE   = 270
POLY_SPACE   = 210
POLY_DIFF    = 75
ENDCAP       = 130
LI_WIDTH     = 170
LI_SPACE     = 170
LI_OVER      = 80      # li1 beyond a licon along a strap
PAD          = (270, 350)   # poly pad of a gate contact
PAD_M1       = (320, 290)   # met1 over an mcon
VIA1_M1      = (260, 320)
VIA1_M2      = (320, 260)
STRAP        = (80, 230)    # poly joining fingers, beyond the diffusion edge
IMPLANT      = 125
WELL         = 180
WIRE1        = 260     # met1 strip over mcons
WIRE2        = 140     # met2 line

# ----------------------------------------------------------------------------
# Lane: one half-row, vss rail at y = 0, vdd rail at y = LANE
# ----------------------------------------------------------------------------
# Every half of an element is drawn in this frame: nfets hang from the band
# edge YN towards the vss rail, pfets from YP towards the vdd rail. Gate
# contacts of nfets sit in row R1 of the band, those of pfets in R3, and R2
# carries the ring's links on met2.
WN_MAX    = 2200
WP_MAX    = 2500
TAP_HALF  = 170
TAP_GAP   = 270
RAIL_HALF = 240
BAND      = 1600
YN        = TAP_HALF + TAP_GAP + WN_MAX
YP        = YN + BAND
LANE      = YP + WP_MAX + TAP_GAP + TAP_HALF
R1        = YN + 190 + PAD[1] // 2
R2        = YN + BAND // 2
R3        = YP - 190 - PAD[1] // 2
JUMPER    = (CONTACT // 2 + LI_SPACE, CONTACT // 2 + LI_SPACE + LI_WIDTH)  # li1 under a row, from its rail
LI_FLOOR  = JUMPER[1] + LI_SPACE    # li1 of other columns stays this far from the rail
EDGE      = 190                     # devices keep this far from a cell's side
TAP_INSET = 200                     # taps end this far inside a cell's sides, in the n-well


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


def fingers(width, count):
    """Finger widths of a device of this width split in count fingers."""
    base = snap_down(width / count)
    widths = [base] * count
    for index in range((width - base * count) // GRID):
        widths[index % count] += GRID
    return widths


def finger_count(device):
    limit = WN_MAX if device.kind == "n" else WP_MAX
    return max(1, math.ceil(device.width / limit))


def stack_fingers(device, count):
    """Finger widths of a stack device drawn in a set count of fingers."""
    widths = fingers(device.width, count)
    if widths[0] > (WN_MAX if device.kind == "n" else WP_MAX):
        sys.exit(f"draw_core: {device.name} ({device.width} nm) no longer fits {count} fingers; "
                 f"widen the row (WN_MAX, WP_MAX)")
    return widths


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


def mcon(sheet, x, y, pad=PAD_M1):
    sheet.centred(MCON, x, y, CONTACT, CONTACT)
    sheet.centred(MET1, x, y, *pad)


def via1(sheet, x, y, flat=False):
    """Via1 with its pads; flat turns the met1 pad to lie along x."""
    sheet.centred(VIA1, x, y, 150, 150)
    sheet.centred(MET1, x, y, *(VIA1_M1[::-1] if flat else VIA1_M1))
    sheet.centred(MET2, x, y, *VIA1_M2)


def via2(sheet, x, y):
    sheet.centred(VIA2, x, y, 200, 200)
    sheet.centred(MET2, x, y, 370, 280)
    sheet.centred(MET3, x, y, 330, 330)


def via3(sheet, x, y):
    sheet.centred(VIA3, x, y, 200, 200)
    sheet.centred(MET3, x, y, 330, 380)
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
    if low < 3 < high:
        sheet.centred(MET3, x, y, 490, 490)


def hline(sheet, layer, x0, x1, y, width):
    sheet.box(layer, min(x0, x1), y - width // 2, max(x0, x1), y + width - width // 2)


def vline(sheet, layer, x, y0, y1, width):
    sheet.box(layer, x - width // 2, min(y0, y1), x + width - width // 2, max(y0, y1))


# ----------------------------------------------------------------------------
# Diffusion chains in the lane frame
# ----------------------------------------------------------------------------
@dataclass
class Item:
    kind: str                 # "col" or "gate"
    net: str                  # a column's net, or a gate's net
    x: int = 0
    width: int = 0            # finger width of a gate
    length: int = 150
    device: str = ""
    contacted: bool = True    # a column with licons
    reach: int = ENDCAP       # how far a gate's poly runs into the band
    li: str = ""              # a column's li1: "", "rail", "jumper", or "band:Y"
    floor: int = 0            # least x
    gap: int = 0              # room added before the item
    paired: bool = False      # shares its x with an item of the other row


class Chain:
    """One diffusion island of an nfet or pfet row, items left to right."""

    def __init__(self, row):
        self.row = row
        self.items = []

    def col(self, net, contacted=True, li="", floor=0):
        self.items.append(Item("col", net, contacted=contacted, li=li, floor=floor))
        return self.items[-1]

    def gate(self, device, width, floor=0, reach=ENDCAP):
        self.items.append(Item("gate", device.gate, width=width, length=device.length, device=device.name,
                               floor=floor, reach=reach))
        return self.items[-1]

    def depth(self, index):
        """Depth of a column: its deeper neighbour gate."""
        near = [self.items[k].width for k in (index - 1, index + 1) if 0 <= k < len(self.items)]
        return max(near)

    def space(self, index):
        """Least distance from item index - 1 to item index."""
        item, before = self.items[index], self.items[index - 1]
        column, gate = (before, item) if item.kind == "gate" else (item, before)
        column_index = index - 1 if item.kind == "gate" else index
        if not column.contacted:
            return gate.length // 2 + POLY_SPACE // 2
        space = gate.length // 2 + CONTACT_GATE + CONTACT // 2
        if self.depth(column_index) > gate.width:
            space = max(space, gate.length // 2 + CONTACT // 2 + DIFF_SIDE + POLY_DIFF)
        return space

    def lay(self, start):
        """x of every item from start, by the spacing rules and each item's floor.

        An item pushed right by its floor pulls the items before it along, up to
        the nearest rail or series column, so that only a source region widens.
        """
        x = start
        pushed = []
        for index, item in enumerate(self.items):
            if index:
                x = self.items[index - 1].x + self.space(index) + item.gap
            item.x = snap(max(x, item.floor))
            pushed.append(item.x > snap(x) and index > 0)
        for index in range(len(self.items) - 2, -1, -1):
            item, after = self.items[index], self.items[index + 1]
            if item.paired or (item.kind == "col" and (item.net in ("vdd", "vss") or not item.contacted)):
                continue
            wanted = snap(after.x - self.space(index + 1) - after.gap)
            if pushed[index + 1] and wanted > item.x:
                item.x = wanted
                pushed[index] = True
        return self

    def gates(self):
        return [item for item in self.items if item.kind == "gate"]

    def columns(self):
        return [item for item in self.items if item.kind == "col"]

    def left(self):
        return self.items[0].x - CONTACT // 2 - DIFF_SIDE

    def right(self):
        return self.items[-1].x + CONTACT // 2 + DIFF_SIDE


def edge_y(row, depth):
    """y of a point depth into a row from its band edge."""
    return YN - depth if row == "n" else YP + depth


def band_y(row, reach):
    """y of a point reach into the band from a row's edge."""
    return YN + reach if row == "n" else YP - reach


def contact_depths(row, depth, floor=True):
    """Depths of the licons down a column; li1 keeps clear of a jumper under the row."""
    limit = depth - DIFF_END
    if floor:
        limit = min(limit, (YN if row == "n" else LANE - YP) - LI_FLOOR - LI_OVER)
    spots, top = [], DIFF_END
    while top + CONTACT <= limit:
        spots.append(top)
        top += CONTACT_STEP
    if not spots:
        spots = [DIFF_END]
    return spots


def draw_chain(sheet, chain):
    row = chain.row
    half = CONTACT // 2 + DIFF_SIDE
    for index, item in enumerate(chain.items):
        if item.kind == "gate":
            left, right = chain.items[index - 1], chain.items[index + 1]
            sheet.box(DIFF, left.x, edge_y(row, 0), right.x, edge_y(row, item.width))
            sheet.box(POLY, item.x - item.length // 2, edge_y(row, item.width + ENDCAP),
                      item.x + item.length - item.length // 2, band_y(row, item.reach))
            continue
        depth = chain.depth(index)
        if not item.contacted:
            continue
        sheet.box(DIFF, item.x - half, edge_y(row, 0), item.x + half, edge_y(row, depth))
        spots = contact_depths(row, depth, floor=item.li != "rail")
        for top in spots:
            sheet.box(LICON, item.x - CONTACT // 2, edge_y(row, top), item.x + CONTACT // 2, edge_y(row, top + CONTACT))
        low = edge_y(row, spots[-1] + CONTACT + LI_OVER)
        high = band_y(row, LI_OVER - DIFF_END)
        if item.li == "rail":
            low = 0 if row == "n" else LANE
        elif item.li == "jumper":
            low = JUMPER[0] if row == "n" else LANE - JUMPER[0]
        elif item.li.startswith("band:"):
            high = int(item.li[5:])
        vline(sheet, LI, item.x, low, high, LI_WIDTH)


def strap(sheet, row, x0, x1, length=150):
    """Poly joining fingers beyond the diffusion's band edge."""
    sheet.box(POLY, x0 - length // 2, band_y(row, STRAP[0]), x1 + length - length // 2, band_y(row, STRAP[1]))


def pad(sheet, x, y, metal=False):
    """Gate contact: poly pad, licon and li1 pad centred on (x, y)."""
    sheet.centred(POLY, x, y, *PAD)
    sheet.centred(LICON, x, y, CONTACT, CONTACT)
    sheet.centred(LI, x, y, LI_WIDTH, PAD[1])
    if metal:
        mcon(sheet, x, y)


def track_mcon(sheet, x, edge, y, pad=PAD_M1):
    """mcon at (x, y) on a column's li1, carried from the band edge in case the column is shallower."""
    end = y + CONTACT // 2 if y > edge else y - CONTACT // 2
    vline(sheet, LI, x, edge, end, LI_WIDTH)
    mcon(sheet, x, y, pad=pad)


def column_mcon(sheet, chain, item, depth=None):
    """mcon and met1 pad on a column's li1, at its first licon unless told."""
    top = DIFF_END if depth is None else depth
    y = edge_y(chain.row, top + CONTACT // 2)
    mcon(sheet, item.x, y, pad=(PAD_M1[1], PAD_M1[0]))
    return y


def lay_row(chains, start):
    """Lay chains of one row left to right, a diffusion gap apart."""
    x = start
    for chain in chains:
        chain.lay(x)
        x = chain.right() + DIFF_SPACE + CONTACT // 2 + DIFF_SIDE


def align(rows, pairs, start):
    """Lay the rows so that paired items share one x (one poly, or one strip)."""
    for pair in pairs:
        for item in pair:
            item.paired = True
    for _ in range(40):
        for chains in rows:
            lay_row(chains, start)
        moved = False
        for one, two in pairs:
            x = max(one.x, two.x)
            for item in (one, two):
                if item.x != x:
                    item.floor, moved = x, True
        if not moved:
            return
    raise RuntimeError("chains do not settle")


def reach_to(row, y):
    """A gate's poly reach that ends at band height y."""
    return y - YN if row == "n" else YP - y


# ----------------------------------------------------------------------------
# Element halves in the lane frame
# ----------------------------------------------------------------------------
# An n-half is a domino gate: nfet stack (foot fingers at both ends, input and
# dummy around the out_n drain) under the precharge pfet and keeper, then the
# output inverter on one poly, with the two NOR gates to its left. A p-half is
# its complement. Both put their out drain at x = 0 and land their input link
# IN_OFFSET to its left on R2, so every link between halves has one length.
IN_OFFSET   = 430
N_STACK     = (2, 1, 1)   # fingers of foot, input and dummy in the n stack
P_STACK     = (4, 2, 2)   # fingers of head, input and dummy in the p stack


@dataclass
class Half:
    """A drawn half: its chains, extent and pins, in the lane frame with out at x = 0."""
    kind: str
    chains: list
    low: int = 0
    high: int = 0
    pins: dict = field(default_factory=dict)
    marks: dict = field(default_factory=dict)


def stack_items(chain, foot, pull, dummy, rail, inner, out, counts):
    """Foot fingers split to both ends, input and dummy fingers around the out drains.

    counts gives the fingers of foot, input and dummy, as the half's drawing has them.
    """
    count = counts[0]
    widths = stack_fingers(foot, count)
    left, right = widths[:(count + 1) // 2], widths[(count + 1) // 2:]
    pulls = [(pull, width) for width in stack_fingers(pull, counts[1])]
    pulls += [(dummy, width) for width in stack_fingers(dummy, counts[2])]
    first = rail if len(left) % 2 else inner
    if not (chain.items and chain.items[-1].kind == "col" and chain.items[-1].net == first):
        chain.col(first, li="rail" if first == rail else "jumper")
    feet = {"left": [], "right": []}
    for number, width in enumerate(left):
        feet["left"].append(chain.gate(foot, width))
        net = inner if (len(left) - number) % 2 == 1 else rail
        chain.col(net, li="jumper" if net == inner else "rail")
    outs, inputs, dummies = [], [], []
    for number, (device, width) in enumerate(pulls):
        item = chain.gate(device, width)
        (inputs if device is pull else dummies).append(item)
        net = out if number % 2 == 0 else inner
        column = chain.col(net, li="jumper" if net == inner else "")
        if net == out:
            outs.append(column)
    for number, width in enumerate(right):
        feet["right"].append(chain.gate(foot, width))
        net = rail if number % 2 == 0 else inner
        chain.col(net, li="rail" if net == rail else "jumper")
    return feet, inputs, dummies, outs


def single(*devices):
    """Width of each device, which must fit one finger (gates drawn on one poly)."""
    for device in devices:
        if finger_count(device) > 1:
            sys.exit(f"draw_core: {device.name} ({device.width} nm) no longer fits one finger; "
                     f"widen the row (WN_MAX, WP_MAX) or fold the gate")
    return [device.width for device in devices]


def shift(chains, dx):
    for chain in chains:
        for item in chain.items:
            item.x += dx
            if item.floor:
                item.floor += dx


def pin(half, name, x, y, layer=MET2):
    half.pins[name] = (layer, x, y)


def metal_pin(sheet, half, name, x, y):
    """An mcon on li1 at (x, y) carried up to a met2 pad: a point the ring reaches from above."""
    mcon(sheet, x, y)
    via1(sheet, x, y)
    pin(half, name, x, y)


# ----------------------------------------------------------------------------
# n-half
# ----------------------------------------------------------------------------
PRE_TRACK   = 600      # pre line over the opposite row, from the band edge
LEFT_FOOT_GAP = 40     # keeps the left foot pad clear of the NOR's poly
PAD_CLEAR   = 125      # keeps the input pad clear of the left foot's poly
INVERTER_GAP = 200     # keeps the inverter's pad clear of the right foot's pad
ENABLE_TRACK = 1200    # en line over the opposite row, from the band edge
START_DEPTH = 900      # start pin of the initial element, from the band edge


def n_half(sheet, devices, x_out, initial=False):
    """The n-NORA half in the lane frame with its out drain at x_out."""
    d = devices
    single(d["xpre_n_n1"], d["xpre_n_n2"], d["xpre_n_p1"], d["xpre_n_p2"], d["xen_n_n1"], d["xen_n_n2"],
           d["xen_n_p1"], d["xen_n_p2"], d["xn_outn"], d["xn_outp"], d["xn_pre"], d["xn_keep"])
    half = Half("n", [])
    n, p_nor, p_main = Chain("n"), Chain("p"), Chain("p")

    # nfet row: NOR pre_n, NOR en_n turned, the stack, the inverter
    n.col("vss", li="rail")
    a_pre = n.gate(d["xpre_n_n1"], d["xpre_n_n1"].width, reach=BAND)
    y_pre = n.col("pre_n", li=f"band:{R2 + LI_WIDTH // 2}")
    b_pre = n.gate(d["xpre_n_n2"], d["xpre_n_n2"].width, reach=BAND)
    n.col("vss", li="rail")
    b_en = n.gate(d["xen_n_n2"], d["xen_n_n2"].width, reach=BAND)
    y_en = n.col("en_n", li=f"band:{R2 + LI_WIDTH // 2}")
    a_en = n.gate(d["xen_n_n1"], d["xen_n_n1"].width, reach=BAND)
    n.col("vss", li="rail")
    feet, inputs, dummies, outs = stack_items(n, d["xn_foot"], d["xn_in"], d["xn_dummy"], "vss", "foot_n", "out_n",
                                              N_STACK)
    on_n = outs[0]
    on_n.li = f"band:{YP}"
    for item in inputs + dummies + feet["left"] + feet["right"]:
        item.reach = R1 - YN
    feet["left"][0].gap = LEFT_FOOT_GAP
    inputs[0].gap = PAD_CLEAR
    g_n = n.gate(d["xn_outn"], d["xn_outn"].width, reach=BAND)
    g_n.gap = INVERTER_GAP
    out_n = n.col("outb_n", li=f"band:{YP}")

    # pfet row: NOR pre_n, then NOR en_n, precharge and keeper, inverter
    p_nor.col("vdd", li="rail")
    a_pre_p = p_nor.gate(d["xpre_n_p1"], d["xpre_n_p1"].width, reach=BAND)
    p_nor.col("pre_n_m", contacted=False)
    b_pre_p = p_nor.gate(d["xpre_n_p2"], d["xpre_n_p2"].width, reach=BAND)
    y_pre_p = p_nor.col("pre_n", li=f"band:{R2 - LI_WIDTH // 2}")
    y_en_p = p_main.col("en_n", li=f"band:{R2 - LI_WIDTH // 2}")
    b_en_p = p_main.gate(d["xen_n_p2"], d["xen_n_p2"].width, reach=BAND)
    p_main.col("en_n_m", contacted=False)
    a_en_p = p_main.gate(d["xen_n_p1"], d["xen_n_p1"].width, reach=BAND)
    p_main.col("vdd", li="rail")
    pre = p_main.gate(d["xn_pre"], d["xn_pre"].width, reach=YP - R3)
    on_p = p_main.col("out_n")
    keep = p_main.gate(d["xn_keep"], d["xn_keep"].width, reach=YP - R3)
    p_main.col("vdd", li="rail")
    g_p = p_main.gate(d["xn_outp"], d["xn_outp"].width, reach=BAND)
    p_main.col("outb_n")

    pairs = [(a_pre, a_pre_p), (b_pre, b_pre_p), (b_en, b_en_p), (a_en, a_en_p), (on_n, on_p), (g_n, g_p)]
    rows = [[n], [p_nor, p_main]]
    align(rows, pairs, 0)
    shift([n, p_nor, p_main], x_out - on_n.x)
    half.chains = [n, p_nor, p_main]
    half.low = min(chain.left() for chain in half.chains) - EDGE
    half.high = max(chain.right() for chain in half.chains) + EDGE
    for chain in half.chains:
        draw_chain(sheet, chain)
    x = on_n.x
    x_in = x - IN_OFFSET
    inp, dummy, left, right = inputs[0], dummies[0], feet["left"][0], feet["right"][0]

    # gate pads
    pad_in = x - 340
    pad_left = min(left.x - 25, pad_in - PAD[0] - POLY_SPACE)
    pad_dummy = x + 340
    pad_right = max(right.x, pad_dummy + PAD[0] + POLY_SPACE)
    pad(sheet, pad_in, R1)
    pad(sheet, pad_left, R1)
    pad(sheet, pad_dummy, R1)
    pad(sheet, pad_right, R1)
    pad(sheet, x - 340, R3)
    pad(sheet, keep.x, R3)
    pad(sheet, g_n.x - 130, R2)
    pad(sheet, b_pre.x + 125, R1)
    pad(sheet, b_en.x - 125, R1)
    pad(sheet, a_pre.x, R3)
    pad(sheet, a_en.x, R3)

    # fb_n between the NORs' second inputs
    hline(sheet, LI, b_pre.x + 125, b_en.x - 125, R1, LI_WIDTH)
    metal_pin(sheet, half, "fb_n", (b_pre.x + b_en.x) // 2, R1)

    # en_n: Z of the NOR, li1 to the left foot, met1 over the pfet row to the right foot
    hline(sheet, LI, y_en.x, y_en_p.x, R2, LI_WIDTH)
    hline(sheet, LI, y_en.x, pad_left, R1, LI_WIDTH)
    line = YP + ENABLE_TRACK
    track_mcon(sheet, y_en_p.x, YP, line, pad=(PAD_M1[1], PAD_M1[0]))
    hline(sheet, MET1, y_en_p.x, pad_right, line, WIRE2)
    mcon(sheet, pad_right, R1)
    vline(sheet, MET1, pad_right, R1, line, WIRE1)
    pin(half, "en_n", pad_right, (R1 + line) // 2, MET1)

    # pre_n: Z of the NOR, met1 over the pfet row to the precharge pfet
    hline(sheet, LI, y_pre.x, y_pre_p.x, R2, LI_WIDTH)
    line = YP + PRE_TRACK
    track_mcon(sheet, y_pre_p.x, YP, line, pad=(PAD_M1[1], PAD_M1[0]))
    hline(sheet, MET1, y_pre_p.x, x - 340, line, WIRE2)
    mcon(sheet, x - 340, R3)
    vline(sheet, MET1, x - 340, R3, line, WIRE1)

    # input: pad to the landing, met2 up to the link on R2
    hline(sheet, LI, x_in - CONTACT // 2, pad_in, R1, LI_WIDTH)
    mcon(sheet, x_in, R1)
    via1(sheet, x_in, R1)
    vline(sheet, MET2, x_in, R1, R2 + WIRE2 // 2, WIRE2)
    pin(half, "in_p", x_in, R2)

    # output: li1 on R2 to the inverter, the link's via on the strip
    hline(sheet, LI, x, g_n.x - 130, R2, LI_WIDTH)
    mcon(sheet, x, R2)
    via1(sheet, x, R2, flat=True)
    pin(half, "out_n", x, R2)

    # outb_n: keeper gate to the inverter output
    hline(sheet, LI, keep.x, out_n.x, R3, LI_WIDTH)
    metal_pin(sheet, half, "outb_n", out_n.x, R1)

    # dummy gate to vss, or the start pin of the initial element
    mcon(sheet, pad_dummy, R1)
    if initial:
        low = YN - START_DEPTH
        vline(sheet, MET1, pad_dummy, low, R1, WIRE1)
        via1(sheet, pad_dummy, low)
        pin(half, "start_pulse", pad_dummy, low)
    else:
        vline(sheet, MET1, pad_dummy, 0, R1, WIRE1)

    # bus inputs
    metal_pin(sheet, half, "precharge", a_pre.x, R3)
    metal_pin(sheet, half, "enable_b", a_en.x, R3)
    half.fn = [item for item in n.columns() if item.net == "foot_n"]
    hline(sheet, LI, min(c.x for c in half.fn), max(c.x for c in half.fn), sum(JUMPER) // 2, LI_WIDTH)
    return half



def strap_pad(sheet, row, gates, pad_x, pad_y):
    """Poly joining fingers beyond the band edge, with a stem down to a pad."""
    xs = [gate.x for gate in gates] + [pad_x]
    length = gates[0].length
    strap(sheet, row, min(xs), max(xs), length)
    sheet.box(POLY, pad_x - 75, band_y(row, STRAP[0]), pad_x + 75, pad_y)
    pad(sheet, pad_x, pad_y)


# ----------------------------------------------------------------------------
# p-half
# ----------------------------------------------------------------------------
NAND_SPREAD = 605      # input to input of a NAND whose pads share R1
P_PRE_TRACK = 500
HEAD_GAP    = 60       # keeps the right head pair clear of the dummy pad
P_ENABLE_TRACK = 900


def p_half(sheet, devices, x_out, initial=False):
    """The p-NORA half in the lane frame with its out strip at x_out."""
    d = devices
    single(d["xpre_p_n1"], d["xpre_p_n2"], d["xpre_p_p1"], d["xpre_p_p2"], d["xen_p_n1"], d["xen_p_n2"],
           d["xen_p_p1"], d["xen_p_p2"], d["xp_outn"], d["xp_outp"], d["xp_pre"], d["xp_keep"],
           d["xrd_n1"], d["xrd_n2"], d["xrd_p1"], d["xrd_p2"])
    half = Half("p", [])
    n_nand, n_main, n_read = Chain("n"), Chain("n"), Chain("n")
    p_nand, p_stack, p_inv, p_read = Chain("p"), Chain("p"), Chain("p"), Chain("p")

    # nfet row: NAND pre_p, NAND en_p turned, precharge and keeper with the inverter, readout
    y_pre = n_nand.col("pre_p", li=f"band:{R2 + LI_WIDTH // 2}")
    a_pre = n_nand.gate(d["xpre_p_n1"], d["xpre_p_n1"].width, reach=BAND)
    n_nand.col("pre_p_m", contacted=False)
    b_pre = n_nand.gate(d["xpre_p_n2"], d["xpre_p_n2"].width, reach=BAND)
    b_pre.gap = NAND_SPREAD - 2 * (b_pre.length // 2 + POLY_SPACE // 2)
    shared = n_nand.col("vss", li="rail")
    b_en = n_nand.gate(d["xen_p_n2"], d["xen_p_n2"].width, reach=BAND)
    n_nand.col("en_p_m", contacted=False)
    a_en = n_nand.gate(d["xen_p_n1"], d["xen_p_n1"].width, reach=BAND)
    a_en.gap = b_pre.gap
    y_en = n_nand.col("en_p", li=f"band:{R2 + LI_WIDTH // 2}")
    n_main.col("vss", li="rail")
    pre = n_main.gate(d["xp_pre"], d["xp_pre"].width, reach=R1 - YN)
    op_n = n_main.col("out_p", li=f"band:{YP}")
    keep = n_main.gate(d["xp_keep"], d["xp_keep"].width, reach=R1 - YN)
    n_main.col("vss", li="rail")
    g_n = n_main.gate(d["xp_outn"], d["xp_outn"].width, reach=BAND)
    out_n = n_main.col("outb_p", li=f"band:{YP}")
    y_rd = n_read.col("phase", li=f"band:{R2 + LI_WIDTH // 2}")
    a_rd = n_read.gate(d["xrd_n1"], d["xrd_n1"].width, reach=BAND)
    n_read.col("rd_m", contacted=False)
    b_rd = n_read.gate(d["xrd_n2"], d["xrd_n2"].width, reach=BAND)
    n_read.col("vss", li="rail")

    # pfet row: NANDs, the stack, inverter, readout
    p_nand.col("vdd", li="rail")
    a_pre_p = p_nand.gate(d["xpre_p_p1"], d["xpre_p_p1"].width, reach=BAND)
    y_pre_p = p_nand.col("pre_p", li=f"band:{R2 - LI_WIDTH // 2}")
    b_pre_p = p_nand.gate(d["xpre_p_p2"], d["xpre_p_p2"].width, reach=BAND)
    p_nand.col("vdd", li="rail")
    b_en_p = p_nand.gate(d["xen_p_p2"], d["xen_p_p2"].width, reach=BAND)
    y_en_p = p_nand.col("en_p", li=f"band:{R2 - LI_WIDTH // 2}")
    a_en_p = p_nand.gate(d["xen_p_p1"], d["xen_p_p1"].width, reach=BAND)
    p_nand.col("vdd", li="rail")
    feet, inputs, dummies, outs = stack_items(p_stack, d["xp_head"], d["xp_in"], d["xp_dummy"], "vdd", "head_p", "out_p",
                                              P_STACK)
    for item in p_stack.columns():
        if item.net == "vdd":
            item.li = ""
    feet["right"][0].gap = HEAD_GAP
    op_left, op_right = outs
    p_inv.col("vdd", li="rail")
    g_p = p_inv.gate(d["xp_outp"], d["xp_outp"].width, reach=BAND)
    out_p = p_inv.col("outb_p")
    p_read.col("vdd", li="rail")
    a_rd_p = p_read.gate(d["xrd_p1"], d["xrd_p1"].width, reach=BAND)
    y_rd_p = p_read.col("phase", li=f"band:{R2 - LI_WIDTH // 2}")
    b_rd_p = p_read.gate(d["xrd_p2"], d["xrd_p2"].width, reach=BAND)
    p_read.col("vdd", li="rail")

    pairs = [(a_pre, a_pre_p), (b_pre, b_pre_p), (b_en, b_en_p), (a_en, a_en_p), (op_n, op_right),
             (g_n, g_p), (a_rd, a_rd_p), (b_rd, b_rd_p)]
    rows = [[n_nand, n_main, n_read], [p_nand, p_stack, p_inv, p_read]]
    align(rows, pairs, 0)
    half.chains = rows[0] + rows[1]
    shift(half.chains, x_out - op_n.x)
    half.low = min(chain.left() for chain in half.chains) - EDGE
    half.high = max(chain.right() for chain in half.chains) + EDGE
    for chain in half.chains:
        draw_chain(sheet, chain)
    x = op_n.x
    x_in = x - IN_OFFSET

    # stack: input and dummy fingers strapped over their out drains, head pairs over their vdd
    heads_left, heads_right = feet["left"], feet["right"]
    vdd_left = [c for c in p_stack.columns() if c.net == "vdd" and heads_left[0].x < c.x < heads_left[-1].x][0]
    vdd_right = [c for c in p_stack.columns() if c.net == "vdd" and heads_right[0].x < c.x < heads_right[-1].x][0]
    strap_pad(sheet, "p", inputs, op_left.x, R3)
    strap_pad(sheet, "p", dummies, x + 340, R3)
    strap_pad(sheet, "p", heads_left, vdd_left.x, R3)
    strap_pad(sheet, "p", heads_right, vdd_right.x, R3)
    for column in p_stack.columns():
        if column.net == "vdd":
            depth = contact_depths("p", p_stack.depth(p_stack.items.index(column)))[-1]
            y = column_mcon(sheet, p_stack, column, depth)
            vline(sheet, MET1, column.x, y, LANE, WIRE1)
    hline(sheet, LI, min(c.x for c in p_stack.columns() if c.net == "head_p"),
          max(c.x for c in p_stack.columns() if c.net == "head_p"), LANE - sum(JUMPER) // 2, LI_WIDTH)

    # out_p: T of met1 over both out drains
    y_top = column_mcon(sheet, p_stack, op_left)
    column_mcon(sheet, p_stack, op_right)
    hline(sheet, MET1, op_left.x, op_right.x, y_top, WIRE1)

    # pads of the nfet row and the NANDs
    pad(sheet, x - 340, R1)
    pad(sheet, keep.x, R1)
    pad(sheet, g_n.x - 130, R2)
    pad(sheet, a_pre.x + 125, R1)
    pad(sheet, a_en.x - 125, R1)
    sheet.box(POLY, b_pre.x - b_pre.length // 2, R1 - PAD[1] // 2, b_en.x + b_en.length // 2, R1 + PAD[1] // 2)
    pad(sheet, shared.x, R1)
    pad(sheet, a_rd.x - 125, R3)
    pad(sheet, b_rd.x, R1)

    # NAND outputs
    hline(sheet, LI, y_pre.x, y_pre_p.x, R2, LI_WIDTH)
    hline(sheet, LI, y_en.x, y_en_p.x, R2, LI_WIDTH)
    hline(sheet, LI, y_rd.x, y_rd_p.x, R2, LI_WIDTH)

    # en_p: li1 to the left head pair, met1 over the nfet row to the right pair
    hline(sheet, LI, y_en_p.x, vdd_left.x, R3, LI_WIDTH)
    line = YN - P_ENABLE_TRACK
    track_mcon(sheet, y_en.x, YN, line, pad=(PAD_M1[1], PAD_M1[0]))
    hline(sheet, MET1, y_en.x, vdd_right.x, line, WIRE2)
    mcon(sheet, vdd_right.x, R3)
    vline(sheet, MET1, vdd_right.x, line, R3, WIRE1)
    pin(half, "en_p", vdd_right.x, (line + R1) // 2, MET1)

    # pre_p: met1 over the nfet row to the precharge nfet
    line = YN - P_PRE_TRACK
    track_mcon(sheet, y_pre.x, YN, line, pad=PAD_M1)
    hline(sheet, MET1, y_pre.x, x - 340, line, WIRE2)
    mcon(sheet, x - 340, R1)
    vline(sheet, MET1, x - 340, line, R1, WIRE1)

    # input: pad to the landing, met2 down to the link on R2
    hline(sheet, LI, x_in + CONTACT // 2, op_left.x, R3, LI_WIDTH)
    mcon(sheet, x_in, R3)
    via1(sheet, x_in, R3)
    vline(sheet, MET2, x_in, R2 - WIRE2 // 2, R3, WIRE2)
    pin(half, "in_n", x_in, R2)

    # output: li1 on R2 to the inverter, the link's via on the strip
    hline(sheet, LI, x, g_n.x - 130, R2, LI_WIDTH)
    mcon(sheet, x, R2)
    via1(sheet, x, R2, flat=True)
    pin(half, "out_p", x, R2)

    # outb_p: keeper gate, inverter output, readout input
    hline(sheet, LI, keep.x, out_n.x, R1, LI_WIDTH)
    hline(sheet, LI, out_n.x, a_rd.x - 125, R3, LI_WIDTH)
    metal_pin(sheet, half, "outb_p", out_n.x, R1)

    # dummy gates to vdd, or the start pin of the initial element
    hline(sheet, LI, x + 340, x + 420 + CONTACT // 2, R3, LI_WIDTH)
    mcon(sheet, x + 420, R3)
    if initial:
        high = YP + START_DEPTH
        vline(sheet, MET1, x + 420, R3, high, WIRE1)
        via1(sheet, x + 420, high)
        pin(half, "start_pulse_b", x + 420, high)
    else:
        vline(sheet, MET1, x + 420, R3, LANE, WIRE1)

    # bus inputs and the readout
    metal_pin(sheet, half, "precharge_b", a_pre.x + 125, R1)
    metal_pin(sheet, half, "enable", a_en.x - 125, R1)
    metal_pin(sheet, half, "fb_p", shared.x, R1)
    metal_pin(sheet, half, "phase_enable", b_rd.x, R1)
    y = column_mcon(sheet, n_read, y_rd)
    via1(sheet, y_rd.x, y)
    pin(half, "phase", y_rd.x, y)
    vdd_column = p_read.items[-1]
    half.marks["readout_vdd"] = (vdd_column.x, edge_y("p", DIFF_END + CONTACT // 2))
    return half

# ----------------------------------------------------------------------------
# Rails, taps, implants and well of one lane
# ----------------------------------------------------------------------------
def tap_row(sheet, x0, x1, y, centre):
    """A contacted tap under a rail at height y, contacts on a grid symmetric about centre."""
    sheet.box(TAP, x0 + TAP_INSET, y - TAP_HALF, x1 - TAP_INSET, y + TAP_HALF)
    sheet.box(LI, x0 + TAP_INSET, y - CONTACT // 2, x1 - TAP_INSET, y + CONTACT // 2)
    low, high = x0 + TAP_INSET + 120 + CONTACT // 2, x1 - TAP_INSET - 120 - CONTACT // 2
    first = centre - ((centre - low) // CONTACT_STEP) * CONTACT_STEP
    for x in range(first, high + 1, CONTACT_STEP):
        sheet.centred(LICON, x, y, CONTACT, CONTACT)
        if (x - centre) // CONTACT_STEP % 2 == 0:
            sheet.centred(MCON, x, y, CONTACT, CONTACT)
    sheet.box(MET1, x0, y - RAIL_HALF, x1, y + RAIL_HALF)


def lane_base(sheet, x0, x1, width):
    """Rails, taps, implants, n-well and nitride band of one lane from x0 to x1.

    Tap contacts sit on one grid about the slice's centre, so that the element
    and latch drawn over each other, and slices mirrored across a row, share them.
    """
    tap_row(sheet, x0, x1, 0, width // 2)
    tap_row(sheet, x0, x1, LANE, width // 2)
    edge = TAP_HALF + IMPLANT + 10
    sheet.box(PSDM, x0, -edge, x1, edge)
    sheet.box(NSDM, x0, edge, x1, YN + IMPLANT)
    sheet.box(PSDM, x0, YP - IMPLANT, x1, LANE - edge)
    sheet.box(NSDM, x0, LANE - edge, x1, LANE + edge)
    sheet.box(NWELL, x0, YP - WELL, x1, LANE + edge + 100)
    sheet.box(NPC, x0, YN + 180, x1, YP - 180)


# ----------------------------------------------------------------------------
# Latch: one half beside each of the element's out drains
# ----------------------------------------------------------------------------
# Part A holds the devices that drive out_n (in the n-half's lane), part B those
# that drive out_p. Each part's cross gate has its pad beyond the pfet, near the
# shared vdd rail, and is fed from the other lane by one met2 crossover; the two
# crossovers stand two microns apart so that out_n and out_p do not run side by side.
STATIC_GAP  = 60       # keeps hold_n1's pad clear of the cross gate's poly


@dataclass
class LatchPlan:
    part_a: int          # left end of part A, element x
    part_b: int          # left end of part B, element x


def latch_parts(devices, start_a, start_b):
    """Chains of both latch parts, laid from their left ends."""
    d = devices
    single(*d.values())
    n_a, p_a, n_b, p_b = Chain("n"), Chain("p"), Chain("n"), Chain("p")
    n_a.col("vss", li="rail")
    sync_n = n_a.gate(d["xsync_n"], d["xsync_n"].width, reach=BAND)
    on_a = n_a.col("out_n", li=f"band:{YP}")
    p_a.col("vdd", li="rail")
    hold_p1 = p_a.gate(d["xhold_p1"], d["xhold_p1"].width, reach=YP - R3)
    p_a.col("hold_p", contacted=False)
    hold_p2 = p_a.gate(d["xhold_p2"], d["xhold_p2"].width, reach=BAND)
    op_a = p_a.col("out_n")
    align([[n_a], [p_a]], [(sync_n, hold_p2), (on_a, op_a)], start_a)
    n_b.col("vss", li="rail")
    hold_n1 = n_b.gate(d["xhold_n1"], d["xhold_n1"].width, reach=R1 - YN)
    n_b.col("hold_n", contacted=False)
    hold_n2 = n_b.gate(d["xhold_n2"], d["xhold_n2"].width, reach=BAND)
    hold_n2.gap = STATIC_GAP
    on_b = n_b.col("out_p", li=f"band:{YP}")
    p_b.col("vdd", li="rail")
    sync_p = p_b.gate(d["xsync_p"], d["xsync_p"].width, reach=BAND)
    op_b = p_b.col("out_p")
    align([[n_b], [p_b]], [(hold_n2, sync_p), (on_b, op_b)], start_b)
    return dict(a=(n_a, p_a), b=(n_b, p_b), hold_p1=hold_p1, hold_p2=hold_p2, out_a=on_a,
                hold_n1=hold_n1, sync_p=sync_p, out_b=on_b)


def vss_strap(sheet, x):
    """Join the vss rails of both lanes on met3 at x; elsewhere they meet only in the ring.

    Straps stand on the slice's sides, where neighbouring slices draw the same one.
    """
    sheet.place = lambda px, py: (px, py)
    for y in (0, 2 * LANE):
        stack(sheet, x, y, 1, 3)
    vline(sheet, MET3, x, 0, 2 * LANE, 330)


def lane_sheet(sheet, lane):
    """Point the sheet at lane 0 (as drawn) or lane 1 (turned over the vdd rail)."""
    sheet.place = (lambda x, y: (x, y)) if lane == 0 else (lambda x, y: (x, 2 * LANE - y))


def cross_y(lane, y):
    return y if lane == 0 else 2 * LANE - y


def rail_pad_y(gate):
    """Height of a pfet's gate pad on the rail side of its diffusion, clear of its neighbours' endcaps."""
    return edge_y("p", gate.width + ENDCAP) + POLY_SPACE + PAD[1] // 2


def latch_cell(layout, plan, width=None):
    """sync_latch with part A in lane 0 and part B in lane 1, in element coordinates."""
    ports, devices = read_subcircuit("sync_latch")
    parts = latch_parts(devices, plan.part_a, plan.part_b)
    sheet = Sheet(layout, "sync_latch")
    chains_a, chains_b = parts["a"], parts["b"]
    low = min(chain.left() for chain in chains_a + chains_b) - EDGE
    high = max(chain.right() for chain in chains_a + chains_b) + EDGE
    pins = {}

    # part A: out_n drains, cross gate out_p, hold gate static_b
    lane_sheet(sheet, 0)
    for chain in chains_a:
        draw_chain(sheet, chain)
    hold_p1, hold_p2, out_a = parts["hold_p1"], parts["hold_p2"], parts["out_a"]
    cross_a, pad_a = hold_p2.x, rail_pad_y(hold_p2)
    sheet.box(POLY, hold_p2.x - 75, edge_y("p", hold_p2.width + ENDCAP), hold_p2.x + 75, pad_a)
    pad(sheet, cross_a, pad_a, metal=True)
    sheet.centred(NPC, cross_a, pad_a, CONTACT + 200, CONTACT + 200)
    via1(sheet, cross_a, pad_a, flat=True)
    pad(sheet, hold_p1.x - 125, R3)
    mcon(sheet, out_a.x, R2)
    via1(sheet, out_a.x, R2, flat=True)
    static_b = (hold_p1.x - 125, R3)
    mcon(sheet, *static_b)
    via1(sheet, *static_b)
    pins["static_b"] = (MET2, static_b[0], static_b[1])
    pins["out_n"] = (MET2, out_a.x, R2)

    # part B: out_p drains, cross gate out_n, hold gate static
    lane_sheet(sheet, 1)
    for chain in chains_b:
        draw_chain(sheet, chain)
    hold_n1, sync_p, out_b = parts["hold_n1"], parts["sync_p"], parts["out_b"]
    cross_b, pad_b = sync_p.x + 125, rail_pad_y(sync_p)
    sheet.box(POLY, sync_p.x - 75, edge_y("p", sync_p.width + ENDCAP), sync_p.x + 75, pad_b)
    pad(sheet, cross_b, pad_b, metal=True)
    sheet.centred(NPC, cross_b, pad_b, CONTACT + 200, CONTACT + 200)
    via1(sheet, cross_b, pad_b, flat=True)
    pad(sheet, hold_n1.x, R1, metal=True)
    via1(sheet, hold_n1.x, R1)
    mcon(sheet, out_b.x, R2)
    via1(sheet, out_b.x, R2, flat=True)
    pins["static"] = (MET2, hold_n1.x, cross_y(1, R1))
    pins["out_p"] = (MET2, out_b.x, cross_y(1, R2))

    # crossovers and the R2 pieces that join them to the drains
    sheet.place = lambda x, y: (x, y)
    vline(sheet, MET2, cross_a, pad_a, cross_y(1, R2) + WIRE2 // 2, WIRE2)
    vline(sheet, MET2, cross_b, R2 - WIRE2 // 2, cross_y(1, pad_b), WIRE2)
    hline(sheet, MET2, out_a.x, cross_b, R2, WIRE2)
    hline(sheet, MET2, cross_a, out_b.x, cross_y(1, R2), WIRE2)

    for lane in (0, 1):
        lane_sheet(sheet, lane)
        lane_base(sheet, low, high, width or high)
    vss_strap(sheet, width or high)
    for name, (layer, x, y) in pins.items():
        sheet.text(layer, name, x, y)
    sheet.text(MET1, "vdd", (low + high) // 2, LANE)
    sheet.text(MET1, "vss", (low + high) // 2, 0)
    drawn = Drawn("sync_latch", low, high, 2 * LANE, pins, sheet, dict(cross_a=cross_a, cross_b=cross_b))
    drawn.slots = slot_pins(drawn)
    draw_jogs(sheet, drawn.slots)
    sheet.merge()
    return drawn


# ----------------------------------------------------------------------------
# Element, initial element and end dummies
# ----------------------------------------------------------------------------
@dataclass
class Drawn:
    """A drawn cell: its x extent, height, pins (layer, x, y) and notable x."""
    name: str
    low: int
    high: int
    height: int
    pins: dict
    sheet: Sheet
    marks: dict = field(default_factory=dict)


def element_devices():
    """Devices of both elements under one naming, the start devices under the dummies' names."""
    _, element = read_subcircuit("nora_element")
    _, initial = read_subcircuit("nora_initial")
    for dummy, start in (("xn_dummy", "xn_start"), ("xp_dummy", "xp_start")):
        initial[dummy] = initial.pop(start)
    if set(element) != set(initial):
        sys.exit("draw_core: nora_element and nora_initial hold different devices")
    return element, initial


def element_cell(layout, name, devices, x_out, width, initial=False):
    """An element: n-half in lane 0, p-half turned into lane 1, out drains at x_out."""
    sheet = Sheet(layout, name)
    lane_sheet(sheet, 0)
    n = n_half(sheet, devices, x_out, initial)
    lane_base(sheet, 0, width, width)
    lane_sheet(sheet, 1)
    p = p_half(sheet, devices, x_out, initial)
    lane_base(sheet, 0, width, width)
    vss_strap(sheet, 0)
    pins = {}
    for lane, half in ((0, n), (1, p)):
        for net, (layer, x, y) in half.pins.items():
            pins[net] = (layer, x, cross_y(lane, y))
    for net, (layer, x, y) in pins.items():
        sheet.text(layer, net, x, y)
    sheet.text(MET1, "vss", width // 2, 0)
    sheet.text(MET1, "vdd", width // 2, LANE)
    marks = {name: (x, cross_y(1, y)) for name, (x, y) in p.marks.items()}
    drawn = Drawn(name, 0, width, 2 * LANE, pins, sheet, marks)
    drawn.slots = {}
    drawn.slots = slot_pins(drawn)
    draw_jogs(sheet, drawn.slots)
    sheet.merge()
    return drawn


def draw_tied(sheet, chains, row):
    """A dummy row: every column on its rail, every gate joined on one poly bar to the same rail."""
    bar = R1 if row == "n" else R3
    rail = 0 if row == "n" else LANE
    for chain in chains:
        for item in chain.items:
            item.floor, item.gap, item.paired = 0, 0, False
            if item.kind == "col":
                item.contacted, item.li = True, "rail"
    lay_row(chains, chains[0].items[0].x)
    for chain in chains:
        for item in chain.items:
            if item.kind == "gate":
                item.reach = reach_to(row, bar)
        draw_chain(sheet, chain)
        for item in chain.columns():
            vline(sheet, LI, item.x, rail, bar, LI_WIDTH)
        gates = chain.gates()
        sheet.box(POLY, gates[0].x - 75, bar - 75, gates[-1].x + 75, bar + 75)
        sheet.box(LI, chain.left(), bar - PAD[1] // 2, chain.right(), bar + PAD[1] // 2)
        pad(sheet, gates[0].x, bar)
    return max(chain.right() for chain in chains)


def dummy_cell(layout, element, plan):
    """End slice: the element's and latch's devices, all tied to their rails."""
    sheet = Sheet(layout, "nora_dummy")
    trial = Sheet(scratch(), "trial")
    n = n_half(trial, element, plan.x_out)
    p = p_half(trial, element, plan.x_out)
    _, latch_devices = read_subcircuit("sync_latch")
    parts = latch_parts(latch_devices, plan.latch.part_a, plan.latch.part_b)
    high = 0
    lane_sheet(sheet, 0)
    high = max(high, draw_tied(sheet, [n.chains[0], parts["a"][0]], "n"))
    high = max(high, draw_tied(sheet, n.chains[1:] + [parts["a"][1]], "p"))
    lane_base(sheet, 0, plan.width, plan.width)
    lane_sheet(sheet, 1)
    high = max(high, draw_tied(sheet, p.chains[:3] + [parts["b"][0]], "n"))
    high = max(high, draw_tied(sheet, p.chains[3:] + [parts["b"][1]], "p"))
    lane_base(sheet, 0, plan.width, plan.width)
    if high > plan.width - EDGE:
        sys.exit("draw_core: the tied dummy is wider than the element")
    vss_strap(sheet, 0)
    sheet.text(MET1, "vss", plan.width // 2, 0)
    sheet.text(MET1, "vdd", plan.width // 2, LANE)
    sheet.merge()
    return Drawn("nora_dummy", 0, plan.width, 2 * LANE, {}, sheet)


# ----------------------------------------------------------------------------
# Pins of a slice and the slots where the ring reaches them
# ----------------------------------------------------------------------------
# Every met3 drop of a slice stands on its own slot, so that drops of one
# column never meet; a pin off its slot is carried there on met2 at its own
# height. The ring's met3 also avoids the slices' vss straps.
SLOT_PITCH = 640
SLOT_SPACE = 630       # met3 pad to met3 pad, centre to centre
SLOT_FIRST = 745
JOG        = 280       # met2 pad of the ring's via at a slot
# Slots 7 and 8 stay empty: the ring's turns cross the lanes there. Slots 6 and
# 9 serve the initial element's start pins only, which lie in no lane that a
# turn crosses. The feedback slots keep clear of their mirror images in the
# other row, where both rows' feedback meets between the rows.
SLOTS = {
    "precharge_b": 0, "fb_p": 1, "enable": 2, "precharge": 3, "enable_b": 4, "fb_n": 5,
    "start_pulse": 6, "start_pulse_b": 9, "static_b": 10, "outb_p": 11, "outb_n": 12,
    "phase": 13, "static": 14,
}


def slot_x(number):
    return SLOT_FIRST + number * SLOT_PITCH


def slot_pins(drawn):
    """(x, y, slot) of every pin of a cell that the ring reaches from above, element coordinates."""
    return {name: (x, y, slot_x(SLOTS[name])) for name, (layer, x, y) in drawn.pins.items() if name in SLOTS}


def check_slots(pins, straps):
    xs = sorted(slot for _, _, slot in pins.values())
    for low, high in zip(xs, xs[1:]):
        if high - low < SLOT_SPACE:
            raise RuntimeError("slots too close")
    for slot in xs:
        for strap in straps:
            if abs(slot - strap) < SLOT_SPACE:
                raise RuntimeError(f"slot {slot} on a vss strap")


def draw_jogs(sheet, pins):
    """met2 from each pin to its slot, where the ring's via2 lands."""
    for name, (x, y, slot) in pins.items():
        hline(sheet, MET2, x, slot, y, WIRE2)
        sheet.centred(MET2, slot, y, 370, JOG)


def scratch():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


@dataclass
class Plan:
    """Where the out drains, the latch parts and the element's sides fall."""
    x_out: int
    width: int
    latch: LatchPlan


def plan_element(element):
    """The out drains as far left as the p-half needs, the latch parts right of both halves."""
    sheet = Sheet(scratch(), "trial")
    n, p = n_half(sheet, element, 0), p_half(sheet, element, 0)
    x_out = -min(n.low, p.low)
    first = DIFF_SPACE + CONTACT // 2 + DIFF_SIDE - EDGE
    latch = LatchPlan(x_out + n.high + first, x_out + p.high + first)
    trial = latch_cell(scratch(), latch)
    width = max(x_out + n.high, x_out + p.high, trial.high)
    return Plan(x_out, -(-width // 10) * 10, latch)


# ----------------------------------------------------------------------------
# Ring of 16: row A left to right, row B right to left above it
# ----------------------------------------------------------------------------
# Row A holds elements 0 to 7 in columns 1 to 8, row B elements 8 to 15 in
# columns 8 to 1; columns 0 and 9 are tied dummies. Elements alternate between
# upright and turned over, so that each lane carries the n-half of one element
# and the p-half of the next and every link runs straight along its lane's R2.
BUS_NETS    = ["precharge", "precharge_b", "enable", "enable_b", "static", "static_b"]
BUS_FIRST   = 1700     # first bus line from the ring's outer edge, beyond row B's phase landings
BUS_PITCH   = 1100     # a via4 pad and the next line's met4 branch
BUS_WIDTH   = 400
BUS_CLEAR   = 900      # last bus line to the row's vss rail
STRAP_WIDTH = 1000     # power straps on met3 beyond the dummies
STRAPS      = {"vdd": 1300, "vss": 2700}
MET5_WIDTH  = 1600
MET5_PITCH  = 3200
TRACK_PITCH = 640      # met4 feedback tracks
BAND_TRACKS = (1600, 1600)   # the band between the rows: below and above their shared vss rail
BAND_CAPACITY = 6      # band tracks that fit without a channel between the rows
LABEL_INSET = 300
TURN_APART  = 400      # the second turn's rise from the first's landing
HOP_CLEAR   = VIA1_M2[0] // 2 + 140 + 185   # a met3 hop's via pads from an out pin's centre
DOGLEG_DEPTH = 1300    # where the first turn steps back to its landing, from the rail between the rows
ELEMENT_NETS = {"out_n": "n", "out_p": "p", "outb_n": "nb", "outb_p": "pb", "en_n": "en_n", "en_p": "en_p"}


class Ring:
    """Ring geometry: x from the left dummy's side, y from the bottom edge."""

    def __init__(self, plan, element, latch, initial=None, channel=0):
        self.initial = initial or element
        self.w = plan.width
        self.row = 2 * LANE
        self.bus = BUS_FIRST + (len(BUS_NETS) - 1) * BUS_PITCH + BUS_WIDTH // 2 + BUS_CLEAR
        self.channel = channel
        self.ya = self.bus
        self.yb = self.ya + self.row + channel
        self.total = 2 * self.bus + 2 * self.row + channel
        self.core = (ROW + 2) * self.w
        self.element, self.latch = element, latch

    def column(self, index):
        return index + 1 if index < ROW else ELEMENTS - index

    def trans_at(self, column, half, turned):
        """Placement of a slice: row A upright or turned over, row B mirrored or turned round."""
        x = column * self.w
        if half == 0:
            return db.Trans(db.Trans.M0, x, self.ya + self.row) if turned else db.Trans(x, self.ya)
        if turned:
            return db.Trans(db.Trans.R180, x + self.w, self.yb + self.row)
        return db.Trans(db.Trans.M90, x + self.w, self.yb)

    def trans(self, index):
        return self.trans_at(self.column(index), index // ROW, index % 2 == 1)

    def at(self, index, x, y):
        point = self.trans(index) * db.Point(x, y)
        return point.x, point.y

    def pin(self, index, name):
        """Global point of a pin of element index's cells."""
        for drawn in (self.initial if index == 0 else self.element, self.latch):
            if name in drawn.pins:
                _, x, y = drawn.pins[name]
                return self.at(index, x, y)
        raise KeyError(name)

    def slot(self, index, name):
        for drawn in (self.initial if index == 0 else self.element, self.latch):
            if name in drawn.slots:
                _, y, slot = drawn.slots[name]
                return self.at(index, slot, y)
        raise KeyError(name)

    def bus_y(self, half, net):
        y = BUS_FIRST + BUS_NETS.index(net) * BUS_PITCH
        return y if half == 0 else self.total - y

    def lane_y(self, lane, y):
        """Global y of lane-frame height y in lane 0 to 3."""
        base = self.yb if lane // 2 else self.ya
        return base + (y if lane % 2 == 0 else self.row - y)

    def rails(self, net=None):
        """y of every rail of net (vss, vdd or both), row A then row B."""
        return [base + k * LANE for base in (self.ya, self.yb) for k in range(3)
                if net is None or (k % 2 == 0) == (net == "vss")]


@dataclass
class Route:
    """A drawn wire: segments (layer, x0, y0, x1, y1) and its length per layer."""
    name: str
    segments: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1):
        self.segments.append((layer, x0, y0, x1, y1))

    def length(self, layer=None):
        return sum(abs(x1 - x0) + abs(y1 - y0) for l, x0, y0, x1, y1 in self.segments if layer in (None, l))

    def draw(self, sheet, width):
        for layer, x0, y0, x1, y1 in self.segments:
            half = width[layer] // 2
            if y0 == y1:
                hline(sheet, layer, min(x0, x1) - half, max(x0, x1) + half, y0, width[layer])
            else:
                vline(sheet, layer, x0, min(y0, y1) - half, max(y0, y1) + half, width[layer])


# ----------------------------------------------------------------------------
# Links and turns
# ----------------------------------------------------------------------------
BRIDGE      = 350      # half height of a met3 bridge over a crossing met2 line
STUB_X      = {"n": 280, "p": 1200}   # padding stubs hang from a link at this x of the element it enters
LINK_SPREAD = 1095     # longest link over the shortest, in thousandths
STUB_END    = 400      # a padding stub stops this far from a rail, clear of the vss straps' pads


def landing(ring, index, name):
    """The far end of an input pin's met2 stub: R1 for in_p, R3 for in_n (element coordinates)."""
    _, x, _ = ring.element.pins[name]
    y = R1 if name == "in_p" else cross_y(1, R3)
    return ring.at(index, x, y)


def link_routes(ring):
    """Met2 routes of every out net to the next element's input, with the stubs to the latch."""
    routes = {}
    for index in range(ELEMENTS):
        nxt = (index + 1) % ELEMENTS
        for polarity in "np":
            route = Route(f"{polarity}{index}")
            src = ring.pin(index, "out_" + polarity)
            dst = ring.pin(nxt, "in_" + polarity)
            if index % ROW != ROW - 1:
                route.add(MET2, src[0], src[1], dst[0], dst[1])
            routes[polarity, index] = route
    turn_right(ring, routes)
    turn_left(ring, routes)
    return routes


def latch_tap(ring, index, polarity):
    """The nearest point of an element's latch on its out net's R2 line."""
    marks = ring.latch.marks
    x = marks["cross_a"] if polarity == "p" else ring.latch.pins["out_n"][1]
    y = cross_y(1, R2) if polarity == "p" else R2
    return ring.at(index, x, y)


def bridge_vertical(route, x, y0, y1, y_cross):
    """A met2 vertical that hops onto met3 around y_cross."""
    low, high = sorted((y0, y1))
    route.add(MET2, x, low, x, y_cross - BRIDGE)
    route.add(MET3, x, y_cross - BRIDGE, x, y_cross + BRIDGE)
    route.add(MET2, x, y_cross + BRIDGE, x, high)
    route.vias = getattr(route, "vias", []) + [(x, y_cross - BRIDGE), (x, y_cross + BRIDGE)]


def dogleg(route, x_far, x_land, y0, y1, y_turn, y_cross):
    """Vertical at x_far from y0 to y_turn, over to x_land and on to y1, hopping over y_cross on met3."""
    bridge_vertical(route, x_far, y0, y_turn, y_cross)
    route.add(MET2, x_far, y_turn, x_land, y_turn)
    route.add(MET2, x_land, y_turn, x_land, y1)


def turn_right(ring, routes):
    """Element 7 to element 8: both rise two lanes beside element 8's landings.

    n rises TURN_APART right of the landings; p hops over n's out line and keeps
    further left until it enters element 8's lane, so the two rise apart.
    """
    src_p, src_n = ring.pin(7, "out_p"), ring.pin(7, "out_n")
    land_p, land_n = landing(ring, 8, "in_p"), landing(ring, 8, "in_n")
    x = src_p[0] + HOP_CLEAR
    if x > land_p[0]:
        raise RuntimeError("no room for the right turn's hop")
    route = routes["p", 7]
    route.add(MET2, min(x, src_p[0]), src_p[1], latch_tap(ring, 7, "p")[0], src_p[1])
    dogleg(route, x, land_p[0], src_p[1], land_p[1], ring.yb + DOGLEG_DEPTH, src_n[1])
    x = land_n[0] + TURN_APART
    route = routes["n", 7]
    route.add(MET2, src_n[0], src_n[1], latch_tap(ring, 7, "n")[0], src_n[1])
    route.add(MET2, x, src_n[1], x, land_n[1])
    route.add(MET2, x, land_n[1], land_n[0], land_n[1])


def turn_left(ring, routes):
    """Element 15 to element 0: both fall two lanes, the mirror of turn_right with n and p swapped."""
    src_p, src_n = ring.pin(15, "out_p"), ring.pin(15, "out_n")
    top_p, top_n = ring.pin(0, "in_p"), ring.pin(0, "in_n")
    x = top_p[0] - TURN_APART
    route = routes["p", 15]
    route.add(MET2, src_p[0], src_p[1], latch_tap(ring, 15, "p")[0], src_p[1])
    route.add(MET2, x, src_p[1], x, top_p[1])
    route.add(MET2, x, top_p[1], top_p[0], top_p[1])
    x = src_n[0] - HOP_CLEAR
    if x < top_n[0]:
        raise RuntimeError("no room for the left turn's hop")
    route = routes["n", 15]
    route.add(MET2, max(x, src_n[0]), src_n[1], latch_tap(ring, 15, "n")[0], src_n[1])
    dogleg(route, x, top_n[0], src_n[1], top_n[1], ring.ya + ring.row - DOGLEG_DEPTH, src_p[1])


def pad_links(ring, routes):
    """Hang a stub from every straight link so that it comes within LINK_SPREAD of the longest turn.

    The turns keep their own lengths; each extra micron of stub costs every link
    about 0.1 fF on a dynamic node.
    """
    target = -(-max(route.length() for route in routes.values()) * 100 // LINK_SPREAD) * 10
    for (polarity, index), route in routes.items():
        short = target - route.length()
        if short <= 0 or index % ROW == ROW - 1:
            continue
        nxt = (index + 1) % ELEMENTS
        x, y = ring.pin(nxt, "in_" + polarity)
        x_stub = ring.at(nxt, STUB_X[polarity], 0)[0]
        lane_low = max(rail for rail in ring.rails() if rail <= y)
        down_room, up_room = y - (lane_low + STUB_END), lane_low + LANE - STUB_END - y
        if short > down_room + up_room:
            print(f"draw_core: link {polarity}{index} stays {(short - down_room - up_room) / 1000:.2f} um short, "
                  f"no room in its lane")
            short = down_room + up_room
        down = min(down_room, max(short // 2, short - up_room))
        route.add(MET2, x_stub, y - down, x_stub, y + short - down)
    return target


def draw_routes(sheet, routes):
    widths = {MET2: WIRE2, MET3: 300, MET4: 300}
    for route in routes.values():
        route.draw(sheet, widths)
        for x, y in getattr(route, "vias", []):
            via2(sheet, x, y)


# ----------------------------------------------------------------------------
# Feedback: met3 up and down from the slots, met4 tracks along each row
# ----------------------------------------------------------------------------
@dataclass
class Feedback:
    dest: int
    source: int
    polarity: str
    route: Route = None


def plan_feedback(ring):
    """Routes of every feedback link, padded to within LINK_SPREAD of the longest.

    A link within one row runs on a met4 track near that row's middle rail; a
    link between the rows runs on a track of the band between them.
    """
    links = [Feedback(dest, FEEDBACK_FROM[dest, polarity], polarity) for dest in range(ELEMENTS) for polarity in "np"]
    for link in links:
        src = ring.slot(link.source, "outb_" + link.polarity)
        dst = ring.slot(link.dest, "fb_" + link.polarity)
        link.points = (src, dst)
        zone = link.source // ROW if link.source // ROW == link.dest // ROW else 2
        link.pieces = [(zone, src[0], dst[0])]
    pads = {id(link): 0 for link in links}
    for _ in range(20):
        tracks = pack_tracks(ring, links, pads)
        for link in links:
            link.route = feedback_route(ring, link, tracks)
        target = -(-max(link.route.length() for link in links) * 100 // LINK_SPREAD) * 10
        fresh = {id(link): max(0, target - link.route.length()) for link in links}
        if fresh == pads:
            break
        pads = {key: max(value, pads[key]) for key, value in fresh.items()}
    for link in links:
        short = target - link.route.length()
        zone, x0, x1 = link.pieces[-1]
        link.track = tracks[id(link), 0]
        y = track_y(ring, zone, link.track)
        if short > 0:
            for start, end in pad_pieces(ring, x0, x1, short):
                link.route.add(MET4, start, y, end, y)
    return links, target


def pad_pieces(ring, x0, x1, pad):
    """Track padding: on beyond x1 as far as the power straps, the rest back beyond x0."""
    low, high = -STRAPS["vss"], ring.core + STRAPS["vss"]
    if x1 >= x0:
        ahead = min(pad, high - x1)
        pieces = [(x1, x1 + ahead), (x0, x0 - (pad - ahead))]
    else:
        ahead = min(pad, x1 - low)
        pieces = [(x1, x1 - ahead), (x0, x0 + (pad - ahead))]
    return [(start, end) for start, end in pieces if start != end]


def pack_tracks(ring, links, pads):
    """Left-edge packing of every piece on its zone's tracks, lengthened by its pad."""
    spans = {0: [], 1: [], 2: []}
    for link in links:
        for number, (zone, x0, x1) in enumerate(link.pieces):
            ends = [x0, x1] + [end for piece in pad_pieces(ring, x0, x1, pads[id(link)]) for end in piece]
            low, high = min(ends), max(ends)
            spans[zone].append((low, high, id(link), number))
    tracks = {}
    for zone, items in spans.items():
        taken = []
        for low, high, key, number in sorted(items):
            for track, used in enumerate(taken):
                if all(low - 700 >= b or high + 700 <= a for a, b in used):
                    used.append((low, high))
                    break
            else:
                track = len(taken)
                taken.append([(low, high)])
            tracks[key, number] = track
    return tracks


def feedback_route(ring, link, tracks):
    route = Route(f"fb{link.polarity}{link.dest}")
    (sx, sy), (dx, dy) = link.points
    zone, x0, x1 = link.pieces[0]
    y = track_y(ring, zone, tracks[id(link), 0])
    route.add(MET3, sx, sy, sx, y)
    route.add(MET4, x0, y, x1, y)
    route.add(MET3, dx, y, dx, dy)
    return route


def track_y(ring, zone, number):
    """met4 tracks: zones 0 and 1 fill each row from its middle rail outwards, zone 2 the band between the rows."""
    if zone == 2 and ring.channel:
        return ring.ya + ring.row + (number + 1) * TRACK_PITCH
    if zone == 2:
        return ring.ya + ring.row - BAND_TRACKS[0] + number * TRACK_PITCH
    middle = (ring.yb if zone else ring.ya) + LANE
    step = (number // 2 + 1) * TRACK_PITCH
    return middle - step if number % 2 == 0 else middle + step


def draw_feedback(sheet, links):
    for link in links:
        ends = set(link.points)
        for layer, x0, y0, x1, y1 in link.route.segments:
            if layer == MET3:
                vline(sheet, MET3, x0, y0, y1, 300)
                for y in (y0, y1):
                    (via2 if (x0, y) in ends else via3)(sheet, x0, y)
            else:
                hline(sheet, MET4, x0, x1, y0, 300)


# ----------------------------------------------------------------------------
# The whole ring
# ----------------------------------------------------------------------------
BUS_PINS = {"precharge": "precharge", "precharge_b": "precharge_b", "enable": "enable",
            "enable_b": "enable_b", "static": "static", "static_b": "static_b"}


def make_ring(plan, cells):
    """The ring's geometry, with a channel between the rows if its feedback needs more band tracks than fit."""
    args = (plan, cells["nora_element"], cells["sync_latch"], cells["nora_initial"])
    ring = Ring(*args)
    links, _ = plan_feedback(ring)
    count = 1 + max((link.track for link in links if link.pieces[0][0] == 2), default=-1)
    if count > BAND_CAPACITY:
        ring = Ring(*args, channel=(count + 1) * TRACK_PITCH)
    return ring


def draw_ring(layout, cells, plan):
    ring = make_ring(plan, cells)
    sheet = Sheet(layout, "ring16")
    top = sheet.cell
    report = {}

    # slices: elements with their latches, tied dummies at both ends of both rows
    for index in range(ELEMENTS):
        body = "nora_initial" if index == 0 else "nora_element"
        for name in (body, "sync_latch"):
            top.insert(db.CellInstArray(layout.cell(name).cell_index(), ring.trans(index)))
    for half in (0, 1):
        for column in (0, ROW + 1):
            turned = (column % 2 == 1) if half == 0 else (column % 2 == 0)
            top.insert(db.CellInstArray(layout.cell("nora_dummy").cell_index(), ring.trans_at(column, half, turned)))

    # links, turns and their padding
    routes = link_routes(ring)
    report["link"] = pad_links(ring, routes)
    draw_routes(sheet, routes)
    report["routes"] = routes

    # readout enables: element 7 and 15 on vdd, the others on static
    for index in range(ELEMENTS):
        _, px, py = ring.element.pins["phase_enable"]
        if index in PHASE_ENABLE_VDD:
            vx, vy = ring.element.marks["readout_vdd"]
            a, b = ring.at(index, px, py), ring.at(index, vx, vy)
            hline(sheet, MET1, a[0], b[0], a[1], WIRE1)
            vline(sheet, MET1, b[0], a[1], b[1], WIRE1)
            mcon(sheet, *b, pad=(PAD_M1[1], PAD_M1[0]))
        else:
            _, sx, sy = ring.latch.pins["static"]
            a, b = ring.at(index, px, py), ring.at(index, sx, sy)
            hline(sheet, MET2, a[0], b[0], a[1], JOG)

    # buses: met3 from each slot to its row's line, lines fed from the middle
    taps = {}
    for index in range(ELEMENTS):
        half = index // ROW
        for pin, net in BUS_PINS.items():
            x, y = ring.slot(index, pin)
            line = ring.bus_y(half, net)
            vline(sheet, MET3, x, y, line, 300)
            via2(sheet, x, y)
            via2(sheet, x, line)
            taps.setdefault((net, half), []).append(x)
    for (net, half), xs in taps.items():
        y = ring.bus_y(half, net)
        hline(sheet, MET2, min(xs) - 200, max(xs) + 200, y, BUS_WIDTH)

    # phases: row A down on met3, row B up on met3 and down on met5
    phase_x = {}
    landing_y = ring.total - BUS_FIRST + BUS_PITCH
    for index in range(ELEMENTS):
        x, y = ring.slot(index, "phase")
        via2(sheet, x, y)
        if index < ROW:
            vline(sheet, MET3, x, 0, y, 300)
            sheet.text(MET3, f"phase{index}", x, LABEL_INSET)
        else:
            vline(sheet, MET3, x, y, landing_y + 400, 300)
            stack(sheet, x, landing_y, 3, 5)
            vline(sheet, MET5, x, 0, landing_y + 800, MET5_WIDTH)
            sheet.text(MET5, f"phase{index}", x, LABEL_INSET + 500)
        phase_x[index] = x

    # start pulses of element 0 straight down on met3
    start_x = []
    for pin in ("start_pulse", "start_pulse_b"):
        x, y = ring.slot(0, pin)
        start_x.append(x)
        via2(sheet, x, y)
        vline(sheet, MET3, x, 0, y, 300)
        sheet.text(MET3, pin, x, LABEL_INSET)

    # feedback
    links, length = plan_feedback(ring)
    draw_feedback(sheet, links)
    report["feedback"] = links
    report["feedback_length"] = length

    # bus trunks: a met5 line from the bottom edge past both rows' lines, with a
    # met4 branch along each line to the middle of that row's taps
    met3_down = {0: list(phase_x[i] for i in range(ROW)) + start_x, 1: list(phase_x[i] for i in range(ROW, ELEMENTS))}
    used = list(met3_down[1])
    feeds = {}
    for net in BUS_NETS:
        middles = {half: (min(taps[net, half]) + max(taps[net, half])) // 2 for half in (0, 1)}
        x = nearest_free((middles[0] + middles[1]) // 2, [(other, MET5_PITCH) for other in used])
        used.append(x)
        vline(sheet, MET5, x, 0, ring.bus_y(1, net) + 800, MET5_WIDTH)
        sheet.text(MET5, net, x, LABEL_INSET + 500)
        branches = {}
        for half in (0, 1):
            y = ring.bus_y(half, net)
            keep_off = [(tap, 720) for other in BUS_NETS for tap in taps[other, half]]
            branch = nearest_free(middles[half], keep_off + [(other, 720) for other in met3_down[half]])
            via4(sheet, x, y)
            hline(sheet, MET4, x, branch, y, 330)
            stack(sheet, branch, y, 2, 4)
            branches[half] = branch
        feeds[net] = (x, branches, {half: max(abs(tap - branches[half]) for tap in taps[net, half]) / ring.w
                                    for half in (0, 1)})
    report["feeds"] = feeds

    # power straps at both ends, on every rail of their net
    for net, distance in STRAPS.items():
        rails = ring.rails(net)
        for x in (-distance, ring.core + distance):
            vline(sheet, MET3, x, ring.ya - 1000, ring.yb + ring.row + 1000, STRAP_WIDTH)
            for y in rails:
                hline(sheet, MET1, min(x, 0) - STRAP_WIDTH // 2, max(x, ring.core) + STRAP_WIDTH // 2, y, 2 * RAIL_HALF)
                for dx in (-300, 300):
                    stack(sheet, x + dx, y, 1, 3)
        sheet.text(MET3, net, -distance, ring.ya + ring.row)

    # ring nets that benches probe, on the elements' own pins
    for index in range(ELEMENTS):
        for port, name in ELEMENT_NETS.items():
            layer, x, y = ring.element.pins[port]
            sheet.text(layer, f"{name}{index}", *ring.at(index, x, y))

    sheet.merge()
    report["size"] = (ring.core + 2 * (STRAPS["vss"] + STRAP_WIDTH // 2), ring.total)
    report["ring"] = ring
    return report


def nearest_free(wanted, keep_off):
    """The x nearest wanted, on a 50 nm grid, at least distance from each (x, distance) in keep_off."""
    for step in range(0, 400000):
        x = snap(wanted) + (step + 1) // 2 * 50 * (1 if step % 2 else -1)
        if all(abs(x - other) >= distance for other, distance in keep_off):
            return x
    raise RuntimeError(f"no room near {wanted}")


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
def write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    element, initial = element_devices()
    plan = plan_element(element)
    layout = scratch()
    latch = latch_cell(layout, plan.latch, plan.width)
    cells = {
        "nora_element": element_cell(layout, "nora_element", element, plan.x_out, plan.width),
        "nora_initial": element_cell(layout, "nora_initial", initial, plan.x_out, plan.width, initial=True),
        "sync_latch": latch,
    }
    check_slots({**cells["nora_initial"].slots, **latch.slots}, (0, plan.width))
    dummy_cell(layout, element, plan)
    report = draw_ring(layout, cells, plan)
    for name, cell in cells.items():
        write(layout, cell.sheet.cell, OUT / f"{name}.gds")
        print(f"{name:13s} {(cell.high - cell.low) / 1000:6.2f} x {cell.height / 1000:6.2f} um")
    write(layout, layout.cell("ring16"), OUT / "ring16.gds")
    width, height = report["size"]
    print(f"{'ring16':13s} {width / 1000:6.2f} x {height / 1000:6.2f} um")
    for (polarity, index), route in sorted(report["routes"].items(), key=lambda item: (item[0][0], item[0][1])):
        layers = "  ".join(f"{name} {route.length(layer) / 1000:5.2f}" for name, layer in (("met2", MET2), ("met3", MET3)))
        print(f"link {polarity} {index:2d}  {layers}  total {route.length() / 1000:5.2f} um")
    for net, (x, branch, reach) in report["feeds"].items():
        print(f"bus {net:11s} farthest tap from its feed: row A {reach[0]:4.2f}, row B {reach[1]:4.2f} slices")
    for link in report["feedback"]:
        route = link.route
        print(f"feedback {link.source:2d} -> {link.dest:2d} {link.polarity}  met3 {route.length(MET3) / 1000:5.2f}"
              f"  met4 {route.length(MET4) / 1000:6.2f}  total {route.length() / 1000:6.2f} um")


if __name__ == "__main__":
    main()
