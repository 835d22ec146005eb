#!/usr/bin/env python3
"""Layout of kaurel_pfdcp, the detector and pump, written to build/gds/kaurel_pfdcp.gds."""

import pathlib
import sys

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
LABEL_TYPE = 5

# Every S/D strip is 0.5 wide, so the N columns, which rise in met3, keep a 0.65 um pitch.
SD = 0.5
PITCH = 0.56
TRACK = 0.3
# Detector tracks and PMOS drops are drawn at the minimum width, since their load sets the reset pulse.
FINE_TRACK = 0.14


cells = {}


def snap(value):
    return round(value * 200) / 200


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             *LAYERS[layer]))


def square(cell, layer, x, y, size, height=None):
    height = size if height is None else height
    rect(cell, layer, x - size / 2, y - height / 2, x + size / 2, y + height / 2)


# vias and stacks

def via(cell, x, y, lower, upper, narrow=False):
    """Contacts from metal level lower to upper (1 = met1) at one spot, with their pads.
    A narrow stack keeps its met3 to a column's 0.33 um width."""
    for level in range(lower, upper):
        if level == 1:
            square(cell, "via1", x, y, 0.15)
            square(cell, "met1", x, y, 0.26, 0.34)
            square(cell, "met2", x, y, 0.37, 0.3)
        elif level == 2:
            square(cell, "via2", x, y, 0.2)
            square(cell, "met2", x, y, 0.37, 0.3)
            square(cell, "met3", x, y, 0.33 if narrow else 0.5, 0.5)
        else:
            square(cell, "via3", x, y, 0.2)
            square(cell, "met3", x, y, 0.5)
            square(cell, "met4", x, y, 0.5)


# devices

def mos(kind, w, l, nf):
    """MOS with nf vertical fingers; its gates join in a poly bar on the channel side
    (below for a PMOS, above for an NMOS) that ends in one contact right of the diffusion."""
    name = f"{kind}_{w:g}_{l:g}_{nf}".replace(".", "p")
    if name in cells:
        return cells[name]
    cell = gdstk.Cell(name)
    width = snap(w / nf)
    length = nf * l + (nf + 1) * SD
    rect(cell, "diff", 0, 0, length, width)

    below = kind == "p"
    bar = (-0.45, -0.25) if below else (width + 0.25, width + 0.45)
    for finger in range(nf):
        x = SD + finger * (l + SD)
        rect(cell, "poly", x, -0.45 if below else -0.13, x + l, width + 0.13 if below else width + 0.45)
    gate_x = length + 0.415
    gate_y = sum(bar) / 2
    rect(cell, "poly", SD, bar[0], gate_x, bar[1])
    square(cell, "poly", gate_x, gate_y, 0.33)
    square(cell, "licon", gate_x, gate_y, 0.17)
    square(cell, "npc", gate_x, gate_y, 0.37)
    square(cell, "li", gate_x, gate_y, 0.33)
    square(cell, "mcon", gate_x, gate_y, 0.17)
    square(cell, "met1", gate_x, gate_y, 0.32)

    columns = []
    for strip in range(nf + 1):
        x = SD / 2 + strip * (l + SD)
        columns.append(x)
        contact_strip(cell, x, 0, width)
    if kind == "nl":
        rect(cell, "lvtn", -0.18, -0.18, length + 0.18, width + 0.18)
    cells[name] = (cell, dict(columns=columns, gate=(gate_x, gate_y), length=length, width=width))
    return cells[name]


def contact_strip(cell, x, y0, y1):
    count = max(1, int((y1 - y0 - 0.16 + 0.17) / 0.34 + 1e-6))
    start = y0 + (y1 - y0 - (count * 0.34 - 0.17)) / 2
    for k in range(count):
        square(cell, "licon", x, start + k * 0.34 + 0.085, 0.17)
    li = (start - 0.08, start + count * 0.34 - 0.17 + 0.08)
    count = max(1, int((y1 - y0 - 0.1 + 0.19) / 0.36 + 1e-6))
    start = y0 + (y1 - y0 - (count * 0.36 - 0.19)) / 2
    for k in range(count):
        square(cell, "mcon", x, start + k * 0.36 + 0.085, 0.17)
    rect(cell, "li", x - 0.085, min(li[0], start), x + 0.085, max(li[1], start + count * 0.36 - 0.19))
    rect(cell, "met1", x - 0.13, start - 0.06, x + 0.13, start + count * 0.36 - 0.19 + 0.06)


def resistor(length=0.51):
    """High-po 0.35 um poly resistor lying along x, with its heads at x = +-(length / 2 + 1).
    Its 0.19 x 2.0 contacts are the only licon size the kit allows on a poly resistor."""
    # Magic reads the body as the marker less 0.08 um at each end and wants 0.35 um of it,
    # so it flags any body under 0.51 um, the kit's own 0.5 um PCell included. The schematic
    # draws xrz at 0.51 um for that reason.
    name = f"res_high_po_{length:g}".replace(".", "p")
    if name in cells:
        return cells[name]
    cell = gdstk.Cell(name)
    end = length / 2 + 2.08
    rect(cell, "poly", -end, -0.175, end, 0.175)
    rect(cell, "polyres", -length / 2, -0.175, length / 2, 0.175)
    rect(cell, "rpm", -end - 0.2, -0.635, end + 0.2, 0.635)
    rect(cell, "psdm", -end - 0.2, -0.635, end + 0.2, 0.635)
    rect(cell, "npc", -end - 0.095, -0.27, end + 0.095, 0.27)
    for side in (-1, 1):
        rect(cell, "licon", side * length / 2, -0.095, side * (length / 2 + 2.0), 0.095)
        rect(cell, "li", side * (length / 2 - 0.08), -0.175, side * end, 0.175)
        for k in range(6):
            square(cell, "mcon", side * (length / 2 + 0.095 + k * 0.36), 0, 0.17)
        rect(cell, "met1", side * (length / 2 - 0.055), -0.125, side * (end - 0.03), 0.125)
    cells[name] = (cell, dict(heads=(-length / 2 - 1.0, length / 2 + 1.0), half=end + 0.2))
    return cells[name]


