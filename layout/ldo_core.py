"""Writes the GDS of ldo_core, drawn from the kit's PCells one instance at a time.

Gates are strapped below each row and sources and drains contacted above it. Every pin runs
straight on Metal2 (Metal4 under the capacitors) to a Metal3 track between two rows, and the
tracks of one net meet on a Metal4 trunk left of the rows.
"""

import os
import sys
from dataclasses import dataclass, field

KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
    "tm1": (126, 0),
}
LABEL_PURPOSE = 25
PIN_PURPOSE = 2

PORTS = ("VIN VSS IBC INP INN VOUT DA DB PG EQ_V EQ_VB PRESET_VB HALF_V HALF_VB "
         "T5_V T5_VB T4_V T4_VB T3_V T3_VB T2_V T2_VB T1_V T1_VB T0_V T0_VB").split()

WIRE = 0.3          # every Metal1 to Metal4 wire and via pad
CUT = 0.19          # Via1 to Via4
PITCH = 0.6         # tracks and trunks
DEVICE_SPACE = 2.0  # active to active along a row
TRUNK_SPACE = 3.0   # first trunk left of the rows
WELL_GAP = 3.0      # between wells, and between a well and a substrate tie


@dataclass
class Mos:
    name: str
    kind: str       # "p" or "n"
    w: float        # total width of this instance, um
    l: float
    ng: int
    drain: str
    gate: str
    source: str


def dummy(kind, w, l, net):
    return Mos("dummy", kind, w, l, 1, net, net, net)


@dataclass
class Pin:
    x: float
    y: float
    net: str
    layer: str = "m2"   # the layer that runs to the track


@dataclass
class Row:
    label: str
    tie: str = ""           # net of the tie strip in the channel above
    tie_kind: str = ""      # "ptap1" or "ntap1"
    devices: list = field(default_factory=list)
    bottom: float = 0.0
    top: float = 0.0
    left: float = 0.0
    right: float = 0.0
    up: list = field(default_factory=list)
    down: list = field(default_factory=list)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ldo_core")
        self.library = db.Library.library_by_name("SG13_dev")
        self.variants = {}

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, lower, x, y, length=WIRE):
        """A cut from Metal(lower) to Metal(lower + 1), with pads on both (length along x)."""
        for metal in (lower, lower + 1):
            self.box(f"m{metal}", x - length / 2, y - WIRE / 2, x + length / 2, y + WIRE / 2)
        self.square(f"via{lower}", x, y, CUT)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            declaration = self.library.layout().pcell_declaration(name)
            self.variants[key] = self.layout.add_pcell_variant(self.library, declaration.id(), params)
        return self.layout.cell(self.variants[key])

    def place(self, cell, x, y, rotation=0):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, x, y)))

    def shapes_of(self, cell, name):
        region = db.Region(cell.begin_shapes_rec(self.layer(name)))
        return sorted((box.to_dtype(self.layout.dbu) for box in (p.bbox() for p in region.merged().each())),
                      key=lambda b: b.left)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer(layer, LABEL_PURPOSE)).insert(db.DText(text, x, y))
        self.square_on(layer, PIN_PURPOSE, x, y, WIRE)

    def square_on(self, name, purpose, x, y, size):
        self.top.shapes(self.layer(name, purpose)).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def mos_cell(drawing, device):
    name = "pmosHV" if device.kind == "p" else "nmosHV"
    return drawing.pcell(name, w=f"{device.w:g}u", l=f"{device.l:g}u", ng=device.ng)


