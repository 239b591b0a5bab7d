import sys

import klayout.db as db

from devices import Cell, Island, draw_tap, read_netlist, write_merged

# one column per phase, so that the lo pins leave the bottom edge in phase order
# the top row holds the switches onto the positive baseband nets, the bottom row the negative
# ones, each row mirrored about the rf and lo channel between them
TOP = ["xs0p", "xs1p", "xs2n", "xs3n"]
BOTTOM = ["xs0n", "xs1n", "xs2p", "xs3p"]
PORTS = ["RFP", "RFN", "BBIP", "BBIN", "BBQP", "BBQN", "LO0", "LO1", "LO2", "LO3", "VSS"]

DUMMY_FINGERS = 2
GAP = 2.5
# channel centre to the facing island edge, to the rf tracks and to the crossing of the rf twist
EDGE = 4.1
RF_Y = 2.5
CROSS_Y = 1.25
# half spans of the rf and baseband twists
RF_TWIST = 2.0
BB_TWIST = 1.6
# baseband channel from the island edge: tap, near and far tracks, vss
TAP_UP = 0.5
NEAR_UP = 1.8
FAR_UP = 3.2
VSS_UP = 4.6
TRACK = 1.0
# the baseband pins sit this far from the middle of their two switches, clear of the lo lines
PIN_SHIFT = 1.3
LO_WIDTH = 0.8
LO_PIN = 1.4
SPINE_OUT = 2.0