def tap(cell, x0, x1, y, implant):
    """Substrate or well tap strip under a 0.5 um met1 rail centred on y."""
    rect(cell, "met1", x0, y - 0.25, x1, y + 0.25)
    rect(cell, "tap", x0, y - 0.22, x1, y + 0.22)
    rect(cell, implant, x0 - 0.125, y - 0.345, x1 + 0.125, y + 0.345)
    rect(cell, "li", x0, y - 0.125, x1, y + 0.125)
    x = x0 + 0.3
    while x < x1 - 0.2:
        square(cell, "licon", x, y, 0.17)
        square(cell, "mcon", x, y, 0.17)
        x += 0.6


def mim(side):
    """MIM of side x side um: met3 bottom plate, capm, met4 top plate on a via3 grid."""
    name = f"mim_{side:g}".replace(".", "p")
    if name in cells:
        return cells[name]
    cell = gdstk.Cell(name)
    rect(cell, "capm", 0, 0, side, side)
    rect(cell, "met3", -0.2, -0.2, side + 0.2, side + 0.2)
    rect(cell, "met4", 0.195, 0.195, side - 0.195, side - 0.195)
    count = int((side - 0.8) / 0.4) + 1
    start = (side - (count * 0.4 - 0.2)) / 2
    for i in range(count):
        for j in range(count):
            square(cell, "via3", start + i * 0.4 + 0.1, start + j * 0.4 + 0.1, 0.2)
    cells[name] = (cell, dict(side=side))
    return cells[name]


# rows of devices