def draw_mos(drawing, device, x, y):
    """Places one device with its active's lower left corner at (x, y); returns (right edge, pins up, pins down)."""
    cell = mos_cell(drawing, device)
    drawing.place(cell, x, y)
    strips = drawing.shapes_of(cell, "m1")
    fingers = [b for b in drawing.shapes_of(cell, "poly") if b.height() > 0.2]
    active = drawing.shapes_of(cell, "activ")[0]
    finger_width = device.w / device.ng

    # gate strap below the active
    for finger in fingers:
        drawing.box("poly", x + finger.left, y - 1.0, x + finger.right, y + finger.bottom + 0.01)
    drawing.box("poly", x + fingers[0].left, y - 1.0, x + fingers[-1].right, y - 0.6)
    gate_x = x + (fingers[0].left + fingers[0].right) / 2
    drawing.square("cont", gate_x, y - 0.8, 0.16)
    drawing.via(1, gate_x, y - 0.8)
    down = [Pin(gate_x, y - 0.8, device.gate)]

    # one via on each source and drain strip
    up = []
    pad_y = y + max(finger_width - WIRE / 2, finger_width / 2)
    for index, strip in enumerate(strips):
        strip_x = x + (strip.left + strip.right) / 2
        drawing.via(1, strip_x, pad_y)
        up.append(Pin(strip_x, pad_y, device.source if index % 2 == 0 else device.drain))
    return x + active.right, up, down


def draw_row(drawing, row, x0, y0):
    row.bottom, row.left = y0 - 1.0 - WIRE / 2, x0
    x, height = x0, 0.0
    for device in row.devices:
        right, up, down = draw_mos(drawing, device, x, y0)
        row.up += up
        row.down += down
        height = max(height, device.w / device.ng)
        x = right + DEVICE_SPACE
    row.right = x - DEVICE_SPACE
    row.top = y0 + max(height, WIRE)


def draw_resistors(drawing, row, x0, y0):
    """Four rhigh bars in series, folded, with both ends on the left."""
    length, pitch = 184.0, 2.5
    cell = drawing.pcell("rhigh", w="0.5u", l=f"{length:g}u")
    right = x0 + 3.0 + length

    # the bar runs along y in the PCell; turned by 90 degrees, its contact heads lie left and right
    ends = sorted((box.center() for box in drawing.shapes_of(cell, "m1")), key=lambda point: -point.y)
    heads = []
    for index in range(4):
        y = y0 + index * pitch
        drawing.place(cell, right, y, rotation=1)
        heads.append((right - ends[0].y, right - ends[1].y, y + ends[0].x))

    # folds alternate between the right and the left ends
    for index in range(3):
        x = heads[index][1] if index % 2 == 0 else heads[index][0]
        drawing.box("m1", x - 0.13, heads[index][2], x + 0.13, heads[index + 1][2])

    start_x, start_y = heads[0][0] - 1.5, heads[0][2]
    drawing.box("m1", start_x - WIRE / 2, start_y - 0.13, heads[0][0], start_y + 0.13)
    drawing.via(1, start_x, start_y)
    drawing.via(1, heads[3][0], heads[3][2])
    row.up = [Pin(start_x, start_y, "vbn1"), Pin(heads[3][0], heads[3][2], "gfv")]
    row.bottom, row.top = y0 - 1.0, y0 + 3 * pitch + 1.0
    row.left, row.right = start_x - 1.0, right + 1.0


CAPACITORS = [  # name, side in um, top plate, bottom plate
    ("xc1", 31.6, "DA", "VSS"),
    ("xcm", 26.0, "DA", "gfv"),
    ("xca1", 54.8, "cg", "VOUT"),
    ("xca2", 54.8, "cg", "VOUT"),
]


def draw_capacitors(drawing, row, x0, y0):
    """cap_cmim devices in a line; each plate drops on Metal4 to the channel below."""
    x = x0
    drop_y = y0 - 3.0
    for name, side, top_net, bottom_net in CAPACITORS:
        drawing.place(drawing.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), x, y0)

        # bottom plate: Via4 in the Metal5 rim below the MIM
        bottom_x = x + 1.0
        drawing.via(4, bottom_x, y0 - 0.3)
        drawing.box("m4", bottom_x - WIRE / 2, y0 - 0.3, bottom_x + WIRE / 2, drop_y)
        row.down.append(Pin(bottom_x, drop_y, bottom_net, "m4"))

        # top plate: a TopMetal1 strap out of the MIM to a TopVia1 and Via4 stack
        strap_x = x + 5.0
        stack_y = y0 - 3.5
        drawing.box("tm1", strap_x - 1.0, y0 + 2.0, strap_x + 1.0, stack_y - 1.0)
        drawing.square("topvia1", strap_x, stack_y, 0.42)
        drawing.square("m5", strap_x, stack_y, 1.0)
        drawing.square("via4", strap_x, stack_y, CUT)
        drawing.square("m4", strap_x, stack_y, WIRE)
        row.down.append(Pin(strap_x, stack_y, top_net, "m4"))
        x += side + 4.0
    row.bottom, row.top, row.left, row.right = stack_y - 1.0, y0 + 54.8, x0, x - 4.0