VIAS = {"mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}


class Flip:
    """the bottom half, drawn in the top half's coordinates"""

    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.box(layer, x1, -y1, x2, -y2)

    def text(self, layer, s, x, y):
        self.cell.text(layer, s, x, -y)


def vias(c, layer, x, y, nx=1, ny=1):
    size, space = VIAS[layer]
    pitch = size + space
    for i in range(nx):
        for j in range(ny):
            vx = x + (i - (nx - 1) / 2) * pitch
            vy = y + (j - (ny - 1) / 2) * pitch
            c.box(layer, vx - size / 2, vy - size / 2, vx + size / 2, vy + size / 2)


def pin(c, net, x1, y1, x2, y2):
    c.box("m3", x1, y1, x2, y2)
    c.box("m3pin", x1, y1, x2, y2)
    c.text("m3pin", net, (x1 + x2) / 2, (y1 + y2) / 2)
    c.text("m3txt", net, (x1 + x2) / 2, (y1 + y2) / 2)


def terminals(devs, name):
    return devs[name][0]


def check(devs):
    placed = TOP + BOTTOM
    if sorted(devs) != sorted(placed):
        raise ValueError("the floorplan places " + " ".join(placed) + ", the netlist holds " + " ".join(sorted(devs)))
    sizes = {(devs[n][1], devs[n][2]["w"], devs[n][2]["l"], devs[n][2]["nf"]) for n in placed}
    if len(sizes) != 1:
        raise ValueError("the switches differ in size")
    for top, bottom in zip(TOP, BOTTOM):
        if terminals(devs, top)[1] != terminals(devs, bottom)[1]:
            raise ValueError(f"{top} and {bottom} share a column but not an lo line")
    for row in (TOP, BOTTOM):
        bb = [terminals(devs, n)[2] for n in row]
        if bb[0] != bb[2] or bb[1] != bb[3]:
            raise ValueError("a row must join its outer and inner switches in pairs on the baseband side")
    rf = [terminals(devs, n)[0] for n in TOP + BOTTOM]
    if len(set(rf[0:2] + rf[6:8])) != 1 or len(set(rf[2:6])) != 1 or rf[0] == rf[2]:
        raise ValueError("each rf net must take the left half of one row and the right half of the other")


def columns(devs):
    """left edges of the dummies and the switch islands"""
    pr = devs[TOP[0]][2]
    pitch = pr["l"] + 0.29
    width = pr["nf"] * pitch + 0.29
    dummy = DUMMY_FINGERS * pitch + 0.29
    x = dummy + GAP
    lefts = []
    for _ in TOP:
        lefts.append(x)
        x += width + GAP
    return lefts, width, dummy, x


def draw_half(c, devs, names, lefts, width, dummy, right):
    """one row of switches with its taps and baseband channel, islands facing the rf channel"""
    _, model, pr = devs[names[0]]
    finger = pr["w"] / pr["nf"]
    nf = int(pr["nf"])
    outer = EDGE + finger
    near, far, vss = outer + NEAR_UP, outer + FAR_UP, outer + VSS_UP
    xc = (lefts[1] + width + lefts[2]) / 2
    rf_stubs, bb_stubs, gates = [], [], []

    # switches, the drain with one diffusion fewer on the rf side
    for column, (name, x0) in enumerate(zip(names, lefts)):
        rf, lo, bb, _ = terminals(devs, name)
        cols = [bb if k % 2 == 0 else rf for k in range(nf + 1)]
        island = Island(model, finger, pr["l"], cols, [lo] * nf, {bb})
        for x, _, side, net, _ in island.draw(c, x0, EDGE):
            if net == lo:
                gates.append((x, lo))
            elif side == "bot":
                rf_stubs.append(x)
            else:
                bb_stubs.append((x, column))

        # a gate of 0.15 um is narrower than its contact, so the bar runs on past the end gates
        c.box("poly", x0 + 0.2, EDGE - 0.55, x0 + width - 0.2, EDGE - 0.22)

        # the whole gate bar strapped on metal 1, so the lo edge reaches every finger at once
        for k in range(1, nf):
            x = x0 + 0.145 + k * island.p
            c.box("mcon", x - 0.085, EDGE - 0.47, x + 0.085, EDGE - 0.30)
        c.box("m1", x0, EDGE - 0.53, x0 + width, EDGE - 0.24)

    # dummies at both row ends, so that every switch has the same neighbours
    ties = []
    for x0 in (0.0, right):
        island = Island(model, finger, pr["l"], ["VSS"] * (DUMMY_FINGERS + 1), ["tieL"] * DUMMY_FINGERS, {"VSS"})
        ties += [t[0] for t in island.draw(c, x0, EDGE) if t[2] == "top"]
        c.box("poly", x0 + 0.2, EDGE - 0.55, x0 + island.width - 0.2, EDGE - 0.22)

    # taps between the islands and the baseband channel, joined to vss at both ends
    start, end = -0.6, right + dummy + 0.6
    ty = outer + TAP_UP
    tx, _ = draw_tap(c, start, end, ty, "nmos")
    c.box("mcon", end - 0.385, ty + 0.12, end - 0.215, ty + 0.29)
    c.box("m1", end - 0.43, ty + 0.06, end - 0.17, ty + 0.35)
    for x in (tx, end - 0.3):
        c.box("m1", x - 0.13, ty + 0.06, x + 0.13, vss + 0.16)
        vias(c, "via1", x, vss)
    for x in ties:
        c.box("m1", x - 0.13, outer, x + 0.13, vss + 0.16)
        vias(c, "via1", x, vss)

    # rf stubs to their half of the track on metal 2, across the gate strap
    for x in rf_stubs:
        vias(c, "via1", x, EDGE + 0.16)
        c.box("m2", x - 0.13, EDGE + 0.32, x + 0.13, RF_Y)
    for k in (0, 2):
        c.box("m2", lefts[k], RF_Y - TRACK / 2, lefts[k + 1] + width, RF_Y + TRACK / 2)

    # lo from the gate strap to the middle of the channel
    for x, _ in gates:
        c.box("m1", x - 0.3, 0.0, x + 0.3, EDGE - 0.24)

    # baseband tracks, the outer switches on the near one and the inner switches on the far
    # one; the two nets change tracks at the middle, so each runs half its length on either
    for x, column in bb_stubs:
        y = near if column in (0, len(names) - 1) else far
        c.box("m1", x - 0.13, outer, x + 0.13, y + 0.16)
        vias(c, "via1", x, y)
    xl, xr = lefts[0], lefts[-1] + width
    half = TRACK / 2
    c.box("m2", xl, near - half, xc - BB_TWIST + 0.5, near + half)
    c.box("m2", xc + BB_TWIST - 0.5, far - half, xr, far + half)
    middle = (near + far) / 2
    vias(c, "via2", xc - BB_TWIST, near, 2, 2)
    vias(c, "via2", xc + BB_TWIST, far, 2, 2)
    c.box("m3", xc - BB_TWIST - 0.4, near - 0.4, xc - BB_TWIST + 0.4, middle + 0.4)
    c.box("m3", xc - BB_TWIST - 0.4, middle - 0.4, xc + BB_TWIST + 0.4, middle + 0.4)
    c.box("m3", xc + BB_TWIST - 0.4, middle - 0.4, xc + BB_TWIST + 0.4, far + 0.4)
    c.box("m2", xl, far - half, xc + half, far + half)
    c.box("m2", xc - half, near - half, xc + half, far + half)
    c.box("m2", xc - half, near - half, xr, near + half)

    # baseband pins beside the middle of each pair of switches
    for name, x in ((names[0], lefts[1] + width / 2 + PIN_SHIFT), (names[1], lefts[2] + width / 2 - PIN_SHIFT)):
        net = terminals(devs, name)[2]
        vias(c, "via2", x, near, 2, 2)
        pin(c, net, x - 0.4, near - 0.4, x + 0.4, near + 0.4)

    # vss track over the whole row
    c.box("m2", -SPINE_OUT - 0.5, vss - half, right + dummy + SPINE_OUT + 0.5, vss + half)
    for x in (-SPINE_OUT, right + dummy + SPINE_OUT):
        vias(c, "via2", x, vss, 2, 2)
    return gates, vss + half


def draw_channel(c, devs, lefts, width, gates, low):
    """rf feeds and twist, lo stacks and the lo lines down to the bottom edge"""
    xc = (lefts[1] + width + lefts[2]) / 2
    xl, xr = lefts[0], lefts[-1] + width
    feeds = [(lefts[0] + width + lefts[1]) / 2, (lefts[2] + width + lefts[3]) / 2]
    left_net = terminals(devs, TOP[0])[0]
    right_net = terminals(devs, TOP[2])[0]
    half = TRACK / 2

    # each half track is fed between its two switches, so both see the same rf line; the
    # metal 3 arms reach over both switches so that every lo line crosses the same rf metal
    for x, y in ((feeds[0], RF_Y), (feeds[0], -RF_Y), (feeds[1], RF_Y), (feeds[1], -RF_Y)):
        vias(c, "via2", x, y, 2, 2)
    c.box("m3", xl, RF_Y - half, xc + half, RF_Y + half)
    c.box("m3", xc - half, -RF_Y - half, xc + half, RF_Y + half)
    c.box("m3", xc - half, -RF_Y - half, xr, -RF_Y + half)
    pin(c, left_net, xc - half, -half, xc + half, half)

    # the other net crosses on metal 4, its pin at the middle of its crossing
    c.box("m3", xl, -RF_Y - half, xc - RF_TWIST + half, -RF_Y + half)
    c.box("m3", xc + RF_TWIST - half, RF_Y - half, xr, RF_Y + half)
    vias(c, "via3", xc - RF_TWIST, -RF_Y, 2, 2)
    vias(c, "via3", xc + RF_TWIST, RF_Y, 2, 2)
    c.box("m4", xc - RF_TWIST - half, -RF_Y - half, xc - RF_TWIST + half, CROSS_Y + half)
    c.box("m4", xc - RF_TWIST - half, CROSS_Y - half, xc + RF_TWIST + half, CROSS_Y + half)
    c.box("m4", xc + RF_TWIST - half, CROSS_Y - half, xc + RF_TWIST + half, RF_Y + half)
    vias(c, "via3", xc - CROSS_Y, CROSS_Y, 2, 2)
    pin(c, right_net, xc - CROSS_Y - 0.4, CROSS_Y - 0.4, xc - CROSS_Y + 0.4, CROSS_Y + 0.4)

    # lo stacks in the middle, lines on metal 4 over the island centres
    for x0, (xg, lo) in zip(lefts, gates):
        xs = x0 + width / 2
        vias(c, "via1", xg, 0.0, 1, 2)
        c.box("m2", xg - 0.3, -0.4, xs + 0.4, 0.4)
        vias(c, "via2", xs, 0.0, 1, 2)
        c.box("m3", xs - 0.4, -0.4, xs + 0.4, 0.4)
        vias(c, "via3", xs, 0.0, 1, 2)
        c.box("m4", xs - LO_WIDTH / 2, low - LO_PIN, xs + LO_WIDTH / 2, 0.4)
        vias(c, "via3", xs, low - LO_PIN / 2, 2, 2)
        pin(c, lo, xs - 0.5, low - LO_PIN, xs + 0.5, low)


def build(netlist, out):
    devs = read_netlist(netlist)
    check(devs)
    lefts, width, dummy, right = columns(devs)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("mixer")
    c = Cell(ly, top)
    gates, _ = draw_half(c, devs, TOP, lefts, width, dummy, right)
    _, edge = draw_half(Flip(c), devs, BOTTOM, lefts, width, dummy, right)
    draw_channel(c, devs, lefts, width, gates, -edge - 0.4)

    # vss spines at both sides join the two halves
    for x in (-SPINE_OUT, right + dummy + SPINE_OUT):
        c.box("m3", x - 0.5, -edge, x + 0.5, edge)
    pin(c, "VSS", -SPINE_OUT - 0.5, -1.0, -SPINE_OUT + 0.5, 1.0)

    write_merged(ly, top, out)


if __name__ == "__main__":
    build(sys.argv[1], sys.argv[2])
