"""Draw bgr_core: pnp array, core resistors and input chopper, with klayout.db."""

import argparse
import os
from pathlib import Path

import klayout.db as db

PNP_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/sky130_fd_pr__pnp_05v5_W3p40L3p40.gds"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "res": (66, 13), "lvtn": (125, 44), "boundary": (235, 4),
}
LABELS = {"met2": (69, 5), "met3": (70, 5)}

# pnp array: 2:45 with Q3, dummies around
PNP_PITCH = 6.44          # collector rings touching; 6.7 fails difftap.3
PNP_CELL = 6.7
ARRAY = [                 # bottom row first; point-symmetric about the centre
    "2 2 2 2 2 2 2",
    "2 2 2 2 2 2 2",
    "2 2 2 3 2 2 2",
    "2 2 1 2 1 2 2",
    "2 2 2 3 2 2 2",
    "2 2 2 2 2 2 2",
    "2 2 2 2 2 2 2",
]
EMITTER_NET = {"1": "EA", "2": "E2", "3": "E3"}
EMITTER_TRACKS = {"EA": (2.0, 2.6), "E2": (3.05, 3.65), "E3": (4.1, 4.7)}   # met2, inside the emitter's met1
EMITTER_COLLECTORS = {"EA": 20.44, "E2": 26.74, "E3": 37.24}                # met3, over the array
TRACK_CENTRE = {net: (low + high) / 2 for net, (low, high) in EMITTER_TRACKS.items()}

# res_high_po w 1.41
RES_W = 1.41
RES_PITCH = 1.71
RES_HEAD = 2.08
R_U = 18.0
RS_L = 76.4
RB_L = 56.41

# Bus below the blocks: met2 tracks, top first, each only as long as its drops need.
# The phases sit below VDD, away from the amplifier's inputs. Full-length tracks with PI1 beside INN
# coupled 11 fF and put 5.8 mV between the chopped and the static Vref at tt.
BUS = ["VSS", "EA", "E2", "E3", "OBOT", "EB", "EAS", "INP", "INN", "VDD", "PI1", "PI1B", "PI2", "PI2B"]
BUS_TOP = -2.0
BUS_PITCH = 1.4
BUS_WIDTH = 0.6
PORTS = ["VDD", "VSS", "EA", "EB", "OBOT", "INP", "INN", "PI1", "PI1B", "PI2", "PI2B"]
# Inner nets that benches probe. Labelled, they keep their names in an extraction that LVS cannot
# match, as under a planted layout fault.
PROBED = ["E2", "EAS"]


