# ==============================================================================
# bandpass.py - band-pass stage drawn from the kit's PCells
# ==============================================================================
# Run in KLayout batch mode with the kit on KLAYOUT_PATH:
#   klayout -zz -r layout/bandpass.py -rd output=build/gds/bandpass.gds
import klayout.db as db

# ==============================================================================
# Devices, as cells/bandpass.spice has them
# ==============================================================================
# Sizes in um. A device is drawn as `units` equal PCells of w/units and
# ng/units, which LVS merges back into one.
#        name     pcell     d        g        s        b         w      l     ng  units
MOS = [("XNF1",  "nmosHV", "ifiltr", "ifiltr", "vss",  "vss",    5,     10,   1,  1),
       ("XNF2",  "nmosHV", "ifiltr", "ifiltr", "vss",  "vss",    5,     10,   1,  1),
       ("XNT1",  "nmosHV", "tail",   "ifiltr", "vss",  "vss",    5,     10,   1,  1),
       ("XNT2",  "nmosHV", "tail",   "ifiltr", "vss",  "vss",    5,     10,   1,  1),
       ("XNP1",  "nmosHV", "pb",     "ifiltr", "vss",  "vss",    5,     10,   1,  1),
       ("XNV1",  "nmosHV", "vb",     "ifiltr", "vss",  "vss",    5,     10,   1,  1),
       ("XNDL",  "nmosHV", "ilf",    "ilf",    "vss",  "vss",    20,    5,    2,  1),
       ("XNSL",  "nmosHV", "vgl",    "ilf",    "vss",  "vss",    20,    5,    2,  1),
       ("XNDH",  "nmosHV", "ihf",    "ihf",    "vss",  "vss",    20,    5,    2,  1),
       ("XNSH",  "nmosHV", "vgh",    "ihf",    "vss",  "vss",    20,    5,    2,  1),
       ("XPB1",  "pmosHV", "pb",     "pb",     "vdd",  "vdd",    20,    5,    2,  1),
       ("XPF1",  "pmosHV", "vin",    "pb",     "vdd",  "vdd",    20,    5,    2,  1),
       ("XPF2",  "pmosHV", "vin",    "pb",     "vdd",  "vdd",    20,    5,    2,  1),
       ("XPF3",  "pmosHV", "vin",    "pb",     "vdd",  "vdd",    20,    5,    2,  1),
       ("XPV1",  "pmosHV", "vr",     "vr",     "vdd",  "vdd",    40,    10,   4,  1),
       ("XPV2",  "pmosHV", "vb",     "vb",     "vr",   "vr",     4,     2,    1,  1),
       ("XPRA",  "pmosHV", "vb",     "pm",     "pm",   "vb",     2,     0.5,  1,  1),
       ("XPRB",  "pmosHV", "g",      "pm",     "pm",   "vb",     2,     0.5,  1,  1),
       ("XSG",   "pmosHV", "g",      "clampb", "vb",   "vb",     0.5,   0.5,  1,  1),
       ("XPS1",  "pmosHV", "vss",    "g",      "vin",  "vin",    4,     2,    1,  1),
       ("XPS2",  "pmosHV", "vss",    "g",      "vin",  "vin",    4,     2,    1,  1),
       ("XPS3",  "pmosHV", "vss",    "g",      "vin",  "vin",    4,     2,    1,  1),
       ("XNOL",  "nmosHV", "vdd",    "vin",    "vgl",  "vgl",    0.7,   10,   1,  1),
       ("XNOH",  "nmosHV", "vdd",    "vin",    "vgh",  "vgh",    0.7,   10,   1,  1),
       ("XRH1",  "pmosHV", "vin",    "vgh",    "rh1",  "vin",    0.35,  10,   1,  1),
       ("XRH2",  "pmosHV", "rh1",    "vgh",    "rh2",  "vin",    0.35,  10,   1,  1),
       ("XRH3",  "pmosHV", "rh2",    "vgh",    "rh3",  "vin",    0.35,  10,   1,  1),
       ("XRH4",  "pmosHV", "rh3",    "vgh",    "rh4",  "vin",    0.35,  10,   1,  1),
       ("XRH5",  "pmosHV", "rh4",    "vgh",    "y",    "vin",    0.35,  10,   1,  1),
       ("XSX",   "pmosHV", "x",      "clampb", "vin",  "vin",    0.5,   0.5,  1,  1),
       ("XSY",   "pmosHV", "y",      "clampb", "vin",  "vin",    0.5,   0.5,  1,  1),
       ("XSO",   "pmosHV", "out",    "clampb", "nd",   "vdd",    0.5,   0.5,  1,  1),
       ("XMY",   "nmosHV", "nd",     "y",      "tail", "vss",    90,    10,   10, 10),
       ("XMX",   "nmosHV", "out",    "x",      "tail", "vss",    90,    10,   10, 10),
       ("XML1",  "pmosHV", "nd",     "nd",     "nl1",  "vdd",    90,    10,   9,  3),
       ("XML2",  "pmosHV", "nl1",    "nd",     "nl2",  "vdd",    90,    10,   9,  3),
       ("XML3",  "pmosHV", "nl2",    "nd",     "vdd",  "vdd",    90,    10,   9,  3),
       ("XMO1",  "pmosHV", "out",    "nd",     "no1",  "vdd",    90,    10,   9,  3),
       ("XMO2",  "pmosHV", "no1",    "nd",     "no2",  "vdd",    90,    10,   9,  3),
       ("XMO3",  "pmosHV", "no2",    "nd",     "vdd",  "vdd",    90,    10,   9,  3)]
