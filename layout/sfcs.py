# ==============================================================================
# sfcs.py - coupled common-source stage drawn from the kit's PCells
# ==============================================================================
# Run in KLayout batch mode with the kit on KLAYOUT_PATH:
#   klayout -zz -r layout/sfcs.py -rd output=build/gds/sfcs.gds
import klayout.db as db

# ==============================================================================
# Devices, as cells/sfcs.spice has them
# ==============================================================================
# Sizes in um. A device is drawn as `units` equal PCells of w/units and
# ng/units, which LVS merges back into one.
#        name      pcell     d       g        s       b       w     l     ng  units
MOS = [("XMsfd",  "nmosHV", "isf",  "isf",   "ssfd", "vss",  20,   10,   2,  1),
       ("XMsnk",  "nmosHV", "out",  "isf",   "ssnk", "vss",  40,   10,   4,  2),
       ("XMcsd",  "nmosHV", "ics",  "ics",   "vss",  "vss",  20,   10,   2,  1),
       ("XMcsm",  "nmosHV", "pcs",  "ics",   "vss",  "vss",  20,   10,   2,  1),
       ("XMcasr", "nmosHV", "vcas", "vcas",  "vb",   "vss",  20,   2,    2,  1),
       ("XMrep",  "nmosHV", "vb",   "vb",    "srep", "vss",  20,   1,    2,  1),
       ("XMcs",   "nmosHV", "cd",   "gate",  "scs",  "vss",  100,  1,    10, 5),
       ("XMcas",  "nmosHV", "fold", "vcas",  "cd",   "vss",  100,  2,    10, 5),
       ("XMpcd",  "pmosHV", "pcs",  "pcs",   "vdd",  "vdd",  20,   10,   2,  1),
       ("XMpcr",  "pmosHV", "vcas", "pcs",   "vdd",  "vdd",  20,   10,   2,  1),
       ("XMfd",   "pmosHV", "fold", "fold",  "sfd",  "vdd",  40,   4,    4,  2),
       ("XMfo",   "pmosHV", "out",  "fold",  "sfo",  "vdd",  40,   4,    4,  2),
       ("XMpr1",  "pmosHV", "vb",   "gate",  "gate", "vb",   1,    2,    1,  1),
       ("XMpr2",  "pmosHV", "gate", "vb",    "vb",   "vb",   1,    2,    1,  1),
       ("XMset",  "nmosHV", "gate", "clamp", "vb",   "vb",   0.5,  0.5,  1,  1)]

# rhigh, bottom end first. A resistor is drawn as `parallel` x `series` equal
# straight units; RS2 and its replica share the 1.6 um unit.
#        name      bottom  top     w     l      parallel  series
RES = [("XRsfd",  "ssfd", "vss",  1,    73,    1,        1),
       ("XRsnk",  "ssnk", "vss",  2,    73,    1,        1),
       ("XRS2r",  "srep", "vss",  1.6,  119,   1,        1),
       ("XRS2",   "scs",  "vss",  8,    119,   5,        1),
       ("XRfd",   "sfd",  "vdd",  4,    44,    1,        1),
       ("XRfo",   "sfo",  "vdd",  4,    44,    1,        1),
       ("XRL2",   "out",  "vss",  2,    444,   1,        4)]

# cap_cmim, top plate first
CAP_SIDE = 51.5
CAPS = {"XCc": ("in", "gate")}

PORTS = ["in", "out", "clamp", "vdd", "vss", "isf", "ics"]

# The one net with a full-swing edge. It takes the track nearest XMset, with vb
# between it and gate, and joins the bus at its inner edge, so it crosses no part
# of gate. Its bus stub stays short only while XMset alone uses it.
EDGE = "clamp"

# The coupling node gets an empty track on each side in every channel and on the bus.
QUIET = ["gate"]

