# ==============================================================================
# preamp.py - preamplifier drawn from the kit's PCells
# ==============================================================================
# Run in KLayout batch mode with the kit on KLAYOUT_PATH:
#   klayout -zz -r layout/preamp.py -rd output=build/gds/preamp.gds
import klayout.db as db

# ==============================================================================
# Devices, as cells/preamp.spice has them
# ==============================================================================
# Sizes in um. A device is drawn as `units` equal PCells of w/units and
# ng/units, which LVS merges back into one.
#        name       pcell     d          g          s        b       w     l    ng  units
MOS = [("XMbias",   "nmosHV", "ipre",    "ipre",    "sbias", "vss",  50,   10,  5,  5),
       ("XMfeed",   "nmosHV", "pbias",   "ipre",    "sfeed", "vss",  20,   10,  2,  2),
       ("XMpdio",   "pmosHV", "pbias",   "pbias",   "spdio", "vdd",  20,   10,  2,  1),
       ("XMtail",   "pmosHV", "tail",    "pbias",   "stail", "vdd",  400,  10,  40, 20),
       ("XMinp",    "pmosHV", "dp",      "inp",     "sp",    "sp",   800,  2,   40, 4),
       ("XMinn",    "pmosHV", "out",     "inn",     "sn",    "sn",   800,  2,   40, 4),
       ("XMsh",     "nmosHV", "inp",     "short",   "inn",   "inn",  0.5,  0.5, 1,  1),
       ("XMsinkp",  "nmosHV", "dp",      "ipre",    "snp",   "vss",  180,  10,  18, 9),
       ("XMsinkn",  "nmosHV", "out",     "ipre",    "snn",   "vss",  180,  10,  18, 9),
       ("XMtrimp",  "nmosHV", "dp",      "cmdrive", "stp",   "vss",  20,   10,  2,  2),
       ("XMtrimn",  "nmosHV", "out",     "cmdrive", "stn",   "vss",  20,   10,  2,  2),
       ("XMref",    "pmosHV", "ref",     "pbias",   "sref",  "vdd",  20,   10,  2,  1),
       ("XMcmt",    "pmosHV", "cmt",     "pbias",   "scmt",  "vdd",  20,   10,  2,  1),
       ("XMcma",    "pmosHV", "cml",     "mid",     "scma",  "cmt",  40,   10,  4,  2),
       ("XMcmb",    "pmosHV", "cmdrive", "ref",     "scmb",  "cmt",  40,   10,  4,  2),
       ("XMcml",    "nmosHV", "cml",     "cml",     "scml",  "vss",  10,   10,  1,  1),
       ("XMcmo",    "nmosHV", "cmdrive", "cml",     "scmo",  "vss",  10,   10,  1,  1),
       ("XMrps",    "pmosHV", "rep",     "pbias",   "srps",  "vdd",  20,   10,  2,  1),
       ("XMrpn",    "nmosHV", "rep",     "rep",     "srpn",  "vss",  20,   10,  2,  2),
       ("XMcz",     "nmosHV", "czs",     "short",   "rep",   "vss",  0.5,  0.5, 1,  1)]

# rhigh, drawn as straight segments in series, which LVS merges back into one
#        name       from       to       w     l       segments
RES = [("XRbias",   "sbias",   "vss",   5,    182.4,  2),
       ("XRfeed",   "sfeed",   "vss",   2,    180.1,  2),
       ("XRpdio",   "vdd",     "spdio", 2,    144.1,  2),
       ("XRtail",   "vdd",     "stail", 20,   73.4,   1),
       ("XRSp",     "tail",    "sp",    10,   66,     2),
       ("XRSn",     "tail",    "sn",    10,   66,     2),
       ("XRLp",     "dp",      "mid",   2,    1052,   10),
       ("XRLn",     "out",     "mid",   2,    1052,   10),
       ("XRsinkp",  "snp",     "vss",   18,   183.4,  2),
       ("XRsinkn",  "snn",     "vss",   18,   183.4,  2),
       ("XRtrimp",  "stp",     "vss",   1,    180.1,  2),
       ("XRtrimn",  "stn",     "vss",   1,    180.1,  2),
       ("XRrefs",   "vdd",     "sref",  2,    144.1,  2),
       ("XRref",    "ref",     "vss",   1,    405.9,  4),
       ("XRcmt",    "vdd",     "scmt",  2,    144.1,  2),
       ("XRcma",    "cmt",     "scma",  1,    211.8,  2),
       ("XRcmb",    "cmt",     "scmb",  1,    211.8,  2),
       ("XRcml",    "scml",    "vss",   1,    176.5,  2),
       ("XRcmo",    "scmo",    "vss",   1,    176.5,  2),
       ("XRz",      "cmdrive", "cz",    1,    201.7,  2),
       ("XRrps",    "vdd",     "srps",  2,    144.1,  2),
       ("XRrpn",    "srpn",    "vss",   1,    180.1,  2),
       ("XRcz",     "cz",      "czs",   1,    72,     1)]

