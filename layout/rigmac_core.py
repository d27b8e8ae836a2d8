"""Draws rigmac_core from the kit's PCells, wires it, and measures its latch-up and wide-metal spacing."""
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ["KLAYOUT_PATH"] = KIT
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

from collections import Counter  # noqa: E402

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
          "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "tm2": (134, 0)}
WIRE = 0.30
PITCH = 0.52
PORTS = "SL VCLAMP X VBN VCP VBP B0 B1 B2 B3 B4 VGO VG FF VDD VSS".split()
BUSES = "B0 B1 B2 B3 B4 VBP VCP VCLAMP VG VGO FF VDD SL VSS X VBN MI".split()
BUS_X = {net: 0.3 + k * 0.6 for k, net in enumerate(BUSES)}
BLOCK_X = BUS_X[BUSES[-1]] + 1.5


def um(value):
    return int(round(value * 1000))


def mos_step(finger, l):
    """Pitch of a PCell's source/drain strips."""
    return l + (0.44 if finger < 0.3 else 0.38)


class Core:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("rigmac_core")
        self.lib = pya.Library.library_by_name("SG13_dev")
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.cells = {}
        self.exits = {net: [] for net in BUSES}

    # SHAPES
    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer[layer]).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))

    def pcell(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            values = {p.name: p.default for p in self.lib.layout().pcell_declaration(name).get_parameters()}
            values.update(params)
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", values)
        self.top.insert(pya.CellInstArray(self.cells[key].cell_index(), pya.Trans(um(x), um(y))))

    def via(self, cut, x, y):
        h = WIRE / 2
        self.box(f"m{cut}", x - h, y - h, x + h, y + h)
        self.box(f"v{cut}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(f"m{cut + 1}", x - h, y - h, x + h, y + h)

    def riser(self, x, y1, y2, lift=1):
        """Via1 at y1, Via2 at y2 and Metal2 between, at least 0.5 um long (M2.d)."""
        self.via(1, x, y1)
        self.via(2, x, y2)
        if abs(y2 - y1) < 0.2:
            lift = lift if y2 == y1 else (1 if y2 > y1 else -1)
            self.wire("m2", x, y1, x, y2 + 0.2 * lift)
        else:
            self.wire("m2", x, y1, x, y2)

    def wire(self, layer, x1, y1, x2, y2, width=WIRE):
        """A straight line of the given width between two points on one axis."""
        h = width / 2
        self.box(layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)

    def mos(self, kind, x, y, w, l, ng):
        """One PCell; returns its strip centres, contact height and poly fingers.

        A finger under 0.3 um gets the PCell's dog-bone: 0.3 um contact pads and a centred channel.
        """
        finger = w / ng
        narrow = finger < 0.3
        self.pcell(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        step = mos_step(finger, l)
        offset = 0.37 if narrow else 0.34
        middle = y + (0.15 if narrow else finger / 2)
        return {"x": x, "y": y, "h": 0.3 if narrow else finger, "l": l,
                "strips": [round(x + 0.15 + k * step, 3) for k in range(ng + 1)],
                "poly": (x + offset, x + offset + (ng - 1) * step + l),
                "poly_y": (middle - finger / 2 - 0.18, middle + finger / 2 + 0.18), "right": x + ng * step + 0.3}

    def gate(self, dev, x1=None, x2=None):
        """Poly bar below the fingers with a row of contacts; returns the M1 pad's centre."""
        p1, p2 = dev["poly"]
        if p2 - p1 < 0.3:
            mid = (p1 + p2) / 2
            p1, p2 = mid - 0.15, mid + 0.15
        y = dev["y"]
        self.box("poly", p1, y - 0.55, p2, y - 0.18)
        if dev["poly_y"][0] > y - 0.18:
            for k in range(len(dev["strips"]) - 1):
                fx = dev["poly"][0] + k * (dev["strips"][1] - dev["strips"][0])
                self.box("poly", fx, y - 0.18, fx + dev["l"], dev["poly_y"][0])
        c1 = max(p1, x1 if x1 is not None else p1) + 0.07
        c2 = min(p2, x2 if x2 is not None else p2) - 0.07
        count = max(1, int((c2 - c1 - 0.16) / 0.36) + 1)
        start = (c1 + c2) / 2 - (count - 1) * 0.18
        for k in range(count):
            cx = round((start + k * 0.36) * 200) / 200
            self.box("cont", cx - 0.08, y - 0.445, cx + 0.08, y - 0.285)
        left, right = start - 0.13, start + (count - 1) * 0.36 + 0.13
        self.box("m1", left, y - 0.495, right, y - 0.235)
        return round((left + right) / 2 * 200) / 200, y - 0.365

    def tap(self, kind, x1, x2, y):
        """Tap strip whose active area ends at y; returns the centre of its M1 line."""
        height = 0.5 if kind == "ptap1" else 1.0
        self.pcell(kind, x1, y - height, w=f"{round(x2 - x1, 3):g}u", l=f"{height:g}u")
        return y - height / 2

    def label(self, net, x, y):
        self.box("m4", x - 0.15, y - 0.5, x + 0.15, y + 0.5)
        self.top.shapes(self.layout.layer(50, 2)).insert(pya.Box(um(x - 0.15), um(y - 0.5), um(x + 0.15), um(y + 0.5)))
        self.top.shapes(self.layout.layer(50, 25)).insert(pya.Text(net, pya.Trans(um(x), um(y))))


class Block:
    """Spines (Metal2, one a net) left of the rows; tracks (Metal3) run to them; exits leave below or above."""

    def __init__(self, core, rows, bottom, own=(), exits_above=False):
        """rows: (kind, devices) from the bottom up; own: nets of the block's own drawing that need spines."""
        self.core = core
        self.rows = rows
        uses = Counter(own)
        for kind, devices in rows:
            uses.update({net for _, d, _, s, *_ in devices for net in (d, s)} | {"VSS" if kind == "nmos" else "VDD"})
            uses.update({g for _, _, g, *_ in devices})
        spines = [net for net in BUSES if net in uses] + sorted(net for net in uses if uses[net] > 1 and net not in BUSES)
        self.spines = {net: BLOCK_X + k * PITCH for k, net in enumerate(spines)}
        self.reach = {net: [] for net in spines}
        self.local = []
        self.x = BLOCK_X + len(spines) * PITCH + 0.8
        self.exit_nets = [net for net in spines if net in BUSES]
        self.channel = 0.6 + len(self.exit_nets) * PITCH + 0.4
        self.exits_above = exits_above
        self.y = bottom if exits_above else bottom + self.channel

    def track(self, net, y, xs):
        xs = list(xs)
        if net in self.spines:
            xs.append(self.spines[net])
            self.core.via(2, self.spines[net], y)
            self.reach[net].append(y)
        elif net in self.local:
            raise SystemExit(f"net {net} has two tracks and no spine")
        else:
            self.local.append(net)
        self.core.wire("m3", min(xs), y, max(xs), y)

    def line(self, net, y, x2):
        """A Metal1 line from the net's spine to x2 (tap strips, gate lines)."""
        x = self.spines[net]
        self.core.via(1, x, y)
        self.core.box("m1", x - 0.15, y - 0.15, x2, y + 0.15)
        self.reach[net].append(y)

    def stack(self, y):
        """Places the block's rows upwards from y; returns the top edge."""
        kind = None
        for row_kind, devices in self.rows:
            if kind is not None:
                y += 0.6 if kind == row_kind == "nmos" else 0.7 if kind == row_kind else 1.5
            y = self.row(row_kind, devices, y)
            kind = row_kind
        return y

    def close(self, top):
        """Draws the spines and the exits; returns the block's top edge."""
        for k, net in enumerate(self.exit_nets):
            if self.exits_above:
                y = top + 0.6 + PITCH / 2 + k * PITCH
            else:
                y = self.y - 0.4 - PITCH / 2 - k * PITCH
            self.core.via(2, self.spines[net], y)
            self.core.wire("m3", BUS_X[net], y, self.spines[net], y)
            self.core.via(3, BUS_X[net], y)
            self.reach[net].append(y)
            self.core.exits[net].append(y)
        for net, ys in self.reach.items():
            if ys:
                self.core.wire("m2", self.spines[net], min(ys), self.spines[net], max(ys))
        return top + self.channel if self.exits_above else top

    def row(self, kind, devices, y_bottom, gap=0.6):
        """Devices in a row on a tap strip; strips go up to source/drain tracks, gates down to gate tracks.

        Each device is (name, drain, gate, source, w, l, fingers). Tracks are spread as far as the fingers
        allow, to keep coupling off X, SL and MI. Returns the row's top edge.
        """
        sd_nets, gate_nets = [], []
        for _, d, g, s, *_ in devices:
            for net in (s, d):
                if net not in sd_nets:
                    sd_nets.append(net)
            if g not in gate_nets:
                gate_nets.append(g)
        height = max(w / ng for *_, w, _, ng in devices)
        tap_height = 0.5 if kind == "nmos" else 1.0
        sd_pitch = max(PITCH, min(1.0, int((height - 0.5) / max(1, len(sd_nets) - 1) * 100) / 100))
        gate_pitch = 0.7
        below = max(0.91 + (len(gate_nets) - 1) * gate_pitch + 0.15, 0.85 + tap_height + (0.31 if kind == "pmos" else 0.03))
        y = y_bottom + below
        sd_y = {net: y + 0.25 + k * sd_pitch for k, net in enumerate(sd_nets)}
        gate_y = {net: y - 0.91 - k * gate_pitch for k, net in enumerate(gate_nets)}
        reach = {net: [] for net in sd_nets + gate_nets}

        x = self.x
        for _, d, g, s, w, l, ng in devices:
            dev = self.core.mos(kind, x, y, w, l, ng)
            for k, sx in enumerate(dev["strips"]):
                net = s if k % 2 == 0 else d
                half = min(0.2, dev["h"] / 2)
                vy = min(max(sd_y[net], y + half), y + dev["h"] - half)
                self.core.riser(sx, vy, sd_y[net])
                reach[net].append(sx)
            gx, gy = self.core.gate(dev)
            self.core.riser(gx, gy, gate_y[g])
            reach[g].append(gx)
            x = dev["right"] + gap
        right = x - gap

        for net, yt in list(sd_y.items()) + list(gate_y.items()):
            self.track(net, yt, reach[net])
        tap_net = "VSS" if kind == "nmos" else "VDD"
        self.line(tap_net, self.core.tap("ptap1" if kind == "nmos" else "ntap1", self.x, right, y - 0.85), right)
        top = max(y + height + 0.18, max(sd_y.values()) + 0.15)
        if kind == "pmos":
            self.core.box("nwell", self.x - 0.5, y - 0.85 - tap_height - 0.31, right + 0.5, top + 0.31)
            self.core.box("psd", self.x - 0.18, y - 0.3, right + 0.18, y + height + 0.3)
            top += 0.31
        return top


# DAC
DAC_UNIT = {"weight": (0.5, 0.13), "activation": (0.15, 0.13), "source": (3.0, 3.0)}
DAC_GROUPS = [("GF", 7), ("G0", 2), ("G1", 4), ("G2", 8), ("G3", 16), ("G4", 32)]
DAC_ORDERED = 2  # bits from this one up drive their switch from NB through a second inverter (ip/rigmac_dac.py)


def _fingers(width):
    """Fingers of at most 4 um, as ip/rigmac_dac.py draws them."""
    return max(1, -int(-width // 4))


DAC_SWITCHES = [  # name, drain, gate, source, w, l, fingers
    ("XSWB0", "X", "B0", "G0", 2.5, 0.13, 1),
    ("XSWB1", "X", "B1", "G1", 5, 0.13, 1),
    ("XSWB2", "X", "BS2", "G2", 10, 0.13, 2),
    ("XSWB3", "X", "BS3", "G3", 20, 0.13, 4),
    ("XSWB4", "X", "BS4", "G4", 40, 0.13, 8),
    ("XSWF", "X", "VDD", "GF", 8.75, 0.13, 1),
] + [(f"XPD{b}", f"G{b}", f"NB{b}", "VSS", 2 ** b / 4, 0.13, 1) for b in range(5)]
# Each bit's drivers (ip/rigmac_dac.py): B to NB, and from bit 2 up NB to the switch's gate BS; the XC
# devices (1.5u/3u, all on NB) drawn as one device of their whole width.
DAC_COMPENSATION = [
    dev for b in range(5) for dev in (
        (f"XINV{b}N", f"NB{b}", f"B{b}", "VSS", 0.5 * 2 ** b, 0.13, _fingers(0.5 * 2 ** b)),
        (f"XDRV{b}N", f"BS{b}", f"NB{b}", "VSS", 0.5 * 2 ** b, 0.13, _fingers(0.5 * 2 ** b)),
    )[:2 if b >= DAC_ORDERED else 1]
] + [(f"XC{b}", f"NB{b}", "VBN", f"NB{b}", 1.5 * 2 ** b, 3, max(1, 2 ** b // 4)) for b in range(5)]
DAC_INVERTERS = [
    dev for b in range(5) for dev in (
        (f"XINV{b}P", f"NB{b}", f"B{b}", "VDD", 1 * 2 ** b, 0.13, _fingers(1 * 2 ** b)),
        (f"XDRV{b}P", f"BS{b}", f"NB{b}", "VDD", 1 * 2 ** b, 0.13, _fingers(1 * 2 ** b)),
    )[:2 if b >= DAC_ORDERED else 1]
]
DAC_ROWS, DAC_COLS = 7, 11
DAC_PITCH = (4.0, 6.2)


def dac_map():
    """Bit groups on the unit grid: point-symmetric pairs about the centre, interleaved by deficit.

    The grid's spare places, the farthest from the centre, take dummy sources.
    """
    centre = (DAC_ROWS // 2, DAC_COLS // 2)
    half = [(r, c) for r in range(DAC_ROWS) for c in range(DAC_COLS) if r * DAC_COLS + c < centre[0] * DAC_COLS + centre[1]]
    half.sort(key=lambda p: ((p[0] - centre[0]) * DAC_PITCH[1]) ** 2 + ((p[1] - centre[1]) * DAC_PITCH[0]) ** 2)
    pairs = {net: count // 2 for net, count in DAC_GROUPS}
    half = half[:sum(pairs.values())]
    placed = {net: 0 for net in pairs}
    grid = {centre: next(net for net, count in DAC_GROUPS if count % 2)}
    for i, (r, c) in enumerate(half, 1):
        net = max(pairs, key=lambda n: (pairs[n] * i / len(half) - placed[n], -pairs[n]))
        placed[net] += 1
        grid[(r, c)] = grid[(DAC_ROWS - 1 - r, DAC_COLS - 1 - c)] = net
    for net, count in DAC_GROUPS:
        cells = [p for p, n in grid.items() if n == net]
        assert len(cells) == count and all(sum(p[i] for p in cells) == count * centre[i] for i in (0, 1)), net
    return grid


def dac_unit(core, ox, oy, net, track_y, reach):
    """One unit: the source below, the activation and weight switches above it; None draws a dummy source."""
    source = core.mos("nmos", ox, oy, *DAC_UNIT["source"], 1)
    right = source["strips"][-1]
    core.box("m1", ox + 0.07, oy - 1.1, ox + 0.23, oy)
    if net is None:
        core.gate(source, ox + 0.45, ox + 3.2)
        core.box("m1", ox + 0.07, oy - 0.495, right + 0.08, oy - 0.235)
        core.box("m1", right - 0.08, oy - 0.495, right + 0.08, oy)
        return
    gx, gy = core.gate(source, ox + 0.45, ox + 3.2)
    core.riser(gx, gy, gy, -1)
    reach["VBN"].append(gx)

    y = oy + source["h"] + 0.6
    aw, al = DAC_UNIT["activation"]
    ww, wl = DAC_UNIT["weight"]
    ax = right - 0.15 - mos_step(aw, al)
    activation = core.mos("nmos", ax, y, aw, al, 1)
    weight = core.mos("nmos", ax - 0.24 - mos_step(ww, wl) - 0.3, y, ww, wl, 1)
    top = y + max(activation["h"], weight["h"])
    core.box("m1", right - 0.08, oy + source["h"], right + 0.08, y + 0.02)
    core.box("m1", weight["strips"][1] - 0.08, y + 0.02, activation["strips"][0] + 0.08, y + min(activation["h"], weight["h"]) - 0.02)
    bar = top + 0.18
    for dev in (weight, activation):
        fx = (dev["poly"][0] + dev["poly"][1]) / 2
        if dev["poly_y"][1] < bar:
            core.box("poly", dev["poly"][0], dev["poly_y"][1], dev["poly"][1], bar)
        core.box("poly", fx - 0.15, bar, fx + 0.15, bar + 0.37)
        core.box("cont", fx - 0.08, bar + 0.105, fx + 0.08, bar + 0.265)
    ty = oy + track_y[net]
    gx = weight["strips"][0]
    core.box("m1", gx - 0.08, ty, gx + 0.08, y + 0.02)
    core.riser(gx, ty, ty)
    reach[net].append(gx)
    return bar + 0.185


def dac(core, bottom):
    """The unit array (unit grid in a ring of dummy sources), then the compensation, inverter and switch
    rows above it, the switches next to the mirror."""
    nets = [net for net, _ in DAC_GROUPS]
    rows = [("nmos", DAC_COMPENSATION), ("pmos", DAC_INVERTERS), ("nmos", DAC_SWITCHES)]
    block = Block(core, rows, bottom, own=nets * 2 + ["VBN", "VDD", "VSS"], exits_above=True)
    grid = dac_map()
    x0 = block.x
    y0 = block.y + 1.38
    track_y = {net: 0.3 + k * PITCH for k, net in enumerate(nets)}
    for r in range(DAC_ROWS + 2):
        oy = y0 + r * DAC_PITCH[1]
        reach = {net: [] for net in nets + ["VBN"]}
        line = None
        for c in range(DAC_COLS + 2):
            inside = 1 <= r <= DAC_ROWS and 1 <= c <= DAC_COLS
            line = dac_unit(core, x0 + c * DAC_PITCH[0], oy, grid.get((r - 1, c - 1)) if inside else None, track_y, reach) or line
        right = x0 + (DAC_COLS + 2) * DAC_PITCH[0] - 0.3
        block.line("VSS", core.tap("ptap1", x0, right, oy - 0.85), right)
        if line is not None:
            block.line("VDD", line, x0 + (DAC_COLS + 1) * DAC_PITCH[0])
        for net, xs in reach.items():
            if xs:
                block.track(net, oy + (track_y[net] if net != "VBN" else -0.365), xs)
    top = block.stack(y0 + (DAC_ROWS + 1) * DAC_PITCH[1] + 3.18 + 0.6)
    return block.close(top), grid


# CLAMP
PASS_ROW = [  # name, drain, gate, source, w, l, fingers
    ("dummy", "VSS", "VSS", "VSS", 5, 0.5, 1),
    ("XMC1", "MI", "VG", "SL", 5, 0.5, 1),
    ("XMC2", "MI", "VG", "SL", 5, 0.5, 1),
    ("dummy", "VSS", "VSS", "VSS", 5, 0.5, 1),
    ("XMSW1", "SL", "VDD", "SS1_1", 0.5, 0.13, 1),
    ("XMSA1", "SS1_1", "VDD", "SS2_1", 0.15, 0.13, 1),
    ("XMSS1", "SS2_1", "VBN", "VSS", 3, 3, 1),
    ("XMSW2", "SL", "VDD", "SS1_2", 0.5, 0.13, 1),
    ("XMSA2", "SS1_2", "VDD", "SS2_2", 0.15, 0.13, 1),
    ("XMSS2", "SS2_2", "VBN", "VSS", 3, 3, 1),
    ("XMSW3", "SL", "VDD", "SS1_3", 0.5, 0.13, 1),
    ("XMSA3", "SS1_3", "VDD", "SS2_3", 0.15, 0.13, 1),
    ("XMSS3", "SS2_3", "VBN", "VSS", 3, 3, 1),
]
BOOSTER_NMOS = [  # load, copy and rectifier pairs side by side
    ("XML1", "D1", "D1", "VSS", 1, 0.3, 1),
    ("XML2", "D2", "D2", "VSS", 1, 0.3, 1),
    ("XMN1", "FF", "D1", "VSS", 2, 0.3, 1),
    ("XMN2", "VGO", "D2", "VSS", 2, 0.3, 1),
    ("XMA1", "E1", "D1", "VSS", 0.6, 0.3, 1),
    ("XMA2", "E2", "D2", "VSS", 0.6, 0.3, 1),
    ("XMN3", "D6", "D2", "VSS", 0.5, 0.3, 1),
]
BOOSTER_PMOS = [  # tails about the input pair's halves (ABBA), the pull-up pair, the adaptive tail's sides
    ("XMT1", "TS", "VBP", "VDD", 2, 1, 1),
    ("XMI1", "D1", "SL", "TS", 2, 0.3, 1),
    ("XMI2", "D2", "VCLAMP", "TS", 2, 0.3, 1),
    ("XMI2", "D2", "VCLAMP", "TS", 2, 0.3, 1),
    ("XMI1", "D1", "SL", "TS", 2, 0.3, 1),
    ("XMT2", "TS", "VBP", "VDD", 2, 1, 1),
    ("XMP1", "FF", "FF", "VDD", 4, 0.3, 2),
    ("XMP2", "VGO", "FF", "VDD", 4, 0.3, 2),
    ("XMU1", "TS", "E1", "VDD", 1.25, 0.3, 1),
    ("XME1", "E1", "E1", "VDD", 1, 0.3, 1),
    ("XMB1", "E1", "D6", "VDD", 1, 0.3, 1),
    ("XMP6", "D6", "D6", "VDD", 1, 0.3, 1),
    ("XMB2", "E2", "FF", "VDD", 1, 0.3, 1),
    ("XME2", "E2", "E2", "VDD", 1, 0.3, 1),
    ("XMU2", "TS", "E2", "VDD", 1.25, 0.3, 1),
]
BOOSTER_CAP = 10.0


def clamp(core, bottom):
    block = Block(core, [("nmos", PASS_ROW), ("nmos", BOOSTER_NMOS), ("pmos", BOOSTER_PMOS)], bottom, own=["VGO"])
    top = block.stack(block.y)
    booster_cap(core, block.y)
    return block.close(top)


def booster_cap(core, y):
    """The compensation MIM over the bus column: its plate on VSS, its top on VGO."""
    core.pcell("cmim", 0.6, y, w=f"{BOOSTER_CAP:g}u", l=f"{BOOSTER_CAP:g}u")
    core.via(4, BUS_X["VSS"], y - 0.3)
    core.exits["VSS"].append(y - 0.3)
    pad_y = y + BOOSTER_CAP + 0.6 + 1.2
    gx = BUS_X["VGO"]
    core.box("tm1", gx - 0.82, y + BOOSTER_CAP - 2.0, gx + 0.82, pad_y + 0.82)
    core.box("m5", gx - 0.31, pad_y - 0.31, gx + 0.31, pad_y + 0.31)
    core.box("tv1", gx - 0.21, pad_y - 0.21, gx + 0.21, pad_y + 0.21)
    core.via(4, gx, pad_y)
    core.exits["VGO"].append(pad_y)


# MIRROR
MIRROR_PATTERN = "DBABBABBABBABBABD"


def mirror(core, bottom):
    """Cascode row below (X and MI next to the DAC's switches), main row above; 1x (A) and 2x (B) units
    interleaved, dummies at both ends."""
    unit = (6, 0.6, 2)
    nets = {"A": ("PA", "MI", "VDD", "MI", "VCP", "PA"), "B": ("PB", "MI", "VDD", "X", "VCP", "PB"),
            "D": ("VDD",) * 6}
    main = [(k, *nets[k][:3], *unit) for k in MIRROR_PATTERN]
    cascode = [(k, *nets[k][3:], *unit) for k in MIRROR_PATTERN]
    block = Block(core, [("pmos", cascode), ("pmos", main)], bottom)
    return block.close(block.stack(block.y))


# PORTS
def buses(core):
    for net in BUSES:
        ys = core.exits[net]
        if not ys:
            raise SystemExit(f"net {net} reaches no block")
        x = BUS_X[net]
        core.wire("m4", x, min(ys), x, max(ys) + 1.0)
        if net in PORTS:
            core.label(net, x, max(ys) + 0.6)


# MEASURES
def measure(core):
    """LU.b and the wide-metal spacing rules, measured on the merged drawn shapes."""
    layout, top = core.layout, core.top

    def region(name, datatype=0):
        return pya.Region(top.begin_shapes_rec(layout.layer(*((LAYERS[name][0], datatype)))))

    lines = []
    nwell, psd, activ = region("nwell").merged(), region("psd").merged(), region("activ").merged()
    nplus = (activ - psd - nwell).merged()
    ties = (activ & psd) - nwell
    ties = ties.interacting(region("cont"))
    low, high = 0.0, 100.0
    while high - low > 0.01:
        mid = (low + high) / 2
        if (nplus - ties.sized(um(mid), um(mid), 0)).is_empty():
            high = mid
        else:
            low = mid
    lines.append(("LU.b", "N+ Activ outside NWell to a substrate tie", "<= 20", f"<= {high:.2f}"))

    rules = [("M1.e", "m1", 0.3, 1.0, 0.22), ("M1.f", "m1", 10.0, 10.0, 0.6)]
    for k in (2, 3, 4, 5):
        rules += [(f"M{k}.e", f"m{k}", 0.39, 1.0, 0.24), (f"M{k}.f", f"m{k}", 10.0, 10.0, 0.6)]
    rules.append(("TM2.bR", "tm2", 5.0, 50.0, 5.0))
    for rule, name, width, run, space in rules:
        metal = region(name).merged()
        half = um(width / 2) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            lines.append((rule, f"{name} wider than {width:g} um, run > {run:g} um", f">= {space:g}", "no such line"))
            continue
        edges = metal.edges()
        reach = max(4 * space, 2.0)
        pairs = (edges & wide).separation_check(edges, um(reach), False, pya.Metrics.Projection, None, um(run), None)
        found = [pair.distance() * layout.dbu for pair in pairs.each()]
        least = f"{min(found):.3f}" if found else f"> {reach:g}"
        lines.append((rule, f"{name} wider than {width:g} um, run > {run:g} um", f">= {space:g}", least))
    return lines


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rigmac_core.gds"
    core = Core()
    top, grid = dac(core, 0.0)
    top = mirror(core, top + 1.5)
    clamp(core, top + 1.5)
    buses(core)

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    core.layout.write(out)
    box = core.top.dbbox()
    print(f"wrote {out}: {box.width():.1f} x {box.height():.1f} um")
    print("DAC groups (row by row, top first; GF fixed and cancelling, G0..G4 bits 0..4, . a dummy source, the ring not shown):")
    for r in reversed(range(DAC_ROWS)):
        print("  " + " ".join(grid.get((r, c), "G.")[1] for c in range(DAC_COLS)))
    print(f"{'rule':8} {'what':44} {'rule value':>10} {'layout':>12}")
    for rule, what, limit, value in measure(core):
        print(f"{rule:8} {what:44} {limit:>10} {value:>12}")


if __name__ == "__main__":
    main()