# Rlf, 17 segments in series from vin to x
RLF = 17
MOS += [(f"XRL{n}", "pmosHV", "vin" if n == 1 else f"rl{n - 1}", "vgl", "x" if n == RLF else f"rl{n}", "vin",
         0.35, 10, 1, 1) for n in range(1, RLF + 1)]

# 1 pF cap_cmim units, top plate first
CAP_SIDE = 25.8
CAPS = {f"XCC{n}": ("in", "g") for n in range(1, 5)}
CAPS.update({f"XCL{n}": ("out", "x") for n in range(1, 7)})
CAPS.update({f"XCH{n}": ("vss", "y") for n in range(1, 3)})

# RK: straight rhigh segments from out to nd, 5880 um in all, joined by metal
RK_SEGMENTS = 60
RK_NODES = ["out"] + [f"rk{n}" for n in range(1, RK_SEGMENTS)] + ["nd"]
RK_W, RK_L = 0.5, 98

PORTS = ["in", "out", "clampb", "vdd", "vss", "ilf", "ihf", "ifiltr"]

# The one net with a full-swing edge, drawn at the outer edge of the bus
EDGE = "clampb"

# Nets whose capacitance counts: the Miller inputs and the coupling node get an
# empty track on each side in every channel and on the bus.
QUIET = ["x", "y", "g"]

# ==============================================================================
# Floor plan
# ==============================================================================
def spread(many, few):
    """The few spread evenly among the many, for segments whose count ratio sets a gain."""
    order, slots = list(many), len(many) + len(few)
    for n, name in enumerate(few):
        order.insert(int((n + 0.5) * slots / len(few)), name)
    return order


# Blocks from the bottom up: (name, well, body, device order). A pair of names
# interleaves their units; "pair" and "caps" rows come from common-centroid patterns.
BLOCKS = [("bias",      "substrate", "vss",  ["XNF1", "XNF2", "XNT1", "XNT2", "XNP1", "XNV1",
                                               "XNDL", "XNSL", "XNDH", "XNSH"]),
          ("vdd",       "nwell",     "vdd",  ["XPV1", "XPB1", "XPF1", "XPF2", "XPF3",
                                               ("XML1", "XMO1"), ("XML2", "XMO2"), ("XML3", "XMO3"), "XSO"]),
          ("pair",      "substrate", "vss",  "pair"),
          ("stacks",    "nwell",     "vin",  spread([f"XRL{n}" for n in range(1, RLF + 1)],
                                                    ["XRH1", "XRH2", "XRH3", "XRH4", "XRH5"])
                                             + ["XPS1", "XPS2", "XPS3", "XSX", "XSY"]),
          ("rlf_gate",  "isolated",  "vgl",  ["XNOL"]),
          ("rhf_gate",  "isolated",  "vgh",  ["XNOH"]),
          ("caps",      None,        None,   "caps"),
          ("coupling",  "nwell",     "vb",   ["XPRA", "XPRB", "XSG"]),
          ("replica",   "nwell",     "vr",   ["XPV2"])]
PAIR = ("XMY", "XMX")

# Pair rows bottom up, Y for XMY and X for XMX. Every row is a palindrome with
# two units of each, so both centroids fall on the array centre in x and y.
PAIR_ROWS = ["XYYX", "YXXY", "XYYX", "YXXY", "XYYX"]

