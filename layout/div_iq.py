import json
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent
PDK_ROOT = os.environ.get("PDK_ROOT", "PDK_ROOT-unset")
KLAYOUT_PATH = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout"

# LAYERS
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)

# RULES AND PITCHES
VIA = 0.19
TIE_REACH = 20.0   # LU.b, from every part of N+ Activ in the substrate to a pSD tie
WIRE = 0.3         # stubs, tracks and jumpers
PITCH = 0.6        # stubs in a row, jumpers
GAP = 0.9          # between device slots
POWER_WIDTH = 1.0  # vdd and vss tracks
TRACK_SPACE = 0.3
WIDE_SPACE = 0.8   # around the clock and latch output tracks, to cut their coupling
CRITICAL = {"clk_p", "clk_n", "div_p", "div_n", "q_p", "q_n"}

PORTS = ("tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n div_p div_n trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 "
         "trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 ibias vdd vss").split()


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def snap(value):
    return round(value * 100) / 100


def cut(cell, layer, x, y, size=VIA):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# DEVICES
class Mos:
    def __init__(self, name, drain, gate, source, w, ng, pmos=False):
        self.name, self.nets = name, {"d": drain, "g": gate, "s": source}
        self.w, self.ng, self.pmos = w, ng, pmos
        self.finger = round(w / ng, 3)
        self.pcell = ("pmos" if pmos else "nmos", {"w": f"{w:g}u", "l": "0.13u", "ng": str(ng)})
        self.body = 0.51 * ng + 0.3
        stubs = max(1, min(6, math.ceil(self.body / 4)))
        self.count = {"s": stubs, "g": stubs, "d": stubs}
        self.width = max(self.body, 3 * stubs * PITCH)

    def top(self):
        return self.finger + 0.48

    def bottom(self):
        return -0.85

    def bars(self):
        f = self.finger
        return {"s": (-0.85, -0.55), "d": (f / 2 - 0.145, f / 2 + 0.145), "g": (f + 0.19, f + 0.48)}

    def draw(self, cell, x, y, shapes):
        offset = snap(x + (self.width - self.body) / 2)
        cell.add(gdstk.Reference(shapes[self.key()], (offset, y)))
        f = self.finger
        strips = [offset + 0.15 + 0.51 * k for k in range(self.ng + 1)]
        gates = [offset + 0.405 + 0.51 * k for k in range(self.ng)]
        x0, x1 = x, x + self.width

        # gate bar
        box(cell, GATPOLY, gates[0] - 0.165, y + f + 0.14, gates[-1] + 0.165, y + f + 0.44)
        for g in gates:
            box(cell, GATPOLY, g - 0.065, y + f, g + 0.065, y + f + 0.2)
            cut(cell, CONT, g, y + f + 0.29, 0.16)
        box(cell, METAL1, gates[0] - 0.2, y + f + 0.19, gates[-1] + 0.2, y + f + 0.48)
        box(cell, METAL2, x0, y + f + 0.19, x1, y + f + 0.48)
        for g in gates[::2]:
            cut(cell, VIA1, g, y + f + 0.335)

        # drain bar on the odd strips
        box(cell, METAL2, x0, y + f / 2 - 0.145, x1, y + f / 2 + 0.145)
        for s in strips[1::2]:
            box(cell, METAL1, s - 0.105, y + f / 2 - 0.145, s + 0.105, y + f / 2 + 0.145)
            cut(cell, VIA1, s, y + f / 2)

        # source bar on the even strips
        for s in strips[0::2]:
            box(cell, METAL1, s - 0.08, y - 0.7, s + 0.08, y + 0.1)
        box(cell, METAL1, strips[0] - 0.16, y - 0.85, strips[-1 if self.ng % 2 == 0 else -2] + 0.16, y - 0.55)
        box(cell, METAL2, x0, y - 0.85, x1, y - 0.55)
        for s in strips[0::2]:
            cut(cell, VIA1, s, y - 0.7)

    def key(self):
        return f"{self.pcell[0]}_{self.w:g}_{self.ng}"