class Stripe:
    """A PMOS row under its supply rail, a channel of met2 tracks, and an NMOS row over
    the substrate rail. PMOS terminals drop to the tracks in met1, NMOS terminals rise in
    met3, so the two never meet. Nets that join other stripes extend their track to the
    given x, where the caller lands a via stack."""

    def __init__(self, name, prow, nrow, prail, nrail, span, rows=(), hp=None, hn=None,
                 exits=None, drops=None, least_rows=0, share=False, track=TRACK, local=()):
        self.cell = gdstk.Cell(name)
        self.track = track
        self.local = set(local)
        self.columns = {"p": [], "n": []}
        self.prail, self.nrail = prail, nrail
        self.m3 = []
        pdevs = self.place(prow)
        ndevs = self.place(nrow)
        self.end = max([d["x"] + (d["length"] / 2 if d["kind"] == "r" else d["length"] + 0.6) for d in pdevs + ndevs]
                       + [0.0])
        self.span = (span[0], span[1] if span[1] is not None else self.end + 1.5)
        self.hp = hp or max([d["width"] for d in pdevs] + [0.42])
        self.hn = hn or max([d["width"] for d in ndevs] + [0.42])

        # Nets with PMOS terminals only take the rows nearest the PMOS, then come the given
        # rows, then the rest with the most PMOS-heavy first, so columns stay short.
        weight = {}
        for devices, sign, rail in ((pdevs, 1, prail), (ndevs, -1, nrail)):
            for device in devices:
                for net in device["nets"] + [device["g"]]:
                    if net != rail and net not in self.local:
                        weight.setdefault(net, [0, 0])[sign < 0] += 1
        given = [tuple([r] if isinstance(r, str) else r) for r in rows]
        listed = {n for r in given for n in r}
        rest = sorted((n for n in weight if n not in listed),
                      key=lambda n: (weight[n][1] - weight[n][0]) / sum(weight[n]))
        if share:
            self.rows = self.shared(pdevs + ndevs, given, rest, exits or {}, drops or {}, weight)
        else:
            self.rows = [(n,) for n in rest if not weight[n][1]] + given + [(n,) for n in rest if weight[n][1]]
        self.rows += [()] * (least_rows - len(self.rows))
        count = len(self.rows)

        self.yn = 1.3
        self.ytrack = {}
        for index, row in enumerate(self.rows):
            for net in row:
                self.ytrack[net] = self.yn + self.hn + 1.1 + (count - 1 - index) * PITCH
        self.ypt = self.yn + self.hn + 1.1 + (count - 1) * PITCH + 0.6 + self.hp + 0.7
        self.top = self.ypt + 1.45
        self.reach = {net: [] for net in self.ytrack}
        for net, xs in (exits or {}).items():
            self.reach[net] += list(xs)

        self.draw_rails()
        self.draw(pdevs, "p")
        self.draw(ndevs, "n")
        self.draw_straps()
        for net, x in (drops or {}).items():
            self.reach[net].append(x)
            rail = self.ypt + 0.95 if net == prail else 0.25
            rect(self.cell, "met1", x - 0.13, self.ytrack[net], x + 0.13, rail)
            via(self.cell, x, self.ytrack[net], 1, 2)

    @staticmethod
    def shared(devices, given, rest, exits, drops, weight):
        """Rows where nets whose spans lie 1 um apart share a track, PMOS-heavy nets highest."""
        span = {}
        for device in devices:
            xs = [device["x"] + c for c in device.get("columns", [])] + [device["x"] + device.get("gate", (0,))[0]]
            for x, net in zip(xs, device["nets"] + [device["g"]]):
                span.setdefault(net, []).append(x)
        for net, xs in list(exits.items()) + [(n, [x]) for n, x in drops.items()]:
            span.setdefault(net, []).extend(xs)
        rows = [list(r) for r in given]
        order = [n for n in rest if not weight[n][1]] + [n for n in rest if weight[n][1]]
        for net in order:
            for row in rows:
                if all(min(span[net]) > max(span[o]) + 1 or max(span[net]) < min(span[o]) - 1 for o in row):
                    row.append(net)
                    break
            else:
                rows.append([net])
        return [tuple(r) for r in rows]

    def place(self, row):
        devices, x = [], 0.0
        for item in row:
            if isinstance(item, (int, float)):
                if item < x - 0.6:
                    raise ValueError(f"a device placed at x={item:.2f} would overlap the one before")
                x = item
                continue
            if item[0] == "r":
                cell, info = resistor()
                devices.append(dict(kind="r", cell=cell, x=x + info["half"], nets=[item[1], item[2]], g=item[1],
                                    width=0.35, length=2 * info["half"], heads=info["heads"]))
                x += 2 * info["half"] + 1.0
                continue
            kind, w, l, nf, drain, gate, source = item
            cell, info = mos(kind, w, l, nf)
            nets = [source if k % 2 == 0 else drain for k in range(nf + 1)]
            devices.append(dict(kind=kind, cell=cell, x=x, nets=nets, g=gate, **info))
            x += info["length"] + 0.58 + 0.6
        return devices

    def draw_rails(self):
        x0, x1 = self.span
        tap(self.cell, x0, x1, 0.25, "psdm")
        tap(self.cell, x0, x1, self.ypt + 0.95, "nsdm")
        rect(self.cell, "nwell", x0 - 0.2, self.ypt - self.hp - 0.75, x1 + 0.2, self.ypt + 1.45)

    def draw(self, devices, side):
        if not devices:
            return
        first = devices[0]["x"] - (devices[0]["length"] / 2 if devices[0]["kind"] == "r" else 0)
        last = max(d["x"] + (d["length"] if d["kind"] != "r" else d["length"] / 2) for d in devices)
        if side == "p":
            rect(self.cell, "psdm", first - 0.125, self.ypt - self.hp - 0.125, last + 0.125, self.ypt + 0.125)
        elif any(d["kind"] != "r" for d in devices):
            mos_devices = [d for d in devices if d["kind"] != "r"]
            for d in mos_devices:
                rect(self.cell, "nsdm", d["x"] - 0.125, self.yn - 0.125, d["x"] + d["length"] + 0.125,
                     self.yn + self.hn + 0.125)
        for device in devices:
            if device["kind"] == "r":
                self.draw_resistor(device)
            else:
                self.draw_mos(device, side)

    def draw_mos(self, device, side):
        x0 = device["x"]
        width = device["width"]
        y0 = self.ypt - width if side == "p" else self.yn
        self.cell.add(gdstk.Reference(device["cell"], (snap(x0), snap(y0))))
        gx, gy = device["gate"]
        terminals = [(x0 + c, net, False) for c, net in zip(device["columns"], device["nets"])]
        terminals.append((x0 + gx, device["g"], True))
        for x, net, is_gate in terminals:
            if not is_gate:
                self.columns[side].append((x, net, y0, width))
            if net in self.local:
                continue
            if side == "p":
                if net == self.prail:
                    rect(self.cell, "met1", x - 0.13, y0 + (gy if is_gate else 0.1), x + 0.13, self.ypt + 0.95)
                else:
                    y = self.ytrack[net]
                    column = min(0.13, self.track / 2)
                    rect(self.cell, "met1", x - column, y, x + column, y0 + (gy if is_gate else width - 0.1))
                    via(self.cell, x, y, 1, 2)
                    self.reach[net].append(x)
            else:
                if net == self.nrail:
                    rect(self.cell, "met1", x - 0.13, 0.25, x + 0.13, y0 + (gy if is_gate else width - 0.1))
                    continue
                ystack = y0 + (gy if is_gate else width)
                if not is_gate:
                    rect(self.cell, "met1", x - 0.13, y0 + 0.1, x + 0.13, ystack + 0.17)
                self.rise(x, ystack, net)

    def draw_straps(self):
        """Series nodes in self.local join their columns by a met1 strap along the row's outer
        edge (the NMOS bottom, the PMOS top), where only rail columns would cross it."""
        for side, columns in self.columns.items():
            for net in self.local:
                mine = [c for c in columns if c[1] == net]
                if not mine:
                    continue
                x0, x1 = min(c[0] for c in mine), max(c[0] for c in mine)
                if any(x0 < x < x1 and other != net for x, other, _, _ in columns):
                    raise ValueError(f"a column lies inside the {net} strap")
                _, _, y0, width = mine[0]
                y = y0 + 0.1 if side == "n" else y0 + width - 0.36
                rect(self.cell, "met1", x0 - 0.13, y, x1 + 0.13, y + 0.26)

    def rise(self, x, ystack, net):
        y = self.ytrack[net]
        via(self.cell, x, ystack, 1, 3, narrow=True)
        rect(self.cell, "met3", x - 0.165, ystack, x + 0.165, y)
        via(self.cell, x, y, 2, 3, narrow=True)
        self.reach[net].append(x)
        self.m3.append((x, ystack, y, net))

    def draw_resistor(self, device):
        y = self.yn + 0.635
        self.cell.add(gdstk.Reference(device["cell"], (snap(device["x"]), snap(y))))
        for head, net in zip(device["heads"], device["nets"]):
            self.rise(device["x"] + head, y, net)

    def draw_tracks(self):
        for net, xs in self.reach.items():
            if not xs:
                continue
            y = self.ytrack[net]
            rect(self.cell, "met2", min(xs) - 0.25, y - self.track / 2, max(xs) + 0.25, y + self.track / 2)

    def free(self, x, y, net):
        """True where a met3 landing pad at (x, y) keeps clear of all met3 but its own net's column there."""
        for cx, y0, y1, other in self.m3:
            if abs(cx - x) < 0.75 and min(y0, y1) - 0.6 < y < max(y0, y1) + 0.6:
                if other != net or abs(cx - x) > 0.001:
                    return False
        return True