# Capacitor column bottom up. Each group takes rows n and 11 - n, so every
# centroid falls on the middle. Clf and Chf, whose ratio sets the gain, sit
# inside at rms distances of 2.2 and 2.5 rows from the centre, so a curved
# gradient moves their ratio little.
CAP_COLUMN = ["XCC1", "XCC2", "XCL1", "XCH1", "XCL2", "XCL3",
              "XCL4", "XCL5", "XCH2", "XCL6", "XCC3", "XCC4"]
STRIP = 6.0                 # dummy cap_cmim strips round the column

# Offsets printed for each group, measured on the drawn Activ or MIM
#           group     block   devices
MATCHED = [("pair X", "pair", "XMX"),
           ("pair Y", "pair", "XMY"),
           ("Cc",     "caps", "XCC"),
           ("Clf",    "caps", "XCL"),
           ("Chf",    "caps", "XCH")]
ROW_WIDTH = 88.0            # device rows, right of the bus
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
RK_PITCH = 1.4              # SalBlock 0.9 wide, 0.5 apart
RK_X0 = 1.5

ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
MIM = (36, 0)
NWELL, TGO = (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIAS = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
LABEL = (50, 25)
PIN = (50, 2)

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bandpass")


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
        raise SystemExit(f"bandpass.py: no PCell {name}; is KLAYOUT_PATH the kit's klayout folder?")
    return cell


def shapes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: b.left)


def um(value):
    return f"{round(value, 3):g}u"


def place(cell, x, y):
    return top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


# ==============================================================================
# Items: a placed PCell and its terminals (x, y, net, metal level)
# ==============================================================================
class Item:
    def __init__(self, cell, left, right, height, terminals, gate_right=None, plate=None, name=None):
        self.cell, self.left, self.right, self.height = cell, left, right, height
        self.terminals, self.gate_right, self.plate, self.name = terminals, gate_right, plate, name