def rows_of_core():
    vin, vss = "VIN", "VSS"
    rows = []

    # second-stage and bias nmos
    rows.append(Row("n_stage", "VSS", "ptap1", [
        Mos("xm10", "n", 40, 5, 4, "d2", "DA", vss),
        Mos("xm14", "n", 5, 4, 1, "PG", "vbn1", vss),
        Mos("xmfv", "n", 2, 4, 1, "d2", "gfv", vss),
        Mos("xmnd", "n", 2, 4, 1, "vbn1", "vbn1", vss),
        Mos("xmnc", "n", 0.3, 6, 1, "vcg", "vcg", vss),
    ]))

    # mirror, common centroid over two rows: b = xmnb (diode side), a = xmna
    mirror = {"b": lambda: Mos("xmnb", "n", 10, 5, 1, "xb", "DB", vss),
              "a": lambda: Mos("xmna", "n", 10, 5, 1, "cg", "DB", vss)}
    for pattern in ("baab", "abba"):
        rows.append(Row("mirror", "VSS", "ptap1",
                        [dummy("n", 10, 5, vss)] + [mirror[c]() for c in pattern] + [dummy("n", 10, 5, vss)]))

    # cascodes as an interleaved pair, and the equalising nmos
    cascode = {"b": lambda: Mos("xmcb", "n", 5, 1, 1, "DB", "vcg", "xb"),
               "g": lambda: Mos("xmcg", "n", 5, 1, 1, "DA", "vcg", "cg")}
    rows.append(Row("cascode", "VSS", "ptap1",
                    [dummy("n", 5, 1, vss)] + [cascode[c]() for c in "bggb"] + [dummy("n", 5, 1, vss),
                     Mos("xmeqn", "n", 10, 0.45, 1, "DA", "EQ_V", "DB")]))

    # pmos of the second stage and the bias
    rows.append(Row("p_stage", "VIN", "ntap1", [
        Mos("xm12", "p", 10, 1, 1, "d2", "d2", vin),
        Mos("xm13", "p", 5, 1, 1, "PG", "d2", vin),
        Mos("xmeqp", "p", 10, 0.4, 1, "DA", "EQ_VB", "DB"),
        Mos("xmpre", "p", 2, 0.45, 1, "DA", "PRESET_VB", vin),
        Mos("xmpb", "p", 20, 4, 2, "IBC", "IBC", vin),
        Mos("xmpn", "p", 20, 4, 2, "vbn1", "IBC", vin),
        Mos("xmpc", "p", 10, 4, 1, "vcg", "IBC", vin),
    ]))

    # steering switches
    switches = []
    for bit, width in ((5, 2), (4, 1), (3, 0.5), (2, 0.5), (1, 0.5), (0, 0.5)):
        switches += [Mos(f"xma{bit}", "p", width, 0.45, 1, "DA", f"T{bit}_VB", f"s{bit}"),
                     Mos(f"xmb{bit}", "p", width, 0.45, 1, "DB", f"T{bit}_V", f"s{bit}")]
    switches += [Mos("xmha", "p", 0.5, 0.45, 1, "DA", "HALF_VB", "sh"),
                 Mos("xmhb", "p", 0.5, 0.45, 1, "DB", "HALF_V", "sh")]
    rows.append(Row("switches", "VIN", "ntap1", switches))

    # tail and dac units
    # The tail halves (l = 4 um) sit above and below the unit array (l = 18 um). They share its
    # centroid but are not matched to the units, whose ratio to the tail sets the span.
    tail = lambda: Mos("xmtail", "p", 100, 4, 10, "tail", "IBC", vin)  # noqa: E731
    unit_dummy = lambda: dummy("p", 0.75, 18, vin)  # noqa: E731
    rows.append(Row("tail", "VIN", "ntap1", [tail()]))
    for pattern in DAC_PATTERN:
        devices = [unit_dummy()]
        for slot in pattern:
            if slot == "m":
                devices += [Mos("xmu0", "p", 1.5, 18, 2, "s0", "IBC", vin),
                            Mos("xmh1", "p", 0.75, 18, 1, "DA", "IBC", vin),
                            Mos("xmh2", "p", 0.75, 18, 1, "sh", "IBC", vin)]
            else:
                devices.append(Mos(f"xmu{slot}", "p", 3, 18, 4, f"s{slot}", "IBC", vin))
        rows.append(Row("dac", "VIN", "ntap1", devices + [unit_dummy()]))
    rows.append(Row("tail", "VIN", "ntap1", [tail()]))

    # input pair in its own well, bulk on the tail
    pair = {"1": lambda: Mos("xm1", "p", 10, 2, 1, "DA", "INP", "tail"),
            "2": lambda: Mos("xm2", "p", 10, 2, 1, "DB", "INN", "tail")}
    for pattern in ("1221", "2112"):
        rows.append(Row("pair", "tail", "ntap1",
                        [dummy("p", 10, 2, "tail")] + [pair[c]() for c in pattern] + [dummy("p", 10, 2, "tail")]))
    return rows