# detector

def aligned(groups, x):
    """PMOS and NMOS lists of each group end at one x, toward the inner end, so a stage's
    tracks stay short and the nets that leave there are shortest."""
    prow, nrow = [], []
    for pgroup, ngroup in groups:
        lengths = [sum(mos(*device[:4])[1]["length"] + 1.18 for device in group) for group in (pgroup, ngroup)]
        for row, group, length in ((prow, pgroup, lengths[0]), (nrow, ngroup, lengths[1])):
            row += [x + max(lengths) - length] + group
        x += max(lengths)
    return prow, nrow, x


def detector_half():
    """One side of the detector with local names: in, en, own (u1), other (d1), out (up),
    outb (upb). The core (input, delay and the three stages) lies over the pump drives, and
    both end at the inner side, where the centre takes u1, d1 and the drives."""
    p, n, nl = "p", "n", "nl"
    # Stage 1, whose gates take the other side's output, sits next to stage 3 at the inner
    # end, so u1 reaches its own stage 1, the drives below and the other side in a few um.
    core = [
        ([(p, 0.84, 0.15, 1, "nin", "in", "vddd"), (p, 0.84, 0.15, 1, "nin", "en", "vddd"),
          (p, 1.26, 0.15, 1, "in1", "nin", "vddd")],
         [(n, 0.84, 0.15, 1, "gx", "in", "nin"), (n, 0.84, 0.15, 1, "vss", "en", "gx"),
          (n, 0.64, 0.15, 1, "in1", "nin", "vss")]),
        ([(p, 0.84, 0.15, 1, "dlyb", "in1", "vddd"), (p, 0.84, 0.15, 1, "dly", "dlyb", "vddd")],
         [(n, 0.42, 0.5, 1, "dlyb", "in1", "vss"), (n, 0.42, 0.15, 1, "dly", "dlyb", "vss")]),
        ([(p, 0.42, 0.15, 1, "b", "en", "vddd"), (p, 1.5, 0.15, 1, "b", "a", "vddd")],
         [(nl, 1, 0.15, 1, "bx", "in1", "vss"), (nl, 1, 0.15, 1, "b", "a", "bx")]),
        ([(p, 0.72, 0.15, 1, "a", "in1", "pcx"), (p, 0.72, 0.15, 1, "a", "dly", "pcx"),
          (p, 1.44, 0.15, 1, "pcx", "other", "vddd")],
         [(nl, 0.84, 0.15, 1, "ax", "other", "a"), (nl, 0.84, 0.15, 1, "vss", "own", "ax")]),
        ([(p, 2.6, 0.15, 2, "own", "b", "vddd")], [(nl, 1.3, 0.15, 1, "own", "b", "vss")]),
    ]
    drive = [
        ([(p, 6, 0.15, 4, "out", "o1t", "vddd"), (p, 1.54, 0.15, 1, "o1t", "vss", "o1b")],
         [(n, 3, 0.15, 2, "out", "o1t", "vss"), (n, 1.54, 0.15, 1, "o1t", "vddd", "o1b")]),
        ([(p, 4.62, 0.15, 3, "outb", "o1c", "vddd"), (p, 3.9, 0.15, 3, "o1c", "o1b", "vddd")],
         [(n, 3, 0.15, 2, "outb", "o1c", "vss"), (n, 1.5, 0.15, 1, "o1c", "o1b", "vss")]),
        ([(p, 5.2, 0.15, 4, "o1b", "own", "vddd")], [(n, 1.9, 0.15, 2, "o1b", "own", "vss")]),
    ]
    prow, nrow, end = aligned(core, 2.6)
    length = aligned(drive, 0)[2]
    width = snap(max(end, length + 2.6) + 1.0)

    # The buffer sits at the inner end, its NMOS gate in line with the stage-3 NMOS drain,
    # where u1 drops to the drives.
    stage3, buffer = mos(*core[-1][1][0][:4])[1], mos(*drive[-1][1][0][:4])[1]
    x = end - 1.18 - stage3["length"] + stage3["columns"][1]
    drive_p, drive_n, _ = aligned(drive, x - (length - 1.18 - buffer["length"] + buffer["gate"][0]))
    lower = Stripe("pfd_drive", drive_p, drive_n, "vddd", "vss", (0, width), rows=["own", "out", "outb"],
                   exits={"own": [x], "out": [width], "outb": [width]},
                   drops={"vss": snap(end), "vddd": snap(end + 0.6)}, share=True, track=FINE_TRACK)
    upper = Stripe("pfd_core", prow, nrow, "vddd", "vss", (0, width), rows=["own", "other", "en"],
                   exits={"in": [0.3], "en": [0.3, width], "own": [x, width], "other": [width]}, share=True,
                   track=FINE_TRACK, local=["gx", "ax", "bx"])
    cell = gdstk.Cell("pfd_half")
    rise = lower.top + 0.6
    cell.add(gdstk.Reference(lower.cell), gdstk.Reference(upper.cell, (0, rise)))
    for stripe in (lower, upper):
        if not stripe.free(x, stripe.ytrack["own"], "own"):
            raise ValueError("the u1 drop meets met3")
    for stripe in (lower, upper):
        stripe.reach["own"].append(x)
        via(stripe.cell, x, stripe.ytrack["own"], 2, 4)
    rect(cell, "met4", x - 0.15, lower.ytrack["own"], x + 0.15, rise + upper.ytrack["own"])

    # both stripes' rails joined at the outer end
    for x, y_lower, y_upper in ((0.9, 0.25, rise + 0.25), (1.7, lower.ypt + 0.95, rise + upper.ypt + 0.95)):
        via(cell, x, y_lower, 1, 4)
        via(cell, x, y_upper, 1, 4)
        rect(cell, "met4", x - 0.2, y_lower, x + 0.2, y_upper)
    return dict(cell=cell, lower=lower, upper=upper, rise=rise, width=width)


