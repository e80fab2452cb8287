"""Draws the CML divide-by-2 of cells/div2.sp into build/layout/div2.gds.

Run with $PYTHON_EXE layout/div2.py [OUT.gds]. Coordinates are in um.
"""

import os
import sys

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", kit)
sys.path.insert(0, os.path.join(kit, "python"))
sys.path.insert(0, os.path.join(kit, "python", "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402,F401  (the kit's PCells import it)
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def layer(name):
    return ly.layer(*LAYERS[name])


def um(value):
    return int(round(value * 1000))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def via(cell, x, y, bottom, top):
    """A stack of single 0.19 um vias from metal `bottom` to metal `top` at (x, y)."""
    first, last = METALS.index(bottom), METALS.index(top)
    for level in range(first, last):
        box(cell, VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(first, last + 1):
        # pads of 0.4 um meet the metal area rule where a stack passes a level alone
        box(cell, METALS[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(cell, metal, name, x, y):
    number, _ = LAYERS[metal]
    cell.shapes(ly.layer(number, 25)).insert(db.Text(name, db.Trans(db.Vector(um(x), um(y)))))
    cell.shapes(ly.layer(number, 2)).insert(db.Box(um(x) - 100, um(y) - 100, um(x) + 100, um(y) + 100))


def pcell(cell, name, params, x, y, rotation=0, mirror=False):
    device = ly.create_cell(name, "SG13_dev", params)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(rotation, mirror, um(x), um(y))))
    return device


class Fingers:
    """One multi-finger nmos, its active centred on xc, bottom at y0.

    gates lists the gate net of each finger. Neighbouring fingers that share a
    drain carry the same net, so a pair is drawn as units of two fingers.
    """

    def __init__(self, cell, xc, y0, finger, length, gates):
        self.cell, self.y0, self.finger, self.length = cell, y0, finger, length
        self.gates = gates
        count = len(gates)
        self.pitch = length + 0.38
        width = count * self.pitch + 0.30
        self.x0 = xc - width / 2
        self.top = y0 + finger
        pcell(cell, "nmos", {"l": f"{length}u", "w": f"{finger * count:.3f}u", "ng": str(count)}, self.x0, y0)

    def stripe(self, region):
        return self.x0 + 0.15 + region * self.pitch

    def gate(self, index):
        return self.x0 + 0.34 + index * self.pitch, self.x0 + 0.34 + index * self.pitch + self.length

    def regions(self, kind):
        count = len(self.gates)
        return [r for r in range(count + 1) if (r % 2 == 0) == (kind == "source")]

    def drains_of(self, net):
        return [r for r in self.regions("drain") if self.gates[r - 1] == net]

    def track(self, regions, y, x1, x2, height=0.5, vias=1):
        """An M2 track from x1 to x2 at y, with vias down to the listed stripes."""
        box(self.cell, "Metal2", x1, y - height / 2, x2, y + height / 2)
        for region in regions:
            x = self.stripe(region)
            span = (vias - 1) * 0.41
            box(self.cell, "Metal1", x - 0.105, y - span / 2 - 0.145, x + 0.105, y + span / 2 + 0.145)
            for k in range(vias):
                vy = y - span / 2 + k * 0.41
                box(self.cell, "Via1", x - 0.095, vy - 0.095, x + 0.095, vy + 0.095)

    def strap(self, net, side, x1, x2):
        """Poly strap with contacts over the gates of net, above or below the active, and M1 on it."""
        picked = [i for i, g in enumerate(self.gates) if g == net]
        if side == "top":
            p1, p2 = self.top + 0.40, self.top + 0.72
            for i in picked:
                g1, g2 = self.gate(i)
                box(self.cell, "GatPoly", g1, self.top, g2, p2)
        else:
            p1, p2 = self.y0 - 0.72, self.y0 - 0.40
            for i in picked:
                g1, g2 = self.gate(i)
                box(self.cell, "GatPoly", g1, p1, g2, self.y0)
        left, right = self.gate(picked[0])[0], self.gate(picked[-1])[1]
        box(self.cell, "GatPoly", left, p1, right, p2)
        middle = (p1 + p2) / 2
        x = left + 0.07
        while x + 0.16 <= right - 0.07 + 1e-9:
            box(self.cell, "Cont", x, middle - 0.08, x + 0.16, middle + 0.08)
            x += 0.36
        box(self.cell, "Metal1", min(x1, left), middle - 0.13, max(x2, right), middle + 0.13)
        return middle


def tap_bar(cell, x1, y1, x2, y2):
    """A substrate tie, 0.78 um across, from the kit's ptap1."""
    if x2 - x1 >= y2 - y1:
        pcell(cell, "ptap1", {"w": "0.78u", "l": f"{x2 - x1:.2f}u"}, x2, y1, rotation=1)
    else:
        pcell(cell, "ptap1", {"w": "0.78u", "l": f"{y2 - y1:.2f}u"}, x1, y1)


def lane(cell, x, y1, y2):
    box(cell, "Metal3", x - 0.2, y1, x + 0.2, y2)


# one latch, centred on x = 0, drawn once and mirrored for the slave
# data lanes 2 um apart, since their coupling loads the latch outputs most
LANE = {"tail": 0.0, "track": -1.0, "hold": 1.0, "q_a": -2.0, "q_b": 2.0,
        "d_a": -4.0, "d_b": 4.0, "c_t": -5.6, "c_h": 5.6}
RING_IN = 7.2
RING_OUT = RING_IN + 0.78
TOP_RING = 34.3


def pair(cell, y0, finger, gates, track_ys, top, bottom):
    """A differential pair: M2 tracks for the sources and both drains, and each
    gate strap, given as (gate net, lane), taken to its lane."""
    device = Fingers(cell, 0.0, y0, finger, 0.13, gates)
    groups = (device.regions("source"), device.drains_of(gates[0]), device.drains_of(gates[2]))
    for regions, y in zip(groups, track_ys):
        device.track(regions, y, -2.3, 2.3, height=0.8, vias=2)
    for (net, lane_net), side in ((top, "top"), (bottom, "bottom")):
        x = LANE[lane_net]
        y = device.strap(net, side, min(x - 0.3, 0.0), max(x + 0.3, 0.0))
        via(cell, x, y, "Metal1", "Metal3")


def draw_latch():
    cell = ly.create_cell("div2_latch")

    # substrate ring
    tap_bar(cell, -RING_OUT, 0.0, RING_OUT, 0.78)
    tap_bar(cell, -RING_OUT, TOP_RING, RING_OUT, TOP_RING + 0.78)
    tap_bar(cell, -RING_OUT, 1.2, -RING_IN, TOP_RING - 0.42)
    tap_bar(cell, RING_IN, 1.2, RING_OUT, TOP_RING - 0.42)
    box(cell, "Metal1", -RING_OUT + 0.14, 0.14, -RING_IN - 0.14, TOP_RING + 0.64)
    box(cell, "Metal1", RING_IN + 0.14, 0.14, RING_OUT - 0.14, TOP_RING + 0.64)

    # tail, 120u in two rows of 15 fingers that share one gate strap
    tail_gates = ["ibias"] * 15
    lower = Fingers(cell, 0.0, 1.78, 4.0, 0.5, tail_gates)
    upper = Fingers(cell, 0.0, 6.90, 4.0, 0.5, tail_gates)
    edge = RING_IN + 0.6
    for row, vss_y, tail_y in ((lower, 2.78, 4.78), (upper, 9.90, 7.90)):
        row.track(row.regions("source"), vss_y, -edge, edge, height=0.8, vias=2)
        row.track(row.regions("drain"), tail_y, -6.75, 6.75, height=0.8, vias=2)
        for side in (-1, 1):
            x = side * (RING_IN + 0.39)
            for k in range(2):
                vy = vss_y - 0.205 + k * 0.41
                box(cell, "Via1", x - 0.095, vy - 0.095, x + 0.095, vy + 0.095)
    for i in range(15):
        g1, g2 = lower.gate(i)
        box(cell, "GatPoly", g1, lower.top, g2, upper.y0)
    box(cell, "GatPoly", lower.gate(0)[0], 6.18, lower.gate(14)[1], 6.50)
    x = lower.gate(0)[0] + 0.17
    while x + 0.16 <= lower.gate(14)[1] - 0.07:
        box(cell, "Cont", x, 6.26, x + 0.16, 6.42)
        x += 0.88
    box(cell, "Metal1", lower.gate(0)[0], 6.21, RING_IN - 0.25, 6.47)
    via(cell, RING_IN - 0.45, 6.34, "Metal1", "Metal2")
    box(cell, "Metal2", RING_IN - 0.65, 6.14, RING_OUT + 0.6, 6.54)

    # clock pair, track half left and hold half right
    clock = Fingers(cell, 0.0, 12.10, 2.0, 0.13, ["c_t", "c_t", "c_h", "c_h"])
    clock.track(clock.regions("source"), 12.55, -1.25, 1.25, height=0.5)
    clock.track(clock.drains_of("c_t"), 13.65, -1.25, -0.25, height=0.5)
    clock.track(clock.drains_of("c_h"), 13.65, 0.25, 1.25, height=0.5)
    top_strap = clock.strap("c_t", "top", LANE["c_t"] - 0.3, 0.0)
    bottom_strap = clock.strap("c_h", "bottom", 0.0, LANE["c_h"] + 0.3)
    via(cell, LANE["c_t"], top_strap, "Metal1", "Metal3")
    via(cell, LANE["c_h"], bottom_strap, "Metal1", "Metal3")

    # track pair, common centroid ABBA
    abba = ["d_a", "d_a", "d_b", "d_b", "d_b", "d_b", "d_a", "d_a"]
    pair(cell, 15.80, 5.0, abba, (16.55, 18.30, 20.05), top=("d_a", "d_a"), bottom=("d_b", "d_b"))

    # hold pair, cross-coupled, common centroid ABBA
    hold_gates = ["q_b", "q_b", "q_a", "q_a", "q_a", "q_a", "q_b", "q_b"]
    pair(cell, 22.50, 4.0, hold_gates, (23.20, 24.50, 25.80), top=("q_b", "q_b"), bottom=("q_a", "q_a"))

    # loads, 600 ohm each, mirrored about the axis
    load_y = 28.40
    for net, xc in (("q_a", -2.5), ("q_b", 2.5)):
        pcell(cell, "rppd", {"w": "2u", "l": "4.5u"}, xc - 1.0, load_y)
        via(cell, LANE[net], load_y - 0.28, "Metal1", "Metal3")
        via(cell, xc, load_y + 4.78, "Metal1", "Metal2")

    # lanes and their vias onto the M2 tracks
    lane(cell, LANE["tail"], 4.38, 12.95)
    for y in (4.78, 7.90, 12.55):
        via(cell, LANE["tail"], y, "Metal2", "Metal3")
    lane(cell, LANE["track"], 13.45, 16.95)
    via(cell, LANE["track"], 13.65, "Metal2", "Metal3")
    via(cell, LANE["track"], 16.55, "Metal2", "Metal3")
    lane(cell, LANE["hold"], 13.45, 23.60)
    via(cell, LANE["hold"], 13.65, "Metal2", "Metal3")
    via(cell, LANE["hold"], 23.20, "Metal2", "Metal3")
    for net, ys in (("q_a", (18.30, 24.50)), ("q_b", (20.05, 25.80))):
        for y in ys:
            via(cell, LANE[net], y, "Metal2", "Metal3")
    lane(cell, LANE["q_a"], 18.10, 34.20)
    lane(cell, LANE["q_b"], 19.85, 34.20)
    lane(cell, LANE["d_a"], 21.16, 34.20)
    lane(cell, LANE["d_b"], 15.04, 34.20)
    lane(cell, LANE["c_t"], -2.20, 14.86)
    lane(cell, LANE["c_h"], -2.20, 11.74)
    return cell


latch = draw_latch()
top = ly.create_cell("div2")
X = 10.0

# master on the left, slave mirrored on the right
top.insert(db.CellInstArray(latch.cell_index(), db.Trans(0, False, um(-X), 0)))
top.insert(db.CellInstArray(latch.cell_index(), db.Trans(2, True, um(X), 0)))


def at(side, net):
    """Global x of a latch lane: side -1 is the master, +1 the mirrored slave."""
    return side * X + (LANE[net] if side < 0 else -LANE[net])


# data tracks on M4, 1.3 um apart, each pair with its p and n in like places
data = (
    ("out_n", at(1, "q_a"), at(-1, "d_a"), 28.9),
    ("master_n", at(-1, "q_a"), at(1, "d_b"), 30.6),
    ("master_p", at(-1, "q_b"), at(1, "d_a"), 32.3),
    ("out_p", at(1, "q_b"), at(-1, "d_b"), 34.0),
)
for net, source, sink, y in data:
    box(top, "Metal4", min(source, sink) - 0.3, y - 0.2, max(source, sink) + 0.3, y + 0.2)
    via(top, source, y, "Metal3", "Metal4")
    via(top, sink, y, "Metal3", "Metal4")
label(top, "Metal4", "out_n", 0.0, 28.9)
label(top, "Metal4", "out_p", 0.0, 34.0)

# clock tracks on M4, one length each
clocks = (("clock_p", at(-1, "c_t"), at(1, "c_h"), -1.0), ("clock_n", at(-1, "c_h"), at(1, "c_t"), -2.0))
for _, left, right, y in clocks:
    box(top, "Metal4", min(left, right) - 0.3, y - 0.2, max(left, right) + 0.3, y + 0.2)
    via(top, left, y, "Metal3", "Metal4")
    via(top, right, y, "Metal3", "Metal4")

# supplies
box(top, "Metal2", -X - RING_OUT, 33.0, X + RING_OUT, 33.6)
label(top, "Metal2", "vdd", 0.0, 33.3)
box(top, "Metal1", -X + RING_IN, 0.14, X - RING_IN, 0.64)
label(top, "Metal1", "vss", 0.0, 0.39)

# mirror diode in the channel, on the tail strap
diode = Fingers(top, 0.0, 1.78, 4.0, 0.5, ["ibias"])
box(top, "GatPoly", diode.gate(0)[0], diode.top, diode.gate(0)[1], 6.50)
box(top, "Cont", -0.08, 6.26, 0.08, 6.42)
box(top, "Metal1", -0.25, 6.14, diode.stripe(1) + 0.08, 6.54)
box(top, "Metal1", diode.stripe(1) - 0.08, diode.top, diode.stripe(1) + 0.08, 6.47)
box(top, "Metal1", diode.stripe(0) - 0.08, 0.5, diode.stripe(0) + 0.08, diode.top)
box(top, "Metal2", -X + RING_IN - 0.65, 6.14, X - RING_IN + 0.65, 6.54)
via(top, 0.0, 6.34, "Metal1", "Metal2")
label(top, "Metal2", "ibias", -1.5, 6.34)

# coupling capacitors under the latches, top plate to the tank
for side, y in ((-1, -1.0), (1, -2.0)):
    xc = side * X
    pcell(top, "cmim", {"w": "6u", "l": "6u"}, xc - 3.0, -10.2)
    box(top, "Metal5", xc - 0.5, -3.6, xc + 0.5, -0.6)
    via(top, xc, y, "Metal4", "Metal5")
    label(top, "TopMetal1", "in_p" if side < 0 else "in_n", xc, -7.2)

# clock bias: rtop and rbottom on the axis, rbias_p and rbias_n mirrored
for side, y in ((-1, -1.0), (1, -2.0)):
    xc = side * 3.0
    pcell(top, "rppd", {"w": "0.5u", "l": "10u"}, xc - 0.25, -13.6)
    box(top, "Metal1", xc - 0.2, -3.6, xc + 0.2, y)
    via(top, xc, y, "Metal1", "Metal4")
    box(top, "Metal1", xc - 0.2, -14.0, xc + 0.2, -13.6)
box(top, "Metal2", -3.2, -14.2, 3.2, -13.8)
for xc in (-3.0, 3.0):
    via(top, xc, -14.0, "Metal1", "Metal2")
pcell(top, "rppd", {"w": "0.5u", "l": "3u"}, -0.25, -13.0)
via(top, 0.0, -13.28, "Metal1", "Metal2")
box(top, "Metal2", -0.2, -14.0, 0.2, -13.1)
via(top, 0.0, -9.72, "Metal1", "Metal3")
lane(top, 0.0, -9.9, 33.3)
via(top, 0.0, 33.3, "Metal2", "Metal3")
pcell(top, "rppd", {"w": "0.5u", "l": "30u"}, 15.0, -16.5, rotation=1)
via(top, -15.28, -16.25, "Metal1", "Metal2")
box(top, "Metal2", -15.48, -16.45, -15.08, -13.8)
box(top, "Metal2", -15.48, -14.2, -3.0, -13.8)
box(top, "Metal1", 15.13, -16.45, 16.8, -16.05)
via(top, 16.6, -16.25, "Metal1", "Metal3")
lane(top, 16.6, -16.45, 0.59)
via(top, 16.6, 0.39, "Metal1", "Metal3")

out = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "layout", "div2.gds")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
print(f"wrote {out}")