# dac slots of four unit fingers (5: 32 units, 4: 16, 3: 8, 2: 4, 1: 2; m holds the 1-unit bit
# and both half-step fingers). Bits 5 to 2 are point-symmetric about the array's centre; bit 1
# and the m slot each take one slot and face each other across it, so they are not.
DAC_PATTERN = ["54", "35", "54", "25", "54", "15", "53", "45",
               "54", "35", "5m", "45", "52", "45", "53", "45"]


def track_order(net):
    """The two drains of the pair take the outermost tracks of a channel, to keep them apart."""
    return ({"DA": 0, "DB": 2}.get(net, 1), net)


def channel(below, above, y, well_gap):
    """Tracks for the pins rising from below and falling from above, with below's tie between them."""
    rising = sorted({pin.net for pin in below.up}, key=track_order)
    falling = sorted({pin.net for pin in above.down}, key=track_order)
    tracks = []
    y += 0.8
    for net in rising:
        tracks.append((net, y, [p for p in below.up if p.net == net]))
        y += PITCH
    tie_bottom = y - PITCH + 0.8
    y = tie_bottom + 1.0 + 0.8 + well_gap
    for net in falling:
        tracks.append((net, y, [p for p in above.down if p.net == net]))
        y += PITCH
    return tracks, (below.tie, below.tie_kind, tie_bottom)