def detector_centre(half, width):
    """Between the halves: the dummy gates on up, upb, dn and dnb, the landings of those four
    lines, and the crossing of u1 and d1. Each output row carries the up line on its left and
    the dn line on its right, so the four lines are mirror images about the centre."""
    # The NMOS dummy gates sit under the up and upb landings, so the met3 of one never passes
    # the other's landing. The dn and dnb landings mirror them; PMOS gates rise in met1.
    x_up = 0.5 + 1.565
    x_upb = x_up + 2.33
    land = {"up": x_up, "upb": x_upb, "dn": width - x_up, "dnb": width - x_upb}
    nrow = [0.5, ("n", 1.4, 0.15, 1, "vss", "up", "vss"), ("n", 1.4, 0.15, 1, "vss", "upb", "vss")]
    prow = [land["dnb"] - 2.215, ("p", 2.8, 0.15, 2, "vddd", "dnb", "vddd"), ("p", 2.8, 0.15, 2, "vddd", "dn", "vddd")]
    names = {"out": ("up", "dn"), "outb": ("upb", "dnb"), "own": ("u1L", "d1R"), "en": ("loop_en",),
             "other": ("d1L", "u1R")}
    lower_half, upper_half = half["lower"], half["upper"]
    lower = Stripe("pfd_centre_drive", prow, nrow, "vddd", "vss", (0, width),
                   rows=[sum((names.get(net, ()) for net in row if net != "own"), ()) for row in lower_half.rows],
                   hp=lower_half.hp, hn=lower_half.hn, least_rows=len(lower_half.rows), track=FINE_TRACK,
                   exits={"up": [0, x_up], "upb": [0, x_upb], "dn": [land["dn"], width], "dnb": [land["dnb"], width]})
    # The u1 and d1 rows lie side by side, so the met4 stacks stand 0.8 um outside the met3
    # ones to keep their met3 pads clear of the met3 runs.
    cross_left, cross_right = 1.0, width - 1.0
    outer_left, outer_right = cross_left - 0.8, cross_right + 0.8
    upper = Stripe("pfd_centre_core", [], [], "vddd", "vss", (0, width),
                   rows=[sum((names.get(net, ()) for net in row), ()) for row in upper_half.rows],
                   hp=upper_half.hp, hn=upper_half.hn, least_rows=len(upper_half.rows), track=FINE_TRACK,
                   exits={"u1L": [0, cross_left], "d1L": [0, outer_left], "u1R": [cross_right, width],
                          "d1R": [outer_right, width], "loop_en": [0, width]})
    for net, x in land.items():
        via(lower.cell, x, lower.ytrack[net], 2, 4)

    # u1 crosses in met3 and d1 in met4, mirror paths apart from the layer
    cell, y_own, y_other = upper.cell, upper.ytrack["u1L"], upper.ytrack["d1L"]
    middle = width / 2
    via(cell, cross_left, y_own, 2, 3)
    via(cell, cross_right, y_other, 2, 3)
    for x0, y0, x1, y1 in ((cross_left, y_own, middle, y_own), (middle, y_own, middle, y_other),
                           (middle, y_other, cross_right, y_other)):
        rect(cell, "met3", x0 - 0.15, y0 - 0.15, x1 + 0.15, y1 + 0.15)
    via(cell, outer_left, y_other, 2, 4)
    via(cell, outer_right, y_own, 2, 4)
    for x0, y0, x1, y1 in ((outer_left, y_other, middle, y_other), (middle, y_other, middle, y_own),
                           (middle, y_own, outer_right, y_own)):
        rect(cell, "met4", x0 - 0.15, y0 - 0.15, x1 + 0.15, y1 + 0.15)

    cell = gdstk.Cell("pfd_centre")
    cell.add(gdstk.Reference(lower.cell), gdstk.Reference(upper.cell, (0, half["rise"])))
    return dict(cell=cell, lower=lower, upper=upper), land