def mos_item(name):
    _, kind, drain, gate, source, body, w, l, ng, units = DEVICE[name]
    if ng % units:
        raise SystemExit(f"bandpass.py: {name} has {ng} fingers, which {units} units cannot share")
    cell = pcell(kind, w=um(w / units), l=um(l), ng=ng // units)
    width = w / ng
    activ = shapes(cell, ACTIV)[0]
    stripes = [b for b in shapes(cell, METAL[1]) if b.bottom >= -1e-6 and b.top <= width + 1e-6]
    gates = shapes(cell, GATPOLY)
    terminals = [(b.center().x, width - PAD / 2, source if n % 2 == 0 else drain, 1) for n, b in enumerate(stripes)]
    terminals.append((-0.47, width + 0.315, gate, 1))
    return Item(cell, activ.left, activ.right, width + 0.48, terminals, gate_right=gates[-1].right, name=name)


def dummy_item(body):
    item = mos_item(PAIR[0])
    item.terminals = [(x, y, body, level) for x, y, _, level in item.terminals]
    item.name = "dummy"
    return item


def gap_item(width):
    return Item(None, 0, width + 1.2, 0, [])


def tap_item(well, net):
    cell = pcell("ntap1" if well == "nwell" else "ptap1", w="1u", l="1u")
    return Item(cell, 0, 1, 1, [(0.5, 0.5, net, 1)])


def cap_item(name):
    cell = pcell("cmim", w=um(CAP_SIDE), l=um(CAP_SIDE))
    upper, lower = CAPS[name]
    side = CAP_SIDE
    return Item(cell, -0.6, side + 0.6, side + 3.1, [(2.0, side + 1.8, lower, 5), (side - 6.0, side + 1.8, upper, 5)],
                plate=(side, side - 6.0), name=name)


def strip_item(width, height):
    """A dummy cap_cmim with both plates on vss, tied at one via stack."""
    cell = pcell("cmim", w=um(width), l=um(height))
    return Item(cell, -0.6, width + 0.6, height + 3.1, [(2.0, height + 1.8, "vss", 5)], plate=(height, 2.0),
                name="dummy")


DEVICE = {device[0]: device for device in MOS}


# ==============================================================================
# Drawing an item
# ==============================================================================
cores = []                  # (device name, placed instance) of every named item


def draw(item, x, y):
    if item.cell:
        instance = place(item.cell, x, y)
        if item.name:
            cores.append((item.name, instance))
    if item.gate_right is not None:
        width = item.height - 0.48
        box(GATPOLY, x - 0.62, y + width + 0.15, x + item.gate_right, y + width + 0.48)
        square(CONT, x - 0.47, y + width + 0.315, 0.16)
        square(METAL[1], x - 0.47, y + width + 0.315, 0.31)
    if item.plate:
        height, tab = item.plate
        # bottom plate: Metal5 tab up to its via
        box(METAL[5], x + 1.8, y + height + 0.5, x + 2.2, y + height + 1.8 + PAD / 2)
        # top plate: TopMetal1 tab down to a Metal5 island
        box(TOPMETAL1, x + tab - 1.0, y + height - 1.0, x + tab + 1.0, y + height + 2.7)
        square(TOPVIA1, x + tab, y + height + 1.8, 0.42)
        square(METAL[5], x + tab, y + height + 1.8, 0.62)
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


def pair_rows(well, body):
    """Pair rows with a dummy at each end.

    Taps go at both ends, inside the dummies and after every two units, so each
    row stays mirror-symmetric, which fill_rows would not keep.
    """
    letters = "".join(PAIR_ROWS)
    for name in PAIR:
        if letters.count(name[-1]) != DEVICE[name][9]:
            raise SystemExit(f"bandpass.py: PAIR_ROWS holds {letters.count(name[-1])} units of {name}, "
                             f"not {DEVICE[name][9]}")
    rows = []
    for line in PAIR_ROWS:
        units = [mos_item("XM" + letter) for letter in line]
        row = [tap_item(well, body), dummy_item(body), tap_item(well, body)]
        for n in range(0, len(units), 2):
            row += units[n:n + 2] + [tap_item(well, body)]
        rows.append(row + [dummy_item(body), tap_item(well, body)])
    return rows


def cap_rows():
    """The capacitor column between dummy strips, with a strip row below and above."""
    if sorted(CAP_COLUMN) != sorted(CAPS):
        raise SystemExit("bandpass.py: CAP_COLUMN must hold every capacitor unit once")
    unpaired = [low for low, high in zip(CAP_COLUMN, reversed(CAP_COLUMN)) if CAPS[low] != CAPS[high]]
    if unpaired:
        raise SystemExit(f"bandpass.py: {unpaired} have no unit of their group opposite them in CAP_COLUMN")
    rows = [[strip_item(STRIP, CAP_SIDE), cap_item(name), strip_item(STRIP, CAP_SIDE)] for name in CAP_COLUMN]
    ends = [[gap_item(STRIP), strip_item(CAP_SIDE, STRIP), gap_item(STRIP)] for _ in range(2)]
    return ends[:1] + rows + ends[1:]


def mos_units(name):
    return [mos_item(name) for _ in range(DEVICE[name][9])]


def expand(order):
    units = []
    for entry in order:
        if isinstance(entry, tuple):
            first, second = (mos_units(name) for name in entry)
            for n in range(len(first)):
                units += [first[n], second[n]] if n % 2 == 0 else [second[n], first[n]]
        else:
            units += mos_units(entry)
    return units


def block_rows(well, body, order):
    names = list(PAIR) if order == "pair" else list(CAPS) if order == "caps" else [name for entry in order
                                                for name in (entry if isinstance(entry, tuple) else [entry])]
    strays = [name for name in names if name in DEVICE and DEVICE[name][5] != body]
    if strays:
        raise SystemExit(f"bandpass.py: {strays} have another body than the {body} well they are placed in")
    if order == "pair":
        return pair_rows(well, body)
    if order == "caps":
        return cap_rows()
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


def draw_row(row, x0, y0, depth=0):
    """Place a row from x0 and wire its terminals up into its channel of at least `depth` + 1 tracks.

    Gives the row's right edge and the channel's top.
    """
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
    return x - GAP, first + max(max(track.values()), depth) * TRACK + 0.6


# ==============================================================================
# Plan: every PCell once, then the bus from the nets that leave a row
# ==============================================================================
plan = [(name, well, body, block_rows(well, body, order)) for name, well, body, order in BLOCKS]
ring = Item(None, 0, 0, 0, [(0, -0.51, "vdd", 1)])

uses = {}
for _, well, _, rows in plan:
    for row in rows + ([[ring]] if well == "isolated" else []):
        for net in row_nets(row):
            uses[net] = uses.get(net, 0) + 1
for net in RK_NODES[0], RK_NODES[-1]:
    uses[net] = uses.get(net, 0) + 1
bus = [net for net in uses if uses[net] > 1 or net in PORTS]
# The settle gate line swings 3.3 V at each release. In the middle of the bus it
# ran beside y and out and coupled 15 and 19 fF into them, which stepped the
# output by 14 mV at release. At the outer edge it has vss alone beside it.
bus.sort(key=lambda net: net != EDGE)
missing = [port for port in PORTS if port not in uses]
if missing:
    raise SystemExit(f"bandpass.py: ports on no device: {missing}")

BUS_X0 = 1.0
bus_x = {net: BUS_X0 + n * TRACK for net, n in slots(bus).items()}
ROWS_X0 = max(bus_x.values()) + 2.0

# ==============================================================================
# RK, folded below the rows
# ==============================================================================
# The PCell is turned a quarter, so every segment lies along x and the chain
# meanders up on Metal1 joints. An even count brings both ends to the bus side.
if RK_SEGMENTS % 2:
    raise SystemExit(f"bandpass.py: RK in {RK_SEGMENTS} segments ends on the far side from the bus")
segment = pcell("rhigh", w=um(RK_W), l=um(RK_L), b=0)
for n in range(RK_SEGMENTS):
    top.insert(db.DCellInstArray(segment.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(RK_X0 + RK_L, n * RK_PITCH))))