# cap_cmim, top plate first. CL is drawn as two equal units a side and Ci as
# four, since one MIM may cover at most 5625 um2.
#        name       top     bottom  side    units
CAPS = [("XCLp",    "dp",   "mid",  44.7,   2),
        ("XCLn",    "out",  "mid",  44.7,   2),
        ("XCi",     "cz",   "vss",  96.6,   4)]

PORTS = ["inp", "inn", "out", "vdd", "vss", "ipre", "short"]

# The power-up short swings the full supply at every release, so it is drawn
# at the outer edge of the bus.
EDGE = "short"

# Empty tracks on each side of a net in every channel and on the bus. Each
# input is held to 50 fF to anything but its own well, and the drains and mid
# are kept apart from their neighbours so that dp and out load alike.
SPACE = {"inp": 2, "inn": 2, "dp": 1, "out": 1, "mid": 1}

# ==============================================================================
# Floor plan
# ==============================================================================
# Blocks from the bottom up: (name, well, body, rows). A row lists devices left
# to right; a pair of names interleaves their units ABBA, and "dummy:NAME" is an
# idle unit of NAME. A row wider than ROW_WIDTH goes on in the next one.
BLOCKS = [("caps",      None,        None,  [["XCi.1", "XCi.2"], ["XCi.3", "XCi.4"], ["XCLp.1", "XCLn.1"], ["XCLn.2", "XCLp.2"]]),
          ("bias",      "substrate", "vss", [["XMbias", "XMfeed", "XMrpn", "XMcml", "XMcmo", "XMcz"]]),
          ("sinks",     "substrate", "vss", [[("XMsinkp", "XMsinkn"), ("XMtrimp", "XMtrimn")]]),
          ("loads",     None,        None,  [["dummy:XRLp", ("XRLp", "XRLn"), "dummy:XRLp"],
                                             ["dummy:XRSp", ("XRSp", "XRSn"), "dummy:XRSp"]]),
          ("pair_a",    "nwell",     "sp",  [["dummy:XMinp", "XMinp", "dummy:XMinp"]]),
          ("pair_b",    "nwell",     "sn",  [["dummy:XMinn", "XMinn", "dummy:XMinn"],
                                             ["dummy:XMinn", "XMinn", "dummy:XMinn"]]),
          ("pair_c",    "nwell",     "sp",  [["dummy:XMinp", "XMinp", "dummy:XMinp"]]),
          ("short",     "isolated",  "inn", [["XMsh"]]),
          ("vdd",       "nwell",     "vdd", [["XMtail", "XMpdio", "XMref", "XMcmt", "XMrps"]]),
          ("cmt",       "nwell",     "cmt", [[("XMcma", "XMcmb")]]),
          ("resistors", None,        None,  [["XRref", "XRcma", "XRcmb", "XRz", "XRbias", "XRfeed",
                                              ("XRtrimp", "XRtrimn"), "XRrpn", ("XRcml", "XRcmo")],
                                             [("XRsinkp", "XRsinkn")],
                                             ["XRpdio", "XRrefs", "XRcmt", "XRrps", "XRtail", "XRcz"]])]

# A device named in several rows has its units shared out among them. XMinp is
# in the first and last pair rows and XMinn in the middle two, each row its own
# well, so the pair runs ABBA up the column and both centroids meet.
ROW_WIDTH = 104.0           # device rows, right of the bus
TAP_REACH = 18.0            # latch-up: every Activ within 20 um of a tap

# ==============================================================================
# Rules and layers
# ==============================================================================
GAP = 1.0                   # Activ to Activ in a row; keeps an isolated well one piece for Magic
TRACK = 0.5                 # M3 channel and M4 bus pitch
WIRE = 0.2
PAD = 0.29
STACK_PAD = 0.4
VIA = 0.19
BLOCK_SPACE = 4.0
HEAD = 0.25                 # rhigh contact pad from the body's edge

ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
NWELL, TGO = (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIAS = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
LABEL = (50, 25)
PIN = (50, 2)

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("preamp")


def box(layer, left, bottom, right, top_):
    top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_))