class Tap:
    def __init__(self, name, net, pcell):
        self.name, self.nets = name, {"t": net}
        self.pcell = (pcell, {"w": "1u", "l": "1u"})
        self.count = {"t": 1}
        self.width = 1.0
        self.finger = 1.0

    def top(self):
        return 1.0

    def bottom(self):
        return 0.0

    def bars(self):
        return {"t": (0.25, 0.75)}

    def draw(self, cell, x, y, shapes):
        cell.add(gdstk.Reference(shapes[self.key()], (x, y)))
        for cx in (x + 0.25, x + 0.75):
            cut(cell, VIA1, cx, y + 0.5)
        box(cell, METAL2, x, y + 0.25, x + 1.0, y + 0.75)

    def key(self):
        return f"tap_{self.pcell[0]}"


class Resistor:
    def __init__(self, name, top, bottom, w, l):
        self.name, self.nets = name, {"t": top, "b": bottom}
        self.w, self.l = w, l
        self.pcell = ("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"})
        stubs = max(1, int(w / 1.5))
        self.count = {"t": stubs, "b": stubs}
        self.width = max(w, 2 * stubs * PITCH) + 0.4

    def top(self):
        return self.l + 0.61

    def bottom(self):
        return -0.61

    def bars(self):
        return {"t": (self.l + 0.13, self.l + 0.43), "b": (-0.43, -0.13)}

    def draw(self, cell, x, y, shapes):
        offset = snap(x + (self.width - self.w) / 2)
        cell.add(gdstk.Reference(shapes[self.key()], (offset, y)))
        for pad in ("t", "b"):
            y0, y1 = self.bars()[pad]
            box(cell, METAL2, x, y + y0, x + self.width, y + y1)
            count = max(1, int((self.w - 0.1) / 0.45))
            for k in range(count):
                cut(cell, VIA1, offset + self.w / 2 + (k - (count - 1) / 2) * 0.45, y + (y0 + y1) / 2)

    def key(self):
        return f"rppd_{self.w:g}_{self.l:g}"


class Mim:
    def __init__(self, name, top, bottom, size):
        self.name, self.nets = name, {"t": top, "b": bottom}
        self.size = size
        self.pcell = ("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"})
        self.width = size + 1.2

    def key(self):
        return f"cmim_{self.size:g}"

    def tabs(self):
        # top plate tab on the outer side, bottom plate tab on the inner side
        top, bottom = self.x + 2.0, self.x + self.width - 1.2
        if self.flip:
            top, bottom = self.x + self.width - 2.0, self.x + 1.2
        return {"t": top, "b": bottom}

    def draw(self, cell, y, shapes, track_y):
        cell.add(gdstk.Reference(shapes[self.key()], (self.x + 0.6, y)))
        tabs = self.tabs()
        top = tabs["t"]
        box(cell, TOPMETAL1, top - 0.82, y - 1.94, top + 0.82, y + 1.5)
        cut(cell, TOPVIA1, top, y - 1.31, 0.42)
        box(cell, METAL5, top - 0.31, y - 1.62, top + 0.31, y - 1.0)
        box(cell, METAL5, top - 0.2, y - 1.62, top + 0.2, track_y["t"] - 0.15)
        cut(cell, VIA4, top, track_y["t"])
        bottom = tabs["b"]
        box(cell, METAL5, bottom - 0.3, y - 0.6, bottom + 0.3, track_y["b"] - 0.15)
        cut(cell, VIA4, bottom, track_y["b"])


class Row:
    """Devices mirrored about the I/Q axis: centre, then left and right from the axis outward."""

    def __init__(self, centre, left, right):
        self.centre, self.left, self.right = centre, left, right
        for device in left + centre:
            device.flip = False
        for device in right:
            device.flip = True

    def devices(self):
        return self.left[::-1] + self.centre + self.right

    def place(self):
        width = sum(d.width for d in self.centre) + GAP * max(len(self.centre) - 1, 0)
        x = -width / 2
        for device in self.centre:
            device.x = snap(x)
            x += device.width + GAP
        edge = width / 2 + (GAP / 2 if not self.centre else GAP)
        for side, sign in ((self.left, -1), (self.right, 1)):
            x = edge
            for device in side:
                device.x = snap(x) if sign > 0 else snap(-x - device.width)
                x += device.width + GAP