# pump

def sinks(gates):
    """Class-A sinks of the dummy buffer, one per pump unit and two fixed."""
    return [("n", 10, 1, 2, "dummy", gate, "vss") for gate in gates]


def pump_stripes(switch_x):
    """The pump in four stripes: switches and dummy buffer, source and sink units,
    enables and group gates, and the bias mirrors."""
    p, n = "p", "n"
    x_up, x_upb, x_dnb, x_dn = switch_x
    buffer_p = [2.0, (p, 1, 0.15, 1, "bo1", "bdio", "vdda"), (p, 1, 0.15, 1, "bdio", "bdio", "vdda"),
                (p, 20, 0.15, 4, "dummy", "bo1", "vdda"),
                x_up - 3.0, (p, 8, 0.15, 2, "dummy", "up", "pc"), (p, 8, 0.15, 2, "vp", "upb", "pc")]
    # The dn switch gate sits at the dn landing, so its met3 stays clear of the dnb landing.
    buffer_n = [1.0] + sinks(["nbias", "nbias", "ng0", "ng1", "ng2", "ng2"]) + [
        x_dn - 1.565, (n, 4, 0.15, 1, "vp", "dn", "nc"), (n, 4, 0.15, 1, "dummy", "dnb", "nc"),
        (n, 10, 0.3, 2, "bo1", "vp", "btail"), (n, 10, 0.3, 2, "bdio", "dummy", "btail"),
        (n, 4, 1, 1, "btail", "nbias", "vss"), ("r", "bo1", "bz")]
    switches = dict(prow=buffer_p, nrow=buffer_n, rows=["up", "upb", "dn", "dnb", "vp", "pc", "nc", "dummy", "nbias",
                                                        "ng0", "ng1", "ng2", "bz"])

    # Each sink unit lies under its source unit, drawn by the same two device calls, and the
    # groups sit symmetric about the middle (3 and 2 on both sides, 0 and 1 at the centre).
    order = (3, 2, 3, 0, 1, 3, 2, 3)
    units_p, units_n = [1.0], [1.0]
    for slot, k in enumerate(order):
        x = 1.0 + slot * 8.6
        units_p += [x, (p, 20, 1, 2, f"ps{k}", f"pg{k}", "vdda"), (p, 20, 0.5, 2, "pc", "pcas", f"ps{k}")]
        units_n += [x, (n, 10, 1, 2, f"ns{k}", f"ng{k}", "vss"), (n, 10, 0.5, 2, "nc", "ncas", f"ns{k}")]
    units = dict(prow=units_p, nrow=units_n,
                 rows=["pc", "nc", "pcas", "ncas"] + [f"pg{k}" for k in range(4)] + [f"ng{k}" for k in range(4)])

    logic_p, logic_n = [1.0, (p, 1, 0.15, 1, "enb", "en", "vdda")], [1.0, (n, 0.5, 0.15, 1, "enb", "en", "vss")]
    for k, code in ((1, "icp0"), (2, "icp1"), (3, "icp2")):
        logic_p += [(p, 1, 0.15, 1, f"en{k}b", "en", "vdda"), (p, 1, 0.15, 1, f"en{k}b", code, "vdda"),
                    (p, 1, 0.15, 1, f"en{k}", f"en{k}b", "vdda")]
        logic_n += [(n, 1, 0.15, 1, f"en{k}b", "en", f"nand{k}"), (n, 1, 0.15, 1, f"nand{k}", code, "vss"),
                    (n, 0.5, 0.15, 1, f"en{k}", f"en{k}b", "vss")]
    for k in range(4):
        on, off = ("en", "enb") if k == 0 else (f"en{k}", f"en{k}b")
        logic_p += [(p, 0.42, 1, 1, "ib_cp", off, f"pg{k}"), (p, 0.5, 0.15, 1, f"pg{k}", on, "vdda"),
                    (p, 0.42, 1, 1, "nbias", off, f"ng{k}")]
        logic_n += [(n, 0.42, 1, 1, "ib_cp", on, f"pg{k}"), (n, 0.42, 1, 1, "nbias", on, f"ng{k}"),
                    (n, 0.5, 0.15, 1, f"ng{k}", off, "vss")]
    logic = dict(prow=logic_p, nrow=logic_n,
                 rows=["en", "ib_cp", "nbias"] + [f"pg{k}" for k in range(4)] + [f"ng{k}" for k in range(4)]
                 + ["icp0", "icp1", "icp2"])

    bias_p = [1.0, (p, 20, 1, 2, "pref", "ib_cp", "vdda"), (p, 20, 0.5, 2, "ib_cp", "pcas", "pref"),
              (p, 20, 1, 2, "pnr", "ib_cp", "vdda"), (p, 20, 0.5, 2, "nbias", "pcas", "pnr"),
              (p, 20, 1, 2, "pnc", "ib_cp", "vdda"), (p, 20, 0.5, 2, "ncas", "pcas", "pnc"),
              (p, 3, 0.5, 1, "pcas", "pcas", "vdda"), (p, 0.42, 1, 1, "susense", "ib_cp", "pcas"),
              (p, 0.84, 0.15, 1, "pcas", "en", "vdda")]
    bias_n = [1.0, (n, 10, 0.5, 2, "nbias", "ncas", "nref"), (n, 10, 1, 2, "nref", "nbias", "vss"),
              (n, 1, 0.5, 1, "ncas", "ncas", "vss"), (n, 10, 1, 2, "npc", "nbias", "vss"),
              (n, 10, 0.5, 2, "pcas", "ncas", "npc"), (n, 0.42, 1, 1, "susense", "nbias", "vss"),
              (n, 1, 0.5, 1, "pcas", "susense", "sukick"), (n, 0.42, 0.5, 1, "sukick", "en", "vss")
              ] + sinks(["ng3"] * 4)
    bias = dict(prow=bias_p, nrow=bias_n, rows=["ib_cp", "nbias", "pcas", "ncas", "en", "ng3", "dummy"])
    return dict(switches=switches, units=units, logic=logic, bias=bias)