def square(layer, x, y, side):
    box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via(level, x, y, pad=PAD):
    """A via from metal `level` to the one above, with its pads."""
    square(VIAS[level], x, y, VIA)
    square(METAL[level], x, y, pad)
    square(METAL[level + 1], x, y, pad)


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise SystemExit(f"preamp.py: no PCell {name}; is KLAYOUT_PATH the kit's klayout folder?")
    return cell


def shapes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: b.left)


def um(value):
    return f"{round(value, 3):g}u"


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


DEVICE = {device[0]: device for device in MOS}
RESISTOR = {resistor[0]: resistor for resistor in RES}
CAPACITOR = {capacitor[0]: capacitor for capacitor in CAPS}

ROWS_OF = {}
for _, _, _, orders in BLOCKS:
    for entry in (entry for order in orders for entry in order):
        for name in entry if isinstance(entry, tuple) else [entry]:
            base = name.partition(".")[0]
            if not base.startswith("dummy:"):
                ROWS_OF[base] = ROWS_OF.get(base, 0) + 1
unplaced = [name for name in list(DEVICE) + list(RESISTOR) + list(CAPACITOR) if name not in ROWS_OF]
if unplaced:
    raise SystemExit(f"preamp.py: devices in no row: {unplaced}")

# ==============================================================================
# Items: a placed PCell and its terminals (x, y, net, metal level)
# ==============================================================================
class Item:
    def __init__(self, cell, left, right, height, terminals, gate_right=None, cap=None):
        self.cell, self.left, self.right, self.height = cell, left, right, height
        self.terminals, self.gate_right, self.cap = terminals, gate_right, cap


def mos_item(name, ng=None):
    _, kind, drain, gate, source, body, w, l, fingers, units = DEVICE[name]
    if fingers % units:
        raise SystemExit(f"preamp.py: {name} has {fingers} fingers, which {units} units cannot share")
    width = w / fingers
    ng = ng or fingers // units
    cell = pcell(kind, w=um(width * ng), l=um(l), ng=ng)
    activ = shapes(cell, ACTIV)[0]
    stripes = [b for b in shapes(cell, METAL[1]) if b.bottom >= -1e-6 and b.top <= width + 1e-6]
    gates = shapes(cell, GATPOLY)
    terminals = [(b.center().x, width - PAD / 2, source if n % 2 == 0 else drain, 1) for n, b in enumerate(stripes)]
    terminals.append((-0.47, width + 0.315, gate, 1))
    return Item(cell, activ.left, activ.right, width + 0.48, terminals, gate_right=gates[-1].right)


def resistor_item(w, length, lower, upper):
    """One straight rhigh segment; the lower end's stub passes beside the upper pad."""
    cell = pcell("rhigh", w=um(w), l=um(length), b=0)
    terminals = [(HEAD, length + 0.28, upper, 1), (max(w - HEAD, HEAD + 0.5), -0.28, lower, 1)]
    return Item(cell, -0.2, w + 0.2, length + 0.48, terminals)


def resistor_segments(name):
    _, start, end, w, length, count = RESISTOR[name]
    nodes = [start] + [f"{name[1:].lower()}{n}" for n in range(1, count)] + [end]
    pieces = [round(length / count, 2)] * (count - 1)
    pieces.append(round(length - sum(pieces), 3))
    return [resistor_item(w, piece, nodes[n], nodes[n + 1]) for n, piece in enumerate(pieces)]


def cap_item(name):
    _, upper, lower, side, units = CAPACITOR[name]
    side = round(side / units ** 0.5, 2)
    cell = pcell("cmim", w=um(side), l=um(side))
    return Item(cell, -0.6, side + 0.6, side + 3.1, [(2.0, side + 1.8, lower, 5), (side - 6.0, side + 1.8, upper, 5)],
                cap=side)


def dummy_item(name, body):
    """An idle unit with every terminal on the body, at the end of a matched row."""
    if name in DEVICE:
        item = mos_item(name, ng=2)
    else:
        _, _, _, w, length, count = RESISTOR[name]
        item = resistor_item(w, round(length / count, 2), body, body)
    item.terminals = [(x, y, body, level) for x, y, _, level in item.terminals]
    return item