def schematic():
    n = Mos
    r = Resistor
    m = Mim

    def trim(side):
        t, clk = f"trim_{side}", f"clk_{side}"
        d = "di" if side == "i" else "dq"
        return [
            Tap(f"ptap_c{side}1", "vss", "ptap1"),
            n(f"x{d}0w", f"{clk}_p", f"{t}0", f"{t}0_s", 0.5, 1), n(f"x{d}0s", f"{t}0_s", "ibias", "vss", 0.8, 1),
            n(f"x{d}1w", f"{clk}_p", f"{t}1", f"{t}1_s", 1, 1), n(f"x{d}1s", f"{t}1_s", "ibias", "vss", 1.6, 2),
            n(f"x{d}2w", f"{clk}_p", f"{t}2", f"{t}2_s", 2, 1), n(f"x{d}2s", f"{t}2_s", "ibias", "vss", 3.2, 4),
            n(f"x{d}3w", f"{clk}_p", f"{t}3", f"{t}3_s", 4, 2), n(f"x{d}3s", f"{t}3_s", "ibias", "vss", 6.4, 8),
            n(f"x{d}4w", f"{clk}_n", f"{t}4_b", f"{t}4_s", 8, 4), n(f"x{d}4s", f"{t}4_s", "ibias", "vss", 12.8, 16),
            Tap(f"ptap_c{side}2", "vss", "ptap1"),
            n(f"x{d}4n", f"{t}4_b", f"{t}4", "vss", 0.5, 1),
            n(f"x{d}4p", f"{t}4_b", f"{t}4", "vdd", 1, 1, pmos=True),
            Tap(f"ntap_{side}", "vdd", "ntap1"),
        ]

    def latch(master):
        if master:
            prefix, track, hold, clk, other = "xm", "mtrack", "mhold", "clk_p", "clk_n"
            pairs = [n("xmd1", "div_n", "q_n", track, 30, 15), n("xmd2", "div_p", "q_p", track, 30, 15),
                     n("xmx1", "div_n", "div_p", hold, 14, 7), n("xmx2", "div_p", "div_n", hold, 14, 7)]
        else:
            prefix, track, hold, clk, other = "xs", "strack", "shold", "clk_n", "clk_p"
            pairs = [n("xsd1", "q_n", "div_p", track, 30, 15), n("xsd2", "q_p", "div_n", track, 30, 15),
                     n("xsx1", "q_n", "q_p", hold, 14, 7), n("xsx2", "q_p", "q_n", hold, 14, 7)]
        # Each tail is split in two halves placed track, hold, hold, track, so that with the mirror
        # both clocks reach both latches over the same lengths.
        half = 40.5
        tails = [n(f"{prefix}ct_a", track, clk, "vss", half, 30), n(f"{prefix}ch_a", hold, other, "vss", half, 30),
                 n(f"{prefix}ch_b", hold, other, "vss", half, 30), n(f"{prefix}ct_b", track, clk, "vss", half, 30)]
        # Ties between the pairs and the tails and between the tail halves keep every part of each
        # device within 20 um of a tie (LU.b), which the kit's deck checks only for each active area as a whole.
        return (pairs + [Tap(f"ptap_{prefix}1", "vss", "ptap1")] + tails[:2]
                + [Tap(f"ptap_{prefix}2", "vss", "ptap1")] + tails[2:] + [Tap(f"ptap_{prefix}", "vss", "ptap1")])

    def buffer(side):
        b, d = ("i", "bi") if side == "i" else ("q", "bq")
        return [n(f"x{d}2", f"clk_{b}_p", f"buf_{b}_n", f"tail_{b}", 24, 12),
                n(f"x{d}1", f"clk_{b}_n", f"buf_{b}_p", f"tail_{b}", 24, 12),
                Tap(f"ptap_b{side}1", "vss", "ptap1"),
                n(f"x{d}t", f"tail_{b}", "ibias", "vss", 97.2, 72),
                Tap(f"ptap_b{side}", "vss", "ptap1")]

    def loads(side):
        if side == "i":
            return [r("xmrp", "vdd", "div_p", 2.2, 2.9), r("xmrn", "vdd", "div_n", 2.2, 2.9),
                    r("xbirp", "vdd", "clk_i_p", 9.2, 6.6), r("xbirn", "vdd", "clk_i_n", 9.2, 6.6),
                    r("xbri_p", "vdd", "buf_i_p", 0.5, 10), r("xbri_n", "vdd", "buf_i_n", 0.5, 10),
                    r("xrbp", "clk_p", "ibias", 0.5, 10)]
        return [r("xsrp", "vdd", "q_p", 2.2, 2.9), r("xsrn", "vdd", "q_n", 2.2, 2.9),
                r("xbqrp", "vdd", "clk_q_p", 9.2, 6.6), r("xbqrn", "vdd", "clk_q_n", 9.2, 6.6),
                r("xbrq_p", "vdd", "buf_q_p", 0.5, 10), r("xbrq_n", "vdd", "buf_q_n", 0.5, 10),
                r("xrbn", "clk_n", "ibias", 0.5, 10)]

    # Rows from the bottom: trim DACs, buffers, latches, resistors, MIM. The Q side also carries the
    # dummy divider input at its outer end.
    return [
        Row([], trim("i"), trim("q")),
        Row([Tap("ptap_b", "vss", "ptap1")], buffer("i"), buffer("q")),
        Row([Tap("ptap_a1", "vss", "ptap1"), n("xdiode", "ibias", "ibias", "vss", 1.35, 1),
             Tap("ptap_a2", "vss", "ptap1")], latch(True), latch(False)),
        Row([], loads("i"), loads("q") + [r("xdbp", "dummy_p", "ibias", 0.5, 10),
                                          r("xdbn", "dummy_n", "ibias", 0.5, 10),
                                          Tap("ptap_d1", "vss", "ptap1"),
                                          n("xdgp", "vss", "dummy_p", "vss", 25.65, 19),
                                          n("xdgn", "vss", "dummy_n", "vss", 25.65, 19),
                                          Tap("ptap_d", "vss", "ptap1")]),
        Row([], [m("xbci_p", "buf_i_p", "div_p", 10), m("xbci_n", "buf_i_n", "div_n", 10),
                 m("xcp", "clk_p", "tank_p", 16)],
            [m("xbcq_p", "buf_q_p", "q_p", 10), m("xbcq_n", "buf_q_n", "q_n", 10),
             m("xcn", "clk_n", "tank_n", 16), m("xdcp", "dummy_p", "q_p", 14), m("xdcn", "dummy_n", "q_n", 14)]),
    ]