# assembly

class Top:
    def __init__(self):
        self.cell = gdstk.Cell("kaurel_pfdcp")
        self.spines = []
        self.placed = {}

    def put(self, name, stripe, x, y):
        self.cell.add(gdstk.Reference(stripe.cell, (x, y)))
        self.placed[name] = (stripe, x, y)

    def spine(self, net, x, names, top=None):
        """A met4 line at x from stripe to stripe, landing on the net's track in each."""
        ys = []
        for name in names:
            stripe, ox, oy = self.placed[name]
            local = x - ox
            y = stripe.ytrack[net]
            if not stripe.free(local, y, net):
                raise ValueError(f"{net} landing at x={x:.2f} in {name} meets met3")
            ys.append(oy + y)
        if top is not None:
            ys.append(top)
        self.add_spine(net, x, min(ys), max(ys))
        for name in names:
            stripe, ox, oy = self.placed[name]
            stripe.reach[net].append(x - ox)
            via(stripe.cell, x - ox, stripe.ytrack[net], 2, 4)
        return x

    def add_spine(self, net, x, y0, y1):
        for other, oy0, oy1 in self.spines:
            if abs(other - x) < 0.8 and oy0 < y1 + 1.0 and y0 < oy1 + 1.0:
                raise ValueError(f"{net} spine at x={x:.2f} meets another")
        self.spines.append((x, y0, y1))
        rect(self.cell, "met4", x - 0.2, y0 - 0.25, x + 0.2, y1 + 0.25)

    def find_spine(self, net, names, start):
        """The spine at the first x from start, in 0.2 um steps, where it fits."""
        for step in range(400):
            try:
                return self.spine(net, snap(start + 0.2 * step), names)
            except ValueError:
                pass
        raise ValueError(f"no room for the {net} spine")

    def label(self, net, layer, x, y):
        square(self.cell, layer, x, y, 0.3)
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LAYERS[layer][0], texttype=LABEL_TYPE))