# ==============================================================================
# Floor plan
# ==============================================================================
# Blocks from the bottom up: (name, well, body, device order). A pair of names
# interleaves their units, and a name in braces is set in the middle of the
# units of the name before it.
BLOCKS = [("resistors", None,        "vss",  ["XRsfd", "XRsnk", "XRS2", {"XRS2r"}, "XRfd", "XRfo", "XRL2"]),
          ("vdd",       "nwell",     "vdd",  [("XMpcd", "XMpcr"), ("XMfd", "XMfo")]),
          ("bias",      "substrate", "vss",  ["XMcsd", "XMcsm", "XMsnk", {"XMsfd"}]),
          ("cascode",   "substrate", "vss",  ["XMcas", {"XMcasr"}]),
          ("cs",        "substrate", "vss",  ["XMcs", {"XMrep"}]),
          ("coupling",  "nwell",     "vb",   ["XMpr1", "XMpr2"]),
          ("switch",    "isolated",  "vb",   ["XMset"]),
          ("caps",      None,        None,   ["XCc"])]
ROW_WIDTH = 88.0            # device rows, right of the bus
TAP_REACH = 18.0            # latch-up: every Activ within 20 um of a tap

# The switch's deep n-well ring sits on VB with its p-well, so the coupling
# devices share one well potential and the switch body junction has no bias.
RING = "vb"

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
RES_LIFT = 0.7              # rhigh heads reach 0.61 um below the body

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
top = layout.create_cell("sfcs")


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
        raise SystemExit(f"sfcs.py: no PCell {name}; is KLAYOUT_PATH the kit's klayout folder?")
    return cell


def shapes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: b.left)


def um(value):
    return f"{round(value, 3):g}u"


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


# ==============================================================================
# Items: a placed PCell and its terminals (x, y, net, metal level)
# ==============================================================================
class Item:
    def __init__(self, cell, left, right, height, terminals, gate_right=None, cap=False, lift=0.0):
        self.cell, self.left, self.right, self.height = cell, left, right, height
        self.terminals, self.gate_right, self.cap, self.lift = terminals, gate_right, cap, lift