def build(path):
    drawing = Drawing()
    rows = rows_of_core()
    resistors = Row("resistors", "VSS", "ptap1")
    capacitors = Row("capacitors")
    x0 = 0.0

    draw_resistors(drawing, resistors, x0, 0.0)
    stack = [resistors] + rows + [capacitors]

    # rows from the bottom; each channel is sized by the pins on either side of it
    all_tracks, ties = [], []
    y = resistors.top
    for index in range(1, len(stack)):
        below, above = stack[index - 1], stack[index]
        gap = WELL_GAP if well_of(below) != well_of(above) else 0.0
        rising = {pin.net for pin in below.up}
        height = 0.8 + len(rising) * PITCH + (1.0 + 0.8 + gap) + len(gate_nets(above)) * PITCH + 0.2
        if above is capacitors:
            draw_capacitors(drawing, above, x0, y + height + 4.5)
        else:
            draw_row(drawing, above, x0, y + height + 1.0)
        tracks, tie = channel(below, above, y, gap)
        all_tracks += tracks
        ties.append((tie, below, above))
        y = above.top

    # net trunks left of the rows
    multiple = {}
    for net, _, _ in all_tracks:
        multiple[net] = multiple.get(net, 0) + 1
    for (net, _, _), _, _ in ties:
        multiple[net] = multiple.get(net, 0) + 1
    # a supply trunk runs between the trunks of the two drains
    trunk_nets = sorted((net for net in multiple if multiple[net] > 1 or net in PORTS),
                        key=lambda net: ((["DA", "VSS", "DB", "VIN"] + [net]).index(net), net))
    trunk_x = {net: x0 - TRUNK_SPACE - index * PITCH for index, net in enumerate(trunk_nets)}
    spans = {}

    for net, track_y, pins in all_tracks:
        xs = [pin.x for pin in pins]
        left = trunk_x[net] if net in trunk_x else min(xs)
        drawing.box("m3", left - WIRE / 2, track_y - WIRE / 2, max(xs) + WIRE / 2, track_y + WIRE / 2)
        for pin in pins:
            if pin.layer == "m2":
                drawing.box("m2", pin.x - WIRE / 2, pin.y, pin.x + WIRE / 2, track_y)
                drawing.via(2, pin.x, track_y)
            else:
                drawing.box("m4", pin.x - WIRE / 2, pin.y, pin.x + WIRE / 2, track_y)
                drawing.via(3, pin.x, track_y)
        if net in trunk_x:
            drawing.via(3, trunk_x[net], track_y)
            spans.setdefault(net, []).append(track_y)

    # substrate and well ties, strapped on Metal1 to their trunks
    for (net, kind, bottom), below, above in ties:
        # a tie serves the row below it; above the resistors it serves the first row
        served = below if below.devices else above
        left, right = x0, served.right
        length = round(right - left, 2)
        cell = drawing.pcell(kind, w="1u", l=f"{length:g}u")
        drawing.place(cell, right, bottom, rotation=1)
        middle = bottom + 0.5
        drawing.box("m1", trunk_x[net] - WIRE / 2, middle - WIRE / 2, left + 0.5, middle + WIRE / 2)
        # lone pads in the stack are stretched to the metals' minimum area
        drawing.via(1, trunk_x[net], middle, 2 * WIRE)
        drawing.via(2, trunk_x[net], middle, 2 * WIRE)
        drawing.via(3, trunk_x[net], middle)
        spans.setdefault(net, []).append(middle)

    for net, ys in spans.items():
        low, high = min(ys) - WIRE / 2, max(max(ys) + WIRE / 2, min(ys) + 2 * WIRE)
        drawing.box("m4", trunk_x[net] - WIRE / 2, low, trunk_x[net] + WIRE / 2, high)

    # wells and thick oxide
    draw_wells(drawing, stack, ties, x0)

    # port labels on the trunks, and names on the inner trunks for probes
    for net in PORTS:
        drawing.label("m4", net, trunk_x[net], max(spans[net]))
    for net in trunk_nets:
        if net not in PORTS:
            drawing.top.shapes(drawing.layer("m4", LABEL_PURPOSE)).insert(db.DText(net, trunk_x[net], max(spans[net])))

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    drawing.layout.write(path)
    return drawing


def well_of(row):
    if row.label == "pair":
        return "tail"
    if any(device.kind == "p" for device in row.devices):
        return "VIN"
    return "substrate"


def gate_nets(row):
    if row.label == "capacitors":
        return sorted({net for _, _, top, bottom in CAPACITORS for net in (top, bottom)})
    return sorted({device.gate for device in row.devices})


def draw_wells(drawing, stack, ties, x0):
    tie_of = {id(below): bottom for (_, _, bottom), below, _ in ties}
    groups = {}
    for row in stack:
        kind = well_of(row)
        if kind != "substrate":
            groups.setdefault(kind, []).append(row)
    devices = [row for row in stack if row.devices]
    for kind, members in groups.items():
        bottom = min(row.bottom for row in members) - 1.0
        top = max(tie_of[id(row)] + 1.0 for row in members) + 1.0
        right = max(row.right for row in members) + 1.5
        drawing.box("nwell", x0 - 1.5, bottom, right, top)
    drawing.box("tgo", x0 - 1.5, min(row.bottom for row in devices) - 2.0,
                max(row.right for row in devices) + 1.5, max(tie_of[id(row)] for row in devices) + 2.0)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ldo_core.gds")