def tap_item(well, net):
    cell = pcell("ntap1" if well == "nwell" else "ptap1", w="1u", l="1u")
    return Item(cell, 0, 1, 1, [(0.5, 0.5, net, 1)])


# ==============================================================================
# Drawing an item
# ==============================================================================
def draw(item, x, y):
    if item.cell:
        place(item.cell, x, y)
    if item.gate_right is not None:
        width = item.height - 0.48
        box(GATPOLY, x - 0.62, y + width + 0.15, x + item.gate_right, y + width + 0.48)
        square(CONT, x - 0.47, y + width + 0.315, 0.16)
        square(METAL[1], x - 0.47, y + width + 0.315, 0.31)
    if item.cap:
        side = item.cap
        # bottom plate: Metal5 tab up to its via
        box(METAL[5], x + 1.8, y + side + 0.5, x + 2.2, y + side + 1.8 + PAD / 2)
        # top plate: TopMetal1 tab down to a Metal5 island
        box(TOPMETAL1, x + side - 7.0, y + side - 1.0, x + side - 5.0, y + side + 2.7)
        square(TOPVIA1, x + side - 6.0, y + side + 1.8, 0.42)
        square(METAL[5], x + side - 6.0, y + side + 1.8, 0.62)
    terminals = []
    for tx, ty, net, level in item.terminals:
        tx, ty = x + tx, y + ty
        # a stacked pad alone on M3 or M4 must meet the minimum metal area
        for step in range(min(level, 2), max(level, 2)):
            via(step, tx, ty, PAD if level < 3 else STACK_PAD)
        terminals.append((tx, ty, net))
    return terminals


# ==============================================================================
# Rows
# ==============================================================================
def fill_rows(items, well, body):
    """Items left to right in rows of at most ROW_WIDTH, with a tap before any Activ farther than TAP_REACH."""
    rows, row, width, last_tap = [], [], 0.0, None
    for item in items:
        size = item.right - item.left
        tapped = bool(well) and (last_tap is None or width + size - last_tap > TAP_REACH)
        need = size + GAP + (1 + GAP if tapped else 0) + (1 + GAP if well else 0)
        if row and width + need > ROW_WIDTH:
            if well:
                row.append(tap_item(well, body))
            rows.append(row)
            row, width, last_tap, tapped = [], 0.0, None, bool(well)
        if tapped:
            row.append(tap_item(well, body))
            width += 1 + GAP
            last_tap = width - GAP
        row.append(item)
        width += size + GAP
    if row:
        if well:
            row.append(tap_item(well, body))
        rows.append(row)
    return rows