# LATCH-UP
def far_from_ties(polygons, reach=TIE_REACH):
    """Parts of N+ Activ outside NWell farther than reach from every pSD substrate tie."""
    def layer(key):
        return [p for p in polygons if (p.layer, p.datatype) == key]

    activ, psd, nwell = layer(ACTIV), layer(PSD), layer(NWELL)
    nplus = gdstk.boolean(gdstk.boolean(activ, psd + layer(NSD_BLOCK), "not"), nwell, "not")
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not")
    if not ties:
        return nplus
    reached = gdstk.offset(ties, reach, join="round", tolerance=1e-3)
    return gdstk.boolean(nplus, reached, "not")


def tie_reach(polygons, step=0.05):
    """Least distance, to within step, that puts every part of N+ Activ outside NWell near a tie."""
    low, high = 0.0, 2 * TIE_REACH
    if far_from_ties(polygons, high):
        return math.inf
    while high - low > step:
        middle = (low + high) / 2
        low, high = (middle, high) if far_from_ties(polygons, middle) else (low, middle)
    return high


# PCELLS
def export_pcells(devices, folder):
    rows, seen = [], set()
    for device in devices:
        if device.key() not in seen:
            seen.add(device.key())
            rows.append([device.key(), *device.pcell])
    spec = Path(folder) / "pcells.json"
    out = Path(folder) / "pcells.gds"
    spec.write_text(json.dumps(rows))
    # The kit's PCell library writes its preprocessed modules to fixed names in the temp folder and
    # deletes them after import, so two exports at once (the faults' builds run side by side) break
    # each other. Each export gets a temp folder of its own.
    with tempfile.TemporaryDirectory(prefix="pcells_") as scratch:
        env = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH, TMPDIR=scratch)
        result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "pcells.py"), "-rd", f"spec={spec}",
                                 "-rd", f"out={out}"], env=env, capture_output=True, text=True)
    if result.returncode != 0 or not out.exists():
        raise SystemExit(f"PCell export failed:\n{result.stdout}{result.stderr}")
    library = gdstk.read_gds(str(out))
    shapes = {}
    for cell in library.cells:
        if cell.name in seen:
            # Pin shapes and the PCells' own text would become stray labels in the extraction.
            clean = gdstk.Cell(cell.name)
            clean.add(*[p for p in cell.polygons if p.datatype != 2])
            shapes[cell.name] = clean
    missing = seen - set(shapes)
    if missing:
        raise SystemExit(f"PCell export lacks {sorted(missing)}")
    return shapes