def mos_item(name):
    _, kind, drain, gate, source, body, w, l, ng, units = DEVICE[name]
    if ng % units:
        raise SystemExit(f"sfcs.py: {name} has {ng} fingers, which {units} units cannot share")
    cell = pcell(kind, w=um(w / units), l=um(l), ng=ng // units)
    width = w / ng
    activ = shapes(cell, ACTIV)[0]
    stripes = [b for b in shapes(cell, METAL[1]) if b.bottom >= -1e-6 and b.top <= width + 1e-6]
    gates = shapes(cell, GATPOLY)
    terminals = [(b.center().x, width - PAD / 2, source if n % 2 == 0 else drain, 1) for n, b in enumerate(stripes)]
    terminals.append((-0.47, width + 0.315, gate, 1))
    return Item(cell, activ.left, activ.right, width + 0.48, terminals, gate_right=gates[-1].right)


def res_item(name, unit):
    """One straight rhigh unit standing upright, its bottom end wired up beside its top end's pad."""
    _, bottom, top_net, w, l, parallel, series = RESISTOR[name]
    w, l = w / parallel, l / series
    if series > 1:
        bottom = bottom if unit == 0 else f"{name.lower()[1:]}_{unit}"
        top_net = top_net if unit == series - 1 else f"{name.lower()[1:]}_{unit + 1}"
    cell = pcell("rhigh", w=um(w), l=um(l), b=0)
    left_x, right_x = 0.2, w - 0.2
    if right_x - left_x < PAD / 2 + WIRE / 2 + 0.21:
        raise SystemExit(f"sfcs.py: {name} at {w} um is too narrow for two wires at its ends")
    terminals = [(left_x, -0.28, bottom, 1), (right_x, l + 0.28, top_net, 1)]
    return Item(cell, -0.2, w + 0.2, l + 0.41 + RES_LIFT, terminals, lift=RES_LIFT)


def tap_item(well, net):
    cell = pcell("ntap1" if well == "nwell" else "ptap1", w="1u", l="1u")
    return Item(cell, 0, 1, 1, [(0.5, 0.5, net, 1)])


def cap_item(name):
    cell = pcell("cmim", w=um(CAP_SIDE), l=um(CAP_SIDE))
    upper, lower = CAPS[name]
    side = CAP_SIDE
    return Item(cell, -0.6, side + 0.6, side + 3.1, [(2.0, side + 1.8, lower, 5), (side - 6.0, side + 1.8, upper, 5)],
                cap=True)


DEVICE = {device[0]: device for device in MOS}
RESISTOR = {resistor[0]: resistor for resistor in RES}


# ==============================================================================
# Drawing an item
# ==============================================================================
def draw(item, x, y):
    if item.cell:
        place(item.cell, x, y + item.lift)
    if item.gate_right is not None:
        width = item.height - 0.48
        box(GATPOLY, x - 0.62, y + width + 0.15, x + item.gate_right, y + width + 0.48)
        square(CONT, x - 0.47, y + width + 0.315, 0.16)
        square(METAL[1], x - 0.47, y + width + 0.315, 0.31)
    if item.cap:
        side = CAP_SIDE
        # bottom plate: Metal5 tab up to its via
        box(METAL[5], x + 1.8, y + side + 0.5, x + 2.2, y + side + 1.8 + PAD / 2)
        # top plate: TopMetal1 tab down to a Metal5 island
        box(TOPMETAL1, x + side - 7.0, y + side - 1.0, x + side - 5.0, y + side + 2.7)
        square(TOPVIA1, x + side - 6.0, y + side + 1.8, 0.42)
        square(METAL[5], x + side - 6.0, y + side + 1.8, 0.62)
    terminals = []
    for tx, ty, net, level in item.terminals:
        tx, ty = x + tx, y + item.lift + ty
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


def count(name):
    if name in CAPS:
        return 1
    if name in RESISTOR:
        return RESISTOR[name][5] * RESISTOR[name][6]
    return DEVICE[name][9]


def units(name):
    if name in CAPS:
        return [cap_item(name)]
    if name in RESISTOR:
        _, _, _, _, _, parallel, series = RESISTOR[name]
        return [res_item(name, n % series) for n in range(parallel * series)]
    return [mos_item(name) for _ in range(DEVICE[name][9])]


def expand(order):
    placed = []
    for entry in order:
        if isinstance(entry, tuple):
            first, second = (units(name) for name in entry)
            for n in range(len(first)):
                placed += [first[n], second[n]] if n % 2 == 0 else [second[n], first[n]]
        elif isinstance(entry, set):
            # set in the middle of the units just placed, so a replica sits among its device's units
            middle = len(placed) - count(previous) + count(previous) // 2
            placed[middle:middle] = [unit for name in sorted(entry) for unit in units(name)]
        else:
            placed += units(entry)
            previous = entry
    return placed


def block_rows(well, body, order):
    names = [name for entry in order for name in (entry if isinstance(entry, (tuple, set)) else [entry])]
    strays = [name for name in names if name in DEVICE and DEVICE[name][5] != body]
    if strays:
        raise SystemExit(f"sfcs.py: {strays} have another body than the {body} well they are placed in")
    return fill_rows(expand(order), well, body)


def row_nets(row):
    return list(dict.fromkeys(net for item in row for _, _, net, _ in item.terminals))


def slots(nets):
    """{net: track number}, with a free track on each side of a quiet net."""
    found, slot = {}, 0
    for net in nets:
        if net in QUIET and slot and list(found)[-1] not in QUIET:
            slot += 1
        found[net] = slot
        slot += 2 if net in QUIET else 1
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
    track = slots(sorted(row_nets(row), key=lambda net: net != EDGE))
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
plan = [(name, well, body, block_rows(well, body, order)) for name, well, body, order in BLOCKS]
ring = Item(None, 0, 0, 0, [(0, -0.51, RING, 1)])

drawn = {name for _, _, _, order in BLOCKS for entry in order
         for name in (entry if isinstance(entry, (tuple, set)) else [entry])}
left_out = (set(DEVICE) | set(RESISTOR) | set(CAPS)) - drawn
if left_out:
    raise SystemExit(f"sfcs.py: devices in no block: {sorted(left_out)}")

uses = {}
for _, well, _, rows in plan:
    for row in rows + ([[ring]] if well == "isolated" else []):
        for net in row_nets(row):
            uses[net] = uses.get(net, 0) + 1
bus = [net for net in uses if uses[net] > 1 or net in PORTS]
bus.sort(key=lambda net: net == EDGE)
missing = [port for port in PORTS if port not in uses]
if missing:
    raise SystemExit(f"sfcs.py: ports on no device: {missing}")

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
        _, top_y = draw_row([ring], inner.left + 1.0, inner.top + 1.05)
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
print(f"sfcs: {area.width():.2f} x {area.height():.2f} um, {len(bus)} bus tracks")
layout.write(globals().get("output", "build/gds/sfcs.gds"))
