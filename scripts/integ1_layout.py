import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
MET2_LABEL = (69, 5)

SD = 0.6          # source and drain stripe width
DIFF_Y = 1.6      # diffusion starts this far from a row's channel edge
RAIL_PITCH = 0.8
LANE = 0.75       # gate stub pitch at a device's left end
TRACK_PITCH = 0.62
TRACK_W = 0.32
UNIT = 27.39      # MIM unit plate, 1.5 pF
UNIT_PITCH = 29.18


def grid(value):
    return int(round(value * 200)) * 5


def snap(value):
    return round(value * 200) / 200


class Canvas:
    """Shapes in um, drawn about a row's channel edge; flip mirrors local y for the row below the channel."""

    def __init__(self, cell, layout, base=0.0, flip=False, mirror=None):
        self.cell, self.layout, self.base, self.flip, self.mirror = cell, layout, base, flip, mirror

    def y(self, local):
        return self.base - local if self.flip else self.base + local

    def x(self, local):
        return local if self.mirror is None else self.mirror - local

    def box(self, layer, x1, y1, x2, y2):
        ya, yb = sorted((self.y(y1), self.y(y2)))
        xa, xb = sorted((self.x(x1), self.x(x2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(grid(xa), grid(ya), grid(xb), grid(yb)))

    def cuts(self, layer, x1, y1, x2, y2, size, pitch):
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2 - size - (columns - 1) * pitch) / 2
        y0 = (y1 + y2 - size - (rows - 1) * pitch) / 2
        for i in range(columns):
            for j in range(rows):
                self.box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


# DEVICES
# Each device is drawn in its row's frame, channel edge at y = 0, and returns its footprint width and
# its terminals as (net, x, layer): met1 stripes end at y = 0, MIM plates leave in met3 and met4.

def stripe(c, x, y1, y2):
    """Contacted stripe of width SD at x: licon, li, mcon and a met1 run down to the channel edge."""
    c.cuts("licon", x + 0.215, y1 + 0.06, x + 0.385, y2 - 0.06, 0.17, 0.34)
    c.box("li", x + 0.175, y1 - 0.04, x + 0.425, y2 + 0.04)
    c.cuts("mcon", x + 0.215, y1 + 0.08, x + 0.385, y2 - 0.08, 0.17, 0.36)
    c.box("met1", x + 0.155, 0.0, x + 0.445, y2 - 0.02)


def escape(c, x):
    """met1 to met3 at the channel edge, for the row below the channel."""
    xc = x + SD / 2
    c.box("via1", xc - 0.075, 0.1, xc + 0.075, 0.25)
    c.box("met2", xc - 0.185, 0.0, xc + 0.185, 0.65)
    c.box("via2", xc - 0.1, 0.35, xc + 0.1, 0.55)


def body_strip(c, x1, x2, y, kind, stub_x):
    """Substrate or well tap along a device, tied by li to the met1 stub at stub_x."""
    c.box("tap", x1, y, x2, y + 0.41)
    c.box("psdm" if kind == "n" else "nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.535)
    c.cuts("licon", x1 + 0.06, y + 0.12, x2 - 0.06, y + 0.29, 0.17, 0.34)
    c.box("li", x1, y + 0.04, stub_x + 0.145, y + 0.37)
    c.box("mcon", stub_x - 0.085, y + 0.12, stub_x + 0.085, y + 0.29)


def mos(c, x, kind, w, l, stripes, gates, lvt=False, body="vss"):
    rails = list(dict.fromkeys(gates))
    left = x + 0.45 + LANE * len(rails)
    fingers = len(gates)
    width = fingers * l + (fingers + 1) * SD
    right = left + width
    top = DIFF_Y + w
    body_x = right + 0.45
    end = body_x + 0.45
    c.box("diff", left, DIFF_Y, right, top)
    c.box("nsdm" if kind == "n" else "psdm", x, DIFF_Y - 0.125, end, top + 0.125)
    if lvt:
        c.box("lvtn", x, DIFF_Y - 0.18, end, top + 0.18)
    terminals = []
    for i, net in enumerate(stripes):
        xs = left + i * (SD + l)
        stripe(c, xs, DIFF_Y, top)
        terminals.append((net, xs + SD / 2, "met1"))

    # GATES AND RAILS
    rail_y = [top + 0.45 + RAIL_PITCH * k for k in range(len(rails))]
    contacts = {net: [] for net in rails}
    for i, net in enumerate(gates):
        xg = left + SD + i * (SD + l)
        xc, yc = xg + l / 2, rail_y[rails.index(net)]
        c.box("poly", xg, DIFF_Y - 0.13, xg + l, yc + 0.165)
        if l < 0.27:
            c.box("poly", xc - 0.135, yc - 0.165, xc + 0.135, yc + 0.165)
        c.box("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        c.box("li", xc - 0.085, yc - 0.165, xc + 0.085, yc + 0.165)
        c.box("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        contacts[net].append(xc)
    # npc 0.1 um beyond every poly licon on all sides (licon.15): half the 0.17 um cut plus 0.1 um,
    # from the first gate's contact to the last one's
    c.box("npc", left + SD + l / 2 - 0.185, rail_y[0] - 0.185, right - SD - l / 2 + 0.185, rail_y[-1] + 0.185)
    for k, net in enumerate(rails):
        xs = left - 0.45 - LANE * k
        c.box("met1", xs - 0.145, rail_y[k] - 0.145, max(contacts[net]) + 0.145, rail_y[k] + 0.145)
        c.box("met1", xs - 0.145, 0.0, xs + 0.145, rail_y[k] + 0.145)
        terminals.append((net, xs, "met1"))

    # BODY TIES
    # Wide devices get a tap on both sides, so that no diffusion lies more than 15 um from one.
    c.box("psdm" if kind == "n" else "nsdm", x, DIFF_Y - 0.935, end, DIFF_Y - 0.125)
    body_strip(c, left, right, DIFF_Y - 0.81, kind, body_x)
    reach = DIFF_Y - 0.45
    if w > 12:
        far = rail_y[-1] + 0.7
        body_strip(c, left, right, far, kind, body_x)
        reach = far + 0.36
    c.box("met1", body_x - 0.145, 0.0, body_x + 0.145, reach)
    terminals.append((body, body_x, "met1"))
    return end - x, terminals, top if w <= 12 else rail_y[-1] + 1.2


def mim(c, x, side, top_net, bottom_net, y=1.5, bottom_at=None, top_at=None):
    """One MIM plate: capm with met3 around it, via3 to a met4 plate; stubs leave toward the channel."""
    plate = side + 0.28
    c.box("met3", x, y, x + plate, y + plate)
    c.box("capm", x + 0.14, y + 0.14, x + 0.14 + side, y + 0.14 + side)
    c.box("met4", x + 0.5, y + 0.5, x + plate - 0.5, y + plate - 0.5)
    c.cuts("via3", x + 0.7, y + 0.7, x + plate - 0.7, y + plate - 0.7, 0.2, 2.0 if side > 8 else 1.0)
    bottom_x = snap(x + (bottom_at if bottom_at is not None else plate * 0.25))
    top_x = snap(x + (top_at if top_at is not None else plate * 0.7))
    c.box("met3", bottom_x - 0.25, 0.0, bottom_x + 0.25, y)
    c.box("met4", top_x - 0.25, 0.0, top_x + 0.25, y + 0.8)
    return plate, [(bottom_net, bottom_x, "met3"), (top_net, top_x, "met4")]


def dummy(c, x, y, side, outward):
    """A MIM unit with both plates on a tab toward outward (+x, -x or +y), where the ground bar runs."""
    plate = side + 0.28
    c.box("met3", x, y, x + plate, y + plate)
    c.box("capm", x + 0.14, y + 0.14, x + 0.14 + side, y + 0.14 + side)
    c.box("met4", x + 0.5, y + 0.5, x + plate - 0.5, y + plate - 0.5)
    c.cuts("via3", x + 0.7, y + 0.7, x + plate - 0.7, y + plate - 0.7, 0.2, 2.0)
    mid_x, mid_y = x + plate / 2, y + plate / 2
    if outward == "+y":
        tab, cut = (mid_x - 1.0, y + plate - 0.5, mid_x + 1.0, y + plate + 2.0), (mid_x - 0.6, y + plate + 0.3, mid_x + 0.6, y + plate + 0.8)
    elif outward == "+x":
        tab, cut = (x + plate - 0.5, mid_y - 1.0, x + plate + 2.0, mid_y + 1.0), (x + plate + 0.3, mid_y - 0.6, x + plate + 0.8, mid_y + 0.6)
    else:
        tab, cut = (x - 2.0, mid_y - 1.0, x + 0.5, mid_y + 1.0), (x - 0.8, mid_y - 0.6, x - 0.3, mid_y + 0.6)
    c.box("met3", *tab)
    c.box("met4", *tab)
    c.cuts("via3", *cut, 0.2, 0.4)


# NETLIST AS DRAWN
# (kind, width per finger, length, stripes, gates, lvt); stripes alternate drain and source.

def abba(a, source, b, gate, drains):
    """Drains a, b, a, b ... between shared sources give fingers A B B A A B B A ..."""
    stripes = []
    for i in range(drains):
        stripes.append(a if i % 2 == 0 else b)
        if i < drains - 1:
            stripes.append(source)
    gates = []
    for j in range(len(stripes) - 1):
        drain = stripes[j] if j % 2 == 0 else stripes[j + 1]
        gates.append(gate[0] if drain == a else gate[1])
    return stripes, gates


def pair_device():
    stripes, gates = abba("foldn", "tail", "foldp", ("vgp", "vgn"), 25)
    return ("p", 25, 1.35, stripes, gates, True)


def single(kind, w, l, a, g, b, lvt):
    return (kind, w, l, [a, b], [g], lvt)


def double(kind, w, l, a, g, b, lvt):
    return (kind, w, l, [a, b, a], [g, g], lvt)


SOURCES = ("p", 20, 10, ["srcp", "vdda", "srcn", "vdda", "srcp"], ["vbp"] * 4, False)
CASCODE_P = [("p", 10, 1, ["srcp", "outp", "srcp"], ["vbpc"] * 2, True),
             ("p", 10, 1, ["srcn", "outn", "srcn"], ["vbpc"] * 2, True)]
TAIL = ("p", 23, 10, ["vdda", "tail", "vdda", "tail", "vdda"], ["vbp"] * 4, False)
CASCODE_N = [("n", 5, 1, ["foldp", "outp", "foldp"], ["vbnc"] * 2, False),
             ("n", 5, 1, ["foldn", "outn", "foldn"], ["vbnc"] * 2, False)]
CONTROL = ("n", 1.6, 10, ["foldp", "vss", "foldn", "vss", "foldp"], ["cmc"] * 4, False)
SINKS = ("n", 7.75, 20, ["foldp", "vss", "foldn", "vss", "foldp"], ["vbn"] * 4, False)

# CMFB replica of ota1, one finger of each half-circuit device
REPLICA_P = [single("p", 20, 10, "rsrc", "vbp", "vdda", False), single("p", 10, 1, "cmcref", "vbpc", "rsrc", True),
             single("p", 22.87, 10, "rfold", "vbp", "vdda", False)]
REPLICA_N = [single("n", 5, 1, "cmcref", "vbnc", "rfold", False), single("n", 1.6, 10, "rfold", "cmcref", "vss", False),
             single("n", 7.75, 20, "rfold", "vbn", "vss", False)]

# CMFB switches of ota1: (a, nmos gate, pmos gate, b)
CMFB_SWITCHES = [
    ("crbotp", "ph2", "ph2b", "vcm"), ("crbotn", "ph2", "ph2b", "vcm"),
    ("crtopp", "ph2", "ph2b", "cmcref"), ("crtopn", "ph2", "ph2b", "cmcref"),
    ("crbotp", "ph1", "ph1b", "outp"), ("crbotn", "ph1", "ph1b", "outn"),
    ("crtopp", "ph1", "ph1b", "cmc"), ("crtopn", "ph1", "ph1b", "cmc"),
    ("cmc", "rst", "rstb", "cmcref"),
]
# transmission gates of integ1: (a, b, nmos gate, pmos gate)
TGATES = [
    ("inp", "bsp", "ph1", "ph1b"), ("vcm", "bsp", "ph2", "ph2b"), ("vcm", "bdp", "sz", "szb"),
    ("vcm", "outp", "rst", "rstb"), ("vcm", "outn", "rst", "rstb"), ("vcm", "bdn", "sz", "szb"),
    ("vcm", "bsn", "ph2", "ph2b"), ("inn", "bsn", "ph1", "ph1b"),
]
# The switches on the top plates and virtual grounds sit at the end of the NMOS row next to the MIM
# array, which keeps those nets short, and only ph1e, rst and ph2e reach under them.
NSWITCHES = [("refn", "bdp", "sn"), ("refn", "bdn", "sp"), ("refn", "tpp", "ph1e"), ("refn", "tpn", "ph1e"),
             ("refn", "vgp", "rst"), ("refn", "vgn", "rst"), ("tpp", "vgn", "ph2e"), ("tpn", "vgp", "ph2e")]
PSWITCHES = [("refp", "bdp", "spb"), ("refp", "bdn", "snb")]

# Common-centroid order of the 32 MIM units along the upper row; the lower row is its reverse, so every
# group has its centroid at the array centre, and the right half mirrors the left with the sides swapped.
UPPER_UNITS = ["ip", "sp", "dp", "ip", "ip", "dp", "sp", "ip", "in", "sn", "dn", "in", "in", "dn", "sn", "in"]
UNIT_NETS = {"sp": ("tpp", "bsp"), "dp": ("tpp", "bdp"), "ip": ("vgn", "outp"),
             "sn": ("tpn", "bsn"), "dn": ("tpn", "bdn"), "in": ("vgp", "outn")}

# Channel tracks from top to bottom. PMOS gate clocks lie next to the PMOS row and NMOS gate clocks next
# to the NMOS row, so their stubs cross few tracks. The virtual grounds and top plates sit in the middle
# with vss between the two sides and DC references outside them. An output track next to them would
# add to Ci1 and move k1.
# The CMFB node cmc runs between the two outputs so that its sensing capacitors see equal wiring on
# both sides, and a vss shield on either side of the outputs keeps the DAC plates and vcm off them.
# A net listed more than once gets a track at each place. Its stubs land on the last one, and the others
# are shields as long as their two neighbours.
TRACKS = ["snb", "spb", "szb", "rstb", "ph2b", "ph1b",
          "vdda", "vbp", "vbpc", "tail", "srcp", "srcn", "rsrc", "cmcref", "crtopp", "crtopn", "crbotp", "crbotn",
          "refp", "inp", "inn", "bsp", "bsn", "bdp", "bdn", "vss", "outp", "cmc", "outn", "vss",
          "vcm", "tpp", "vgn", "vss", "vgp", "tpn", "vbn",
          "foldp", "foldn", "rfold", "vbnc", "refn",
          "sz", "sp", "sn", "ph1", "ph2", "ph1e", "rst", "ph2e"]
PORTS = ("inp inn outp outn vgp vgn sp spb sn snb sz szb refp refn vcm vdda vss "
         "vbp vbpc vbnc vbn ph1 ph1b ph1e ph2 ph2b ph2e rst rstb").split()


# ROWS

class Row:
    def __init__(self, canvas, x=0.0):
        self.canvas, self.x, self.terminals = canvas, x, []

    def place(self, width, terminals, gap=0.0):
        for net, x, layer in terminals:
            if self.canvas.flip and layer == "met1":
                escape(self.canvas, x - SD / 2)
                layer = "escaped"
            self.terminals.append((net, x, layer))
        self.x += width + gap

    def device(self, spec, body=None, mirror=False):
        kind, w, l, stripes, gates, lvt = spec
        body = body or ("vss" if kind == "n" else "vdda")
        canvas = self.canvas
        if mirror:
            # Drawn from the right-hand end so that the gate stubs come out on the right.
            fingers = len(gates)
            width = 1.35 + LANE * len(set(gates)) + fingers * l + (fingers + 1) * SD
            canvas = Canvas(canvas.cell, canvas.layout, canvas.base, canvas.flip, 2 * self.x + width)
        width, terminals, top = mos(canvas, self.x, kind, w, l, stripes, gates, lvt, body)
        self.place(width, [(net, canvas.x(x), layer) for net, x, layer in terminals])
        return top


def pmos_group(row, devices, well_net, mirror=False):
    start = row.x
    top = max(row.device(spec, well_net, mirror) for spec in devices)
    row.canvas.box("nwell", start - 0.2, DIFF_Y - 1.2, row.x + 0.2, top + 0.4)
    row.x += 2.0


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("integ1")
    height = 0.9 + len(TRACKS) * TRACK_PITCH
    track_y = [height - 0.6 - i * TRACK_PITCH for i in range(len(TRACKS))]
    places = {}
    for i, net in enumerate(TRACKS):
        places.setdefault(net, []).append(i)

    # UPPER ROW, PMOS
    upper = Row(Canvas(cell, layout, height + 1.0))
    pmos_group(upper, [SOURCES, *CASCODE_P, TAIL, *REPLICA_P], "vdda")
    switches = [double("p", 4, 0.35, a, gb, b, True) for a, b, g, gb in TGATES[:4]]
    switches += [double("p", 4, 0.15, a, gb, b, False) for a, b, gb in PSWITCHES]
    switches += [double("p", 4, 0.35, a, gb, b, True) for a, b, g, gb in TGATES[4:]]
    switches += [single("p", 1, 0.35, a, gb, b, True) for a, g, gb, b in CMFB_SWITCHES]
    pmos_group(upper, switches, "vdda")
    pmos_group(upper, [pair_device()], "tail", mirror=True)

    # LOWER ROW, NMOS AND CMFB CAPACITORS
    lower = Row(Canvas(cell, layout, -1.0, flip=True))
    for top_net, bottom_net, side in [("cmc", "outp", 10), ("cmc", "outn", 10),
                                      ("crtopp", "crbotp", 7.07), ("crtopn", "crbotn", 7.07)]:
        lower.place(*mim(lower.canvas, lower.x, side, top_net, bottom_net), gap=2.0)
    for a, g, gb, b in CMFB_SWITCHES:
        lower.device(single("n", 1, 0.15, a, g, b, True))
    for a, b, g, gb in TGATES:
        lower.device(single("n", 4, 0.15, a, g, b, True))
    for a, b, g in NSWITCHES[:2]:
        lower.device(single("n", 4, 0.15, a, g, b, False))
    lower.x += 2.0
    for spec in [*CASCODE_N, CONTROL, SINKS, *REPLICA_N]:
        lower.device(spec)
    lower.x += 2.0
    for a, b, g in NSWITCHES[2:]:
        lower.device(single("n", 4, 0.15, a, g, b, False))

    # MIM ARRAY
    # Dummy units ring the 32 working ones. Their plates are tied to a met3 bar that runs round the
    # array and down to the vss track, since a node held only by capacitors has no operating point.
    start = max(upper.x, lower.x) + 4.0
    plate = UNIT + 0.28
    end = start + 17 * UNIT_PITCH + plate
    caps_up = Row(Canvas(cell, layout, height + 1.0), start)
    caps_down = Row(Canvas(cell, layout, -1.0, flip=True), start)
    for column in range(-1, 17):
        x = start + (column + 1) * UNIT_PITCH
        for canvas in (caps_up.canvas, caps_down.canvas):
            dummy(canvas, x, 2.0 + UNIT_PITCH, UNIT, "+y")
        if column in (-1, 16):
            for canvas in (caps_up.canvas, caps_down.canvas):
                dummy(canvas, x, 2.0, UNIT, "-x" if column < 0 else "+x")
            continue
        top_net, bottom_net = UNIT_NETS[UPPER_UNITS[column]]
        caps_up.terminals += mim(caps_up.canvas, x, UNIT, top_net, bottom_net, 2.0, 3.0, 6.0)[1]
        top_net, bottom_net = UNIT_NETS[UPPER_UNITS[15 - column]]
        caps_down.terminals += mim(caps_down.canvas, x, UNIT, top_net, bottom_net, 2.0, 10.0, 13.0)[1]
    bar = 2.0 + UNIT_PITCH + plate + 1.5
    for row in (caps_up, caps_down):
        row.canvas.box("met3", start - 2.5, bar, end + 2.5, bar + 1.0)
        row.canvas.box("met3", start - 2.5, 0.0, start - 1.5, bar + 1.0)
        row.canvas.box("met3", end + 1.5, 2.0, end + 2.5, bar + 1.0)
        row.terminals.append(("vss", start - 2.0, "met3"))

    # STUBS AND TRACKS
    c = Canvas(cell, layout)
    spans = [[] for net in TRACKS]
    for row in (upper, lower, caps_up, caps_down):
        edge = row.canvas.base
        for net, x, layer in row.terminals:
            track = places[net][-1]
            y = track_y[track]
            sign = 1 if row.canvas.flip else -1
            spans[track].append(x)
            if layer == "met1":
                c.box("met1", x - 0.145, y + sign * 0.16, x + 0.145, edge)
                c.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                continue
            if layer == "escaped":
                c.box("met3", x - 0.2, y + sign * 0.18, x + 0.2, edge - 0.62)
            elif layer == "met3":
                c.box("met3", x - 0.25, y + sign * 0.18, x + 0.25, edge)
            else:
                c.box("met4", x - 0.25, y + sign * 0.2, x + 0.25, edge)
                c.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                c.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            c.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # SHIELDS AND STRAPS
    # The shields are strapped to their net where the dummy bar stub of the upper array row comes down
    # beside the array, so the strap crosses no track that the stub did not.
    strap_x = start - 2.0
    for i, xs in enumerate(spans):
        if not xs:
            xs += [x for j in (i - 1, i + 1) for x in spans[j]]
    for net, tracks in places.items():
        if len(tracks) == 1:
            continue
        top, bottom = track_y[tracks[0]], track_y[tracks[-1]]
        c.box("met3", strap_x - 0.25, bottom - 0.25, strap_x + 0.25, top + 0.25)
        for track in tracks:
            spans[track].append(strap_x)
            c.box("via2", strap_x - 0.1, track_y[track] - 0.1, strap_x + 0.1, track_y[track] + 0.1)

    labelled = set()
    for track, xs in enumerate(spans):
        net, y = TRACKS[track], track_y[track]
        if not xs:
            continue
        c.box("met2", min(xs) - 0.3, y - TRACK_W / 2, max(xs) + 0.3, y + TRACK_W / 2)
        if net in PORTS and net not in labelled:
            labelled.add(net)
            text = db.Text(net, db.Trans(grid(min(xs) - 0.15), grid(y)))
            cell.shapes(layout.layer(*MET2_LABEL)).insert(text)
    missing = set(PORTS) - labelled
    if missing:
        raise SystemExit(f"ports with no wire: {' '.join(sorted(missing))}")
    layout.write(path)


def picture(gds, png, width=800):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    colours = {"nwell": "#c8c8c8", "diff": "#2e9e44", "poly": "#d6342c", "li": "#8e6bb5",
               "met1": "#3366cc", "met2": "#e68a00", "met3": "#22aaaa", "capm": "#b0306a", "met4": "#7a7a20"}
    for name, colour in colours.items():
        layer, datatype = LAYERS[name]
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}"
        properties.fill_color = properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 0 if name in ("nwell", "diff", "met3") else 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = int(width * box.height() / box.width()) + 1
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    draw(sys.argv[1])
    if len(sys.argv) > 2:
        picture(sys.argv[1], sys.argv[2])