# STUBS AND TRACKS
def stub_positions(device):
    """Stub x of every terminal, spread over the slot and mirrored with the device."""
    keys = list(device.count)
    total = sum(device.count.values())
    slots = max(total, int(device.width / PITCH))
    step = device.width / slots
    centres = [snap(step * (k + 0.5)) for k in range(slots)]
    if total > 1:
        chosen = [centres[round(k * (slots - 1) / (total - 1))] for k in range(total)]
    else:
        chosen = [centres[slots // 2]]
    if isinstance(device, Resistor):
        # top pad stubs on one half, bottom pad stubs on the other
        positions = {"t": chosen[:device.count["t"]], "b": chosen[device.count["t"]:]}
    else:
        order = []
        while len(order) < total:
            for key in keys:
                if order.count(key) < device.count[key]:
                    order.append(key)
        positions = {key: [] for key in keys}
        for key, x in zip(order, chosen):
            positions[key].append(x)
    if device.flip:
        return {key: [snap(device.x + device.width - x) for x in xs] for key, xs in positions.items()}
    return {key: [snap(device.x + x) for x in xs] for key, xs in positions.items()}


MIRROR = {"mtrack": "strack", "mhold": "shold", "clk_p": "clk_n", "tank_p": "tank_n"}


def mirror_net(net):
    if net in MIRROR:
        return MIRROR[net]
    for a, b in (("trim_i", "trim_q"), ("tail_i", "tail_q"), ("buf_i", "buf_q"), ("clk_i", "clk_q")):
        if net.startswith(a):
            return b + net[len(a):]
    return None


def family(net):
    for end in ("_p", "_n"):
        if net.endswith(end):
            return net[:-2]
    return net


def assign_tracks(intervals, widths):
    """First fit of net groups; a net and its mirror share a track, p and n nets sit side by side."""
    groups, done = [], set()
    for net in intervals:
        if net in done:
            continue
        partner = mirror_net(net)
        group = [net]
        if partner in intervals and partner not in done:
            (a0, a1), (b0, b1) = intervals[net], intervals[partner]
            if a1 + 1.0 < b0 or b1 + 1.0 < a0:
                group.append(partner)
        done.update(group)
        groups.append(group)

    def rank(group):
        net = group[0]
        base = family(mirror_net(net) if net.startswith(("clk_q", "buf_q", "tail_q", "trim_q")) else net)
        if net == "vss":
            return (0, "", net)
        if net == "vdd":
            return (2, "", net)
        if family(net) == "clk":
            return (1, "", net)
        return (3, base, net)

    tracks, track_width, occupied = {}, [], []
    for group in sorted(groups, key=rank):
        width = widths.get(group[0], WIRE)
        for k in range(len(track_width) + 1):
            if k == len(track_width):
                track_width.append(width)
                occupied.append([])
            if track_width[k] != width:
                continue
            if all(intervals[n][1] + 1.0 < x0 or x1 + 1.0 < intervals[n][0]
                   for n in group for x0, x1 in occupied[k]):
                break
        for net in group:
            tracks[net] = k
            occupied[k].append(intervals[net])
    return tracks, track_width


def build(path):
    rows = schematic()
    devices = [d for row in rows for d in row.devices()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=Path(path).parent) as folder:
        shapes = export_pcells(devices, folder)
    for row in rows:
        row.place()

    # STUBS: every row feeds the channel above it, the MIMs feed the top channel
    stubs = []      # (channel, net, x, device, terminal, row)
    for index, row in enumerate(rows):
        for device in row.devices():
            if isinstance(device, Mim):
                for key, x in device.tabs().items():
                    stubs.append((3, device.nets[key], x, device, key, index))
            else:
                for key, xs in stub_positions(device).items():
                    for x in xs:
                        stubs.append((index, device.nets[key], x, device, key, index))
    for index in range(4):
        xs = sorted(s[2] for s in stubs if s[5] == index)
        for a, b in zip(xs, xs[1:]):
            if b - a < PITCH - 1e-6:
                raise SystemExit(f"stubs too close in row {index} at {a}")

    # JUMPERS: Metal5 verticals join the channels of one net (levels: row 2i, channel 2i+1)
    channels = {}
    for channel, net, x, *_ in stubs:
        channels.setdefault(net, {}).setdefault(channel, []).append(x)
    # The clock pair runs between a vss and a vdd track wherever it runs, so both clocks see the same
    # neighbours.
    for channel in channels["clk_p"]:
        span = channels["clk_p"][channel] + channels["clk_n"][channel]
        for net in ("vss", "vdd"):
            channels[net].setdefault(channel, []).extend([min(span), max(span)])
    used = [(s[2], 7, 8, 0.31) for s in stubs if isinstance(s[3], Mim)]
    jumpers = {}

    def free(x, low, high, half):
        return all(abs(x - ux) >= uw + half + 0.3 or h < low or l > high for ux, l, h, uw in used)

    def targets(net):
        xs = [x for c in channels[net] for x in channels[net][c]]
        if net in ("vdd", "vss", "ibias"):
            return [min(xs), sum(xs) / len(xs), max(xs)]
        return [sum(xs) / len(xs)]

    order = sorted(channels, key=lambda n: (n not in ("clk_p", "clk_n"), n))
    for net in order:
        present = sorted(channels[net])
        if len(present) < 2 or net in jumpers:
            continue
        low, high = 2 * present[0] + 1, 2 * present[-1] + 1
        partner = mirror_net(net)
        paired = partner in channels and sorted(channels[partner]) == present and partner not in jumpers
        placed = []
        half = (POWER_WIDTH if net in ("vdd", "vss") else WIRE) / 2
        for target in targets(net):
            for step in range(600):
                x = snap(target + (step // 2 + 0.5) * 0.3 * (1 if step % 2 == 0 else -1))
                if free(x, low, high, half) and (not paired or (free(-x, low, high, half) and abs(x) > half + 0.3)):
                    break
            else:
                raise SystemExit(f"no room for a jumper of {net}")
            used.append((x, low, high, half))
            placed.append(x)
            if paired:
                used.append((-x, low, high, half))
        for name, xs in ((net, placed), (partner, [-x for x in placed]) if paired else (None, [])):
            if name is None:
                continue
            jumpers[name] = [(x, present, half) for x in xs]
            for c in present:
                channels[name][c].extend(xs)

    # TRACKS
    widths = {net: POWER_WIDTH for net in ("vdd", "vss")}
    plan = []
    for channel in range(4):
        intervals = {net: (min(v[channel]), max(v[channel])) for net, v in channels.items() if channel in v}
        for net in PORTS:
            if net in intervals and intervals[net][1] - intervals[net][0] < 2:
                x0, x1 = intervals[net]
                intervals[net] = (x0 - 1, x1 + 1)
        plan.append((intervals, *assign_tracks(intervals, widths)))

    # VERTICAL STACK
    top = gdstk.Cell("div_iq")
    y, track_y, row_y = 0.0, {}, {}
    for index, row in enumerate(rows):
        if index == 4:
            row_y[index] = snap(y + 2.2)
            break
        row_y[index] = snap(y - min(d.bottom() for d in row.devices()))
        y = row_y[index] + max(d.top() for d in row.devices()) + 0.6
        intervals, tracks, track_width = plan[index]
        space = [TRACK_SPACE] * len(track_width)
        for net, k in tracks.items():
            if net in CRITICAL:
                space[k] = WIDE_SPACE
        offsets = []
        for k, width in enumerate(track_width):
            offsets.append(snap(y + width / 2))
            y += width + max(space[k:k + 2])
        for net, k in tracks.items():
            track_y[(index, net)] = offsets[k]
        y += 0.3

    # DEVICES
    for index, row in enumerate(rows):
        for device in row.devices():
            if isinstance(device, Mim):
                device.draw(top, row_y[index], shapes, {key: track_y[(3, device.nets[key])] for key in "tb"})
                continue
            local = gdstk.Cell(device.name)
            device.draw(local, 0, 0, shapes)
            if device.flip:
                top.add(gdstk.Reference(local, (device.x + device.width, row_y[index]),
                                        rotation=math.pi, x_reflection=True))
            else:
                top.add(gdstk.Reference(local, (device.x, row_y[index])))

    # STUBS, TRACKS, JUMPERS
    for channel, net, x, device, key, index in stubs:
        if isinstance(device, Mim):
            continue
        y0, y1 = device.bars()[key]
        ybar = row_y[index] + (y0 + y1) / 2
        yt = track_y[(channel, net)]
        cut(top, VIA2, x, ybar)
        box(top, METAL3, x - WIRE / 2, ybar - 0.15, x + WIRE / 2, yt + 0.15)
        cut(top, VIA3, x, yt)

    labelled = set()
    for channel, (intervals, tracks, track_width) in reversed(list(enumerate(plan))):
        for net, (x0, x1) in sorted(intervals.items()):
            yt = track_y[(channel, net)]
            half = track_width[tracks[net]] / 2
            end = 0.3 if half <= WIRE / 2 else 0.5
            box(top, METAL4, x0 - end, yt - half, x1 + end, yt + half)
            if net in PORTS and net not in labelled:
                labelled.add(net)
                box(top, METAL4_PIN, x0 - end, yt - half, x1 + end, yt + half)
                top.add(gdstk.Label(net, ((x0 + x1) / 2, yt), layer=METAL4_PIN[0], texttype=METAL4_PIN[1]))
    if labelled != set(PORTS):
        raise SystemExit(f"ports without a track: {sorted(set(PORTS) - labelled)}")

    for net, items in jumpers.items():
        for x, present, half in items:
            ys = [track_y[(c, net)] for c in present]
            box(top, METAL5, x - half, min(ys) - 0.15, x + half, max(ys) + 0.15)
            for yt in ys:
                for offset in ((-0.25, 0.25) if half > WIRE else (0,)):
                    cut(top, VIA4, x + offset, yt)

    # NWELL around each trim inverter PMOS and its ntap
    for side in (rows[0].left, rows[0].right):
        start = next(k for k, d in enumerate(side) if getattr(d, "pmos", False))
        pair = side[start:start + 2]
        x0 = min(d.x for d in pair)
        x1 = max(d.x + d.width for d in pair)
        box(top, NWELL, x0 - 0.45, row_y[0] - 1.0, x1 + 0.45, row_y[0] + 2.0)

    top.flatten()
    far = far_from_ties(top.polygons)
    if far:
        places = ", ".join(f"({p.bounding_box()[0][0]:.2f}, {p.bounding_box()[0][1]:.2f})" for p in far[:4])
        raise SystemExit(f"{len(far)} parts of N+ Activ more than {TIE_REACH:g} um from a substrate tie at {places}")
    library = gdstk.Library("div_iq", unit=1e-6, precision=1e-9)
    library.add(top)
    library.write_gds(path)
    return top


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: div_iq.py OUT.gds")
    cell = build(sys.argv[1])
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"div_iq {x1 - x0:.1f} x {y1 - y0:.1f} um, N+ Activ within {tie_reach(cell.polygons):.2f} um "
          f"of a substrate tie (LU.b {TIE_REACH:g} um)")