def units(name):
    if name in DEVICE:
        count, rows = DEVICE[name][9], ROWS_OF[name]
        if count % rows:
            raise SystemExit(f"preamp.py: {name} has {count} units, which {rows} rows cannot share")
        return [mos_item(name) for _ in range(count // rows)]
    if name in RESISTOR:
        return resistor_segments(name)
    base, _, unit = name.partition(".")
    if base in CAPACITOR and unit:
        return [cap_item(base)]
    if name in CAPACITOR:
        return [cap_item(name) for _ in range(CAPACITOR[name][4])]
    raise SystemExit(f"preamp.py: {name} is in no device table")


def expand(order, body):
    items = []
    for entry in order:
        if isinstance(entry, tuple):
            first, second = (units(name) for name in entry)
            for n in range(len(first)):
                items += [first[n], second[n]] if n % 2 == 0 else [second[n], first[n]]
        elif entry.startswith("dummy:"):
            items.append(dummy_item(entry[6:], body or "vss"))
        else:
            items += units(entry)
    return items


def block_rows(well, body, orders):
    names = [name for order in orders for entry in order
             for name in (entry if isinstance(entry, tuple) else [entry]) if name in DEVICE]
    strays = [name for name in names if DEVICE[name][5] != body]
    if strays:
        raise SystemExit(f"preamp.py: {strays} have another body than the {body} well they are placed in")
    return [row for order in orders for row in fill_rows(expand(order, body), well, body)]


def row_nets(row):
    return list(dict.fromkeys(net for item in row for _, _, net, _ in item.terminals))


def slots(nets):
    """{net: track number}, with SPACE free tracks on each side of a spaced net."""
    found, slot, last = {}, 0, None
    for net in nets:
        if last is not None:
            slot += 1 + max(SPACE.get(net, 0), SPACE.get(last, 0))
        found[net] = slot
        last = net
    return found


# ==============================================================================
# Channels: one M3 track a net above each row, joined by the M4 bus
# ==============================================================================
channels = []               # (y of the first track, {net: [x, ...]}, {net: track number})


def draw_row(row, x0, y0):
    """Place a row from x0 and wire its terminals up into its channel. Gives its right edge and the channel's top."""
    x, height, terminals = x0, 0.0, []
    for item in row:
        terminals += draw(item, x - item.left, y0)
        height = max(height, item.height)
        x += item.right - item.left + GAP
    track = slots(row_nets(row))
    first = y0 + height + 0.6
    xs = {}
    for tx, ty, net in terminals:
        track_y = first + track[net] * TRACK
        box(METAL[2], tx - WIRE / 2, min(ty, track_y), tx + WIRE / 2, max(ty, track_y))
        via(2, tx, track_y)
        xs.setdefault(net, []).append(tx)
    channels.append((first, xs, track))
    return x - GAP, first + max(track.values()) * TRACK + 0.6


# ==============================================================================
# Plan: every PCell once, then the bus from the nets that leave a row
# ==============================================================================
plan = [(name, well, body, block_rows(well, body, orders)) for name, well, body, orders in BLOCKS]


def ring(net):
    return Item(None, 0, 0, 0, [(0, -0.51, net, 1)])


uses = {}
for _, well, body, rows in plan:
    for row in rows + ([[ring(body)]] if well == "isolated" else []):
        for net in row_nets(row):
            uses[net] = uses.get(net, 0) + 1
bus = [net for net in uses if uses[net] > 1 or net in PORTS]
bus.sort(key=lambda net: net != EDGE)
missing = [port for port in PORTS if port not in uses]
if missing:
    raise SystemExit(f"preamp.py: ports on no device: {missing}")

BUS_X0 = 1.0
bus_x = {net: BUS_X0 + n * TRACK for net, n in slots(bus).items()}
ROWS_X0 = max(bus_x.values()) + 2.0

# ==============================================================================
# Blocks, bottom up
# ==============================================================================
y = 0.0
for name, well, body, rows in plan:
    inset = 3.05 if well == "isolated" else 0.9 if well else 0.0
    left = ROWS_X0 + inset
    bottom = top_y = y + inset
    right = left
    for row in rows:
        row_right, top_y = draw_row(row, left, top_y)
        right = max(right, row_right)
    if well == "nwell":
        box(NWELL, left - 0.9, bottom - 0.9, right + 0.9, top_y + 0.9)
    if well:
        box(TGO, left - 0.7, bottom - 0.7, right + 0.7, top_y)
    if well == "isolated":
        # Drawn without the diode recognition layer, because Magic has no isolbox
        # device: the p-well inside is then simply the switch's body net.
        inner = db.DBox(left - 1.0, bottom - 1.0, right + 1.0, top_y + 1.0)
        box_cell = pcell("isolbox", l=um(inner.width() + 2.1), w=um(inner.height() + 2.1),
                         cont_ring="O", diode_layer="nil")
        place(box_cell, inner.left, inner.bottom)
        _, top_y = draw_row([ring(body)], inner.left + 1.0, inner.top + 1.05)
    y = top_y + BLOCK_SPACE

# ==============================================================================
# Tracks and bus
# ==============================================================================
spans = {}
for first, xs, track in channels:
    for net, n in track.items():
        track_y = first + n * TRACK
        ends = xs[net] + ([bus_x[net]] if net in bus_x else [])
        box(METAL[3], min(ends) - PAD / 2, track_y - WIRE / 2, max(ends) + PAD / 2, track_y + WIRE / 2)
        if net in bus_x:
            via(3, bus_x[net], track_y)
            spans.setdefault(net, []).append(track_y)
for net, ys in spans.items():
    x = bus_x[net]
    box(METAL[4], x - WIRE / 2, min(ys) - 0.4, x + WIRE / 2, max(ys) + 0.4)
    top.shapes(layout.layer(*LABEL)).insert(db.DText(net, x, max(ys)))
    if net in PORTS:
        box(PIN, x - WIRE / 2, max(ys) - PAD / 2, x + WIRE / 2, max(ys))

area = top.dbbox()
print(f"preamp: {area.width():.2f} x {area.height():.2f} um, {len(bus)} bus tracks")
layout.write(globals().get("output", "build/gds/preamp.gds"))