def nm(value):
    """um to database units, on the 5 nm grid."""
    units = int(round(value * 1000))
    if units % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return units


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("bgr_core")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.label_index = {name: self.layout.layer(*pair) for name, pair in LABELS.items()}
        self.drops = []          # (net, x, y_from): met3 down to the bus

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.top.shapes(self.label_index[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    # Vias, each with its own pads
    def mcon(self, x, y):
        self.square("li1", x, y, 0.165)
        self.square("mcon", x, y, 0.085)
        self.square("met1", x, y, 0.165)

    def via1(self, x, y):
        self.square("met1", x, y, 0.165)
        self.square("via1", x, y, 0.075)
        self.square("met2", x, y, 0.165)

    def via2(self, x, y):
        self.square("met2", x, y, 0.2)
        self.square("via2", x, y, 0.1)
        self.square("met3", x, y, 0.2)

    def drop(self, net, x, y, start="met1"):
        """From a point on li1 or met1 down to the net's bus track on met3."""
        if start == "li1":
            self.mcon(x, y)
        self.via1(x, y)
        self.via2(x, y)
        self.drops.append((net, x, y))

    def licon_row(self, x1, x2, y, pitch=0.5):
        """Licons 0.17 along a tap, centred between x1 and x2."""
        count = int((x2 - x1 - 0.17) // pitch) + 1
        start = (x1 + x2) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            x = round((start + index * pitch) * 200) / 200
            self.square("licon", x, y, 0.085)

    def tap_strip(self, kind, x1, x2, y):
        """A 0.5 um ptap or ntap from x1 to x2, centred on y, with li1 over its licons."""
        self.box("tap", x1, y - 0.25, x2, y + 0.25)
        self.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.375, x2 + 0.125, y + 0.375)
        self.box("li1", x1, y - 0.17, x2, y + 0.17)
        self.licon_row(x1, x2, y)

    def guard_ring(self, x1, y1, x2, y2):
        """A 0.5 um ptap ring just outside the box, with li1 over its licons."""
        for low, high, y in ((x1 - 0.5, x2 + 0.5, y1 - 0.25), (x1 - 0.5, x2 + 0.5, y2 + 0.25)):
            self.tap_strip("p", low, high, y)
        for x in (x1 - 0.25, x2 + 0.25):
            self.box("tap", x - 0.25, y1, x + 0.25, y2)
            self.box("psdm", x - 0.375, y1, x + 0.375, y2)
            self.box("li1", x - 0.17, y1 - 0.25, x + 0.17, y2 + 0.25)
            for index in range(int((y2 - y1 - 0.5) // 0.5)):
                self.square("licon", x, y1 + 0.5 + index * 0.5, 0.085)

    def bus(self):
        for row, net in enumerate(BUS):
            y = BUS_TOP - row * BUS_PITCH
            places = [x for name, x, _ in self.drops if name == net]
            if not places:
                raise ValueError(f"net {net} has no drop to the bus")
            left, right = min(places) - 1.5, max(places) + 0.5
            self.box("met2", left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2)
            if net in PORTS or net in PROBED:
                self.label("met2", net, left + 0.5, y)
        for net, x, y in self.drops:
            track = BUS_TOP - BUS.index(net) * BUS_PITCH
            self.box("met3", x - 0.15, track, x + 0.15, y)
            self.via2(x, track)


# pnp array
def draw_pnp_array(drawing, x0, y0):
    pnp_layout = db.Layout()
    pnp_layout.read(str(PNP_GDS))
    pnp = drawing.layout.create_cell(PNP)
    pnp.copy_tree(pnp_layout.cell(PNP))

    rows, columns = len(ARRAY) + 2, len(ARRAY[0].split()) + 2
    for row in range(rows):
        for column in range(columns):
            x, y = x0 + column * PNP_PITCH, y0 + row * PNP_PITCH
            drawing.top.insert(db.CellInstArray(pnp.cell_index(), db.Trans(nm(x), nm(y))))
            inner = 0 < row < rows - 1 and 0 < column < columns - 1
            kind = ARRAY[row - 1].split()[column - 1] if inner else None

            # base to collector on li1, and a dummy's emitter too
            drawing.box("li1", x + 0.5, y + 3.1, x + (1.1 if kind else 1.7), y + 3.6)

            if kind:
                for offset in (2.5, 3.35, 4.2):
                    drawing.via1(x + offset, y + TRACK_CENTRE[EMITTER_NET[kind]])

    # emitter tracks and collectors
    width = (columns - 1) * PNP_PITCH + PNP_CELL
    for row in range(1, rows - 1):
        for net, (low, high) in EMITTER_TRACKS.items():
            drawing.box("met2", x0, y0 + row * PNP_PITCH + low, x0 + width, y0 + row * PNP_PITCH + high)
    for net, x in EMITTER_COLLECTORS.items():
        top = y0 + (rows - 2) * PNP_PITCH + TRACK_CENTRE[net]
        for row in range(1, rows - 1):
            if net in (EMITTER_NET[kind] for kind in ARRAY[row - 1].split()):
                drawing.via2(x0 + x, y0 + row * PNP_PITCH + TRACK_CENTRE[net])
        drawing.box("met3", x0 + x - 0.2, y0, x0 + x + 0.2, top)
        drawing.drops.append((net, x0 + x, y0))

    # substrate: the collector rings of the bottom row
    for column in range(0, columns, 2):
        drawing.drop("VSS", x0 + column * PNP_PITCH + 3.35, y0 + 0.38, start="li1")
    return width


# Resistors
def draw_resistor(drawing, x, y, length):
    """One res_high_po unit, body from y to y + length; implants come with its group."""
    drawing.box("poly", x, y - RES_HEAD, x + RES_W, y + length + RES_HEAD)
    drawing.box("res", x, y, x + RES_W, y + length)
    for end in ("bottom", "top"):
        centre, middle = head(x, y, length, end)
        if end == "bottom":
            slot, li_low, li_high = (y - 2.0, y), y - RES_HEAD, y + 0.08
        else:
            slot, li_low, li_high = (y + length, y + length + 2.0), y + length - 0.08, y + length + RES_HEAD
        for offset in (-0.45, 0.26):
            drawing.box("licon", centre + offset, slot[0], centre + offset + 0.19, slot[1])
        drawing.box("li1", x, li_low, x + RES_W, li_high)
        for column in range(4):
            for row in range(6):
                drawing.square("mcon", x + 0.165 + column * 0.36, middle - 0.9 + row * 0.36, 0.085)
        drawing.box("met1", x + 0.05, middle - 1.05, x + 1.36, middle + 1.055)


def head(x, y, length, end):
    """Centre of a unit's head."""
    return (x + RES_W / 2, y - 1.04 if end == "bottom" else y + length + 1.04)


def draw_resistor_group(drawing, x0, y0, strips, chains, ends, dummies):
    """strips: lengths from left; chains: lists of strip indices in series, each starting at its bottom;
    ends: {(strip, end): net}; dummies: strips whose heads go to VSS."""
    positions = [x0 + index * RES_PITCH for index in range(len(strips))]
    for x, length in zip(positions, strips):
        draw_resistor(drawing, x, y0, length)
    low, high, right = y0 - RES_HEAD, y0 + max(strips) + RES_HEAD, positions[-1] + RES_W
    for layer, grow in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        drawing.box(layer, x0 - grow, low - grow, right + grow, high + grow)
    drawing.guard_ring(x0 - 1.2, low - 1.2, right + 1.2, high + 1.2)

    def centre(strip, end):
        return head(positions[strip], y0, strips[strip], end)

    # series links: met1 between neighbours, met2 over the others
    for chain in chains:
        end = "bottom"
        for here, there in zip(chain, chain[1:]):
            end = "top" if end == "bottom" else "bottom"
            (x1, y1), (x2, _) = centre(here, end), centre(there, end)
            if abs(there - here) == 1:
                drawing.box("met1", min(x1, x2), y1 - 0.5, max(x1, x2), y1 + 0.5)
                continue

            # Jumpers run 0.6 um outboard of the heads' centres, because an end drop on a head
            # they pass sits on the centre line and would short to them.
            y = y1 - 0.6 if end == "bottom" else y1 + 0.6
            drawing.via1(x1, y)
            drawing.via1(x2, y)
            drawing.box("met2", min(x1, x2), y - 0.165, max(x1, x2), y + 0.165)

    # ends: bottom heads drop beside the centre line, top heads beside the other edge
    for (strip, end), net in ends.items():
        x, y = centre(strip, end)
        drawing.drop(net, x - 0.4 if end == "bottom" else x + 0.4, y)

    for strip in dummies:
        (x, low), (_, high) = centre(strip, "bottom"), centre(strip, "top")
        drawing.box("met1", x - 0.655, low, x + 0.655, high)
        drawing.drop("VSS", x - 0.4, low)
    return right - x0


def group_a():
    """R1 (3) in the middle of R2 (36), a dummy at each end: strips 0 to 40."""
    r1 = [19, 20, 21]
    r2 = [index for index in range(1, 40) if index not in r1]
    strips = [R_U] * 41
    chains = [r1, r2]
    ends = {(19, "bottom"): "EB", (21, "top"): "E2", (1, "bottom"): "OBOT", (39, "bottom"): "E3"}
    return strips, chains, ends, [0, 40]


def group_b():
    """Balancing resistor beside Rs (30), a dummy at each end: strips 0 to 32."""
    strips = [RS_L, RB_L] + [RS_L] * 31
    rs = list(range(2, 32))
    ends = {(2, "bottom"): "E3", (31, "bottom"): "VSS", (1, "bottom"): "EAS", (1, "top"): "EA"}
    return strips, [rs], ends, [0, 32]


# Input chopper
def draw_transistor(drawing, x, y, kind):
    """A w 1 lvt device, gate centred on x, diffusion from y to y + 1; returns (source, drain, gate pad) points."""
    gate = 0.15 if kind == "n" else 0.35
    half = gate / 2 + 0.29
    drawing.box("diff", x - half, y, x + half, y + 1.0)
    drawing.box("nsdm" if kind == "n" else "psdm", x - half - 0.125, y - 0.125, x + half + 0.125, y + 1.125)
    drawing.box("lvtn", x - gate / 2 - 0.18, y - 0.18, x + gate / 2 + 0.18, y + 1.18)

    # gate pad below an nfet, above a pfet
    pad = y - 0.445 if kind == "n" else y + 1.445
    drawing.box("poly", x - gate / 2, y - 0.13 if kind == "p" else pad, x + gate / 2, y + 1.13 if kind == "n" else pad)
    drawing.box("poly", x - 0.175, pad - 0.175, x + 0.175, pad + 0.175)
    drawing.square("licon", x, pad, 0.085)
    drawing.square("npc", x, pad, 0.185)
    drawing.box("li1", x - 0.165, pad - 0.2, x + 0.165, pad + 0.2)
    drawing.square("mcon", x, pad, 0.085)
    drawing.box("met1", x - 0.16, pad - 0.2, x + 0.16, pad + 0.2)

    points = []
    for side in (-1, 1):
        inner = gate / 2 + 0.06
        left, right = sorted((x + side * inner, x + side * (inner + 0.17)))
        for low in (0.17, 0.66):
            drawing.box("licon", left, y + low, right, y + low + 0.17)
        drawing.box("li1", left, y + 0.09, right, y + 0.91)
        drawing.box("mcon", left, y + 0.415, right, y + 0.585)
        points.append(((left + right) / 2, y + 0.5))
    return points[0], points[1], (x, pad)


SWITCHES = [              # drain, source, nfet gate, pfet gate; mirrored about the middle
    ("EB", "INP", "PI1", "PI1B"),
    ("EB", "INN", "PI2", "PI2B"),
    ("EAS", "INN", "PI1", "PI1B"),
    ("EAS", "INP", "PI2", "PI2B"),
]
SWITCH_PITCH = 4.2


def draw_chopper(drawing, x0, y0):
    width = SWITCH_PITCH * len(SWITCHES) + 1.8
    nfet_y, pfet_y = y0 + 2.0, y0 + 6.0
    for index, (drain, source, gate_n, gate_p) in enumerate(SWITCHES):
        x = x0 + 3.0 + index * SWITCH_PITCH
        side = 1 if index < len(SWITCHES) / 2 else -1       # drain to the right on the left half
        n_first, n_second, n_gate = draw_transistor(drawing, x, nfet_y, "n")
        p_first, p_second, p_gate = draw_transistor(drawing, x, pfet_y, "p")
        n_source, n_drain = (n_first, n_second) if side == 1 else (n_second, n_first)
        p_source, p_drain = (p_first, p_second) if side == 1 else (p_second, p_first)

        # source and drain straps from nfet to pfet
        for (nx, ny), (px, py), net, towards in ((n_source, p_source, source, -side), (n_drain, p_drain, drain, side)):
            drawing.box("met1", min(nx, px) - 0.115, ny - 0.145, max(nx, px) + 0.115, py + 0.145)
            drop_x = x + towards * 0.7
            drawing.box("met1", min(drop_x, nx), y0 + 4.035, max(drop_x, nx), y0 + 4.365)
            drawing.drop(net, drop_x, y0 + 4.2)

        # gates out sideways on met1
        for (gx, gy), net, towards in ((n_gate, gate_n, -side), (p_gate, gate_p, side)):
            drop_x = x + towards * 1.4
            drawing.box("met1", min(drop_x, gx), gy - 0.165, max(drop_x, gx), gy + 0.165)
            drawing.drop(net, drop_x, gy)

    # pfet well and its tap to VDD, substrate tap below the nfets
    drawing.box("nwell", x0, pfet_y - 1.4, x0 + width, y0 + 10.0)
    drawing.tap_strip("n", x0 + 0.5, x0 + width - 0.5, y0 + 9.2)
    drawing.tap_strip("p", x0 + 0.5, x0 + width - 0.5, y0 + 0.6)
    drawing.drop("VDD", x0 + 0.8, y0 + 9.2, start="li1")
    drawing.drop("VSS", x0 + width - 0.8, y0 + 0.6, start="li1")
    drawing.guard_ring(x0 - 1.0, y0 - 0.5, x0 + width + 1.0, y0 + 11.0)
    return width


def draw():
    drawing = Drawing()
    x = 0.0
    x += draw_pnp_array(drawing, x, 0.0) + 5.0
    x += draw_chopper(drawing, x, 0.5) + 6.0
    x += draw_resistor_group(drawing, x, 4.5, *group_a()) + 6.0
    x += draw_resistor_group(drawing, x, 4.5, *group_b())
    drawing.bus()
    bounds = drawing.top.bbox()
    drawing.top.shapes(drawing.index["boundary"]).insert(bounds)
    return drawing.layout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="build/gds/bgr_core.gds")
    arguments = parser.parse_args()
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    draw().write(arguments.output)


if __name__ == "__main__":
    main()