for n in range(RK_SEGMENTS - 1):
    left, right = (RK_X0 + RK_L + 0.15, RK_X0 + RK_L + 0.41) if n % 2 == 0 else (RK_X0 - 0.41, RK_X0 - 0.15)
    box(METAL[1], left, n * RK_PITCH + 0.02, right, (n + 1) * RK_PITCH + 0.48)
box(METAL[1], RK_X0 - 1.35, 0.02, RK_X0 - 0.15, 0.48)
last = (RK_SEGMENTS - 1) * RK_PITCH
rk_ends = Item(None, 0, 0, last + RK_W + 0.2, [(RK_X0 - 1.2, 0.25, RK_NODES[0], 1),
                                               (RK_X0 - 0.28, last + 0.25, RK_NODES[-1], 1)])
_, y = draw_row([rk_ends], 0, 0)

# ==============================================================================
# Blocks, bottom up
# ==============================================================================
# A matched block gives every row's channel the same depth, so its rows keep
# one pitch and the array stays point-symmetric.
arrays = {}                 # block name: its slice of cores
y += BLOCK_SPACE
for name, well, body, rows in plan:
    inset = 3.05 if well == "isolated" else 0.9 if well else 0.0
    left = ROWS_X0 + inset
    bottom = top_y = y + inset
    right = left
    depth = max(max(slots(row_nets(row)).values()) for row in rows) if name in ("pair", "caps") else 0
    first_core = len(cores)
    for row in rows:
        row_right, top_y = draw_row(row, left, top_y, depth)
        right = max(right, row_right)
    arrays[name] = cores[first_core:]
    if well == "nwell":
        box(NWELL, left - 0.9, bottom - 0.9, right + 0.9, top_y + 0.9)
    if well:
        box(TGO, left - 0.7, bottom - 0.7, right + 0.7, top_y)
    if well == "isolated":
        # Drawn without the diode recognition layer, because Magic has no isolbox
        # device: the p-well inside is then simply the followers' body net.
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

# ==============================================================================
# Centroids and area
# ==============================================================================
# Read back from the placed Activ and MIM, in doubled database units, so a
# symmetric array gives exactly zero.
def centre2(instance, block):
    core = instance.bbox_per_layer(layout.layer(*(MIM if block == "caps" else ACTIV)))
    return core.left + core.right, core.bottom + core.top


print("bandpass: centroid offsets from the array centre")
print(f"  {'group':8} {'dx um':>8} {'dy um':>8}")
for group, block, prefix in MATCHED:
    frame = db.Box()
    for _, instance in arrays[block]:
        frame += instance.bbox_per_layer(layout.layer(*(MIM if block == "caps" else ACTIV)))
    units = [centre2(instance, block) for name, instance in arrays[block] if name.startswith(prefix)]
    if not units:
        raise SystemExit(f"bandpass.py: no {prefix} units in the {block} block")
    dx = sum(u[0] for u in units) / len(units) - (frame.left + frame.right)
    dy = sum(u[1] for u in units) / len(units) - (frame.bottom + frame.top)
    print(f"  {group:8} {dx * layout.dbu / 2 + 0:8.3f} {dy * layout.dbu / 2 + 0:8.3f}")

area = top.dbbox()
print(f"bandpass: width {area.width():.2f} um, height {area.height():.2f} um, "
      f"{area.width() * area.height():.0f} um2, {len(bus)} bus tracks")
layout.write(globals().get("output", "build/gds/bandpass.gds"))