def build():
    half = detector_half()
    half_width = half["width"]
    centre_width = 12.0
    centre, land = detector_centre(half, centre_width)
    top = Top()
    pfd_width = 2 * half_width + centre_width
    switch_x = [half_width + land[k] for k in ("up", "upb", "dnb", "dn")]
    plan = pump_stripes(switch_x)

    # pump stripes share one width, so the supplies and the capacitors line up on the right
    names = ("bias", "logic", "units", "switches")
    exits = {"logic": {net: [-2.5] for net in ("en", "ib_cp", "icp0", "icp1", "icp2")}}
    right = max(Stripe(n, plan[n]["prow"], plan[n]["nrow"], "vdda", "vss", (-3.0, None)).span[1] for n in names)
    stripes = {}
    for name in names:
        spec = plan[name]
        stripes[name] = Stripe(name, spec["prow"], spec["nrow"], "vdda", "vss", (-3.0, right), rows=spec["rows"],
                               exits=exits.get(name))
    y = 0.0
    for name in names:
        top.put(name, stripes[name], 0.0, y)
        y += stripes[name].top + 0.6
    pfd_y = y

    # The dn half is the up half mirrored about the centre, so the two sides match by
    # construction and only the centre's u1/d1 crossing differs between them.
    top.cell.add(gdstk.Reference(half["cell"], (0, pfd_y)),
                 gdstk.Reference(centre["cell"], (half_width, pfd_y)),
                 gdstk.Reference(half["cell"], (pfd_width, pfd_y), rotation=3.141592653589793, x_reflection=True))
    switch_y = top.placed["switches"][2]
    via(top.cell, 0.9, switch_y + 0.25, 1, 4)
    top.add_spine("vss", 0.9, switch_y + 0.25, pfd_y + 0.25)

    # up, upb, dn and dnb drop straight from the centre to the switches, at mirror x
    for net, x in zip(("up", "upb", "dnb", "dn"), switch_x):
        top.spine(net, x, ["switches"], top=pfd_y + centre["lower"].ytrack[net])

    # supplies on the right, where every rail reaches
    for net, x, rail in (("vss", right - 0.8, "n"), ("vdda", right - 1.8, "p")):
        ys = []
        for name in names:
            stripe, ox, oy = top.placed[name]
            if rail == "p" and stripe.prail != net:
                continue
            ys.append(oy + (0.25 if rail == "n" else stripe.ypt + 0.95))
            via(top.cell, x, ys[-1], 1, 4)
        top.add_spine(net, x, min(ys), max(ys))

    # nets between pump stripes
    links = [("pc", ["units", "switches"], 40), ("nc", ["units", "switches"], 40),
             ("pcas", ["bias", "units"], 10), ("ncas", ["bias", "units"], 10),
             ("ib_cp", ["bias", "logic"], 2), ("en", ["bias", "logic"], 2),
             ("nbias", ["bias", "logic", "switches"], 2), ("dummy", ["bias", "switches"], 30)]
    links += [(f"pg{k}", ["logic", "units"], 2) for k in range(4)]
    links += [(f"ng{k}", ["logic", "units", "switches"], 2) for k in range(3)]
    links += [("ng3", ["bias", "logic", "units"], 2)]
    for net, where, start in links:
        top.find_spine(net, where, start)

    capacitors(top, stripes, right)

    # ports
    upper = pfd_y + half["rise"]
    in_y = upper + half["upper"].ytrack["in"]
    top.label("ref", "met2", 0.3, in_y)
    top.label("fb", "met2", pfd_width - 0.3, in_y)
    top.label("loop_en", "met2", 0.3, upper + half["upper"].ytrack["en"])
    top.label("up", "met2", half_width + 0.3, pfd_y + centre["lower"].ytrack["up"])
    top.label("dn", "met2", half_width + centre_width - 0.3, pfd_y + centre["lower"].ytrack["dn"])
    top.label("vddd", "met1", 3.0, upper + half["upper"].ypt + 0.95)
    top.label("vss", "met1", -2.0, 0.25)
    bias = stripes["bias"]
    top.label("vdda", "met1", -2.0, bias.ypt + 0.95)
    logic_y = top.placed["logic"][2]
    for net in ("en", "ib_cp", "icp0", "icp1", "icp2"):
        top.label(net, "met2", -2.5, logic_y + stripes["logic"].ytrack[net])
    switches = stripes["switches"]
    top.label("vp", "met2", switch_x[1] - 1.5, switch_y + switches.ytrack["vp"])
    # vcm only passes through the pump, so it gets a lone labelled piece
    top.label("vcm", "met2", -2.5, switch_y + switches.ytrack["vp"])
    return top, list(stripes.values()) + [half["lower"], half["upper"], centre["lower"], centre["upper"]]


def capacitors(top, stripes, right):
    """The four MIMs stacked right of the pump. Each plate is reached by a met4 (top) or met3
    (bottom) line that rises from its net's track or rail at its own x in the gap; the upper
    capacitors take the outer lines, so no line into a plate crosses another's riser."""
    plan = [
        # side, top plate (stripe, net), bottom plate (stripe, net)
        (7, ("switches", "bz"), ("switches", "dummy")),
        (12.2, ("switches", "dummy"), ("switches", "vss")),
        (32, ("logic", "ib_cp"), ("logic", "vdda")),
        (32, ("bias", "nbias"), ("bias", "vss")),
    ]
    # risers 0.9 um apart, and 1.2 um from the nearest bottom plate (capm.2b)
    x_mim = right + 1.5 + 0.9 * 2 * len(plan) + 1.3
    y0 = 0.4
    for slot, (side, plate_top, plate_bottom) in enumerate(reversed(plan)):
        cell, info = mim(side)
        top.cell.add(gdstk.Reference(cell, (snap(x_mim), snap(y0))))
        for (name, net), layer, y_plate, x in ((plate_top, "met4", y0 + side / 2, right + 1.5 + 1.8 * slot),
                                               (plate_bottom, "met3", y0 + 1, right + 2.4 + 1.8 * slot)):
            stripe, ox, oy = top.placed[name]
            if net in (stripe.prail, stripe.nrail):
                y = oy + (0.25 if net == stripe.nrail else stripe.ypt + 0.95)
                rect(top.cell, "met1", right - 0.5, y - 0.25, x + 0.2, y + 0.25)
                lower = 1
            else:
                y = oy + stripe.ytrack[net]
                stripe.reach[net].append(x - ox)
                lower = 2
            via(top.cell, x, y, lower, 4 if layer == "met4" else 3)
            path(top.cell, layer, [(x, y), (x, y_plate), (x_mim + 1.0, y_plate)], 0.5)
        y0 += side + 1.6


def path(cell, layer, points, width):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(cell, layer, min(x0, x1) - width / 2, min(y0, y1) - width / 2, max(x0, x1) + width / 2,
             max(y0, y1) + width / 2)


def main(path_out):
    top, stripes = build()
    library = gdstk.Library("kaurel", unit=1e-6, precision=1e-9)
    for stripe in stripes:
        stripe.draw_tracks()
        stripe.cell.flatten()
    library.add(top.cell, *top.cell.dependencies(True))
    pathlib.Path(path_out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path_out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/kaurel_pfdcp.gds")
