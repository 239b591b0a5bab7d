import sys

import klayout.db as db

from devices import Cell, Island, draw_tap, read_netlist, write_merged

# spacing in um
GAP = 0.6
RAIL = 2.0
EDGE = 0.5
TRACK_SPACE = 0.3
PIN = 1.2
# channel tracks wide enough for the rms current into the gates they feed, others 0.4 um
TRACK = {"stage3": 0.8, "LO": 1.2}


class Flipped(Cell):
    """a cell seen mirrored about y = axis"""

    def __init__(self, base, axis):
        self.base, self.axis = base, axis

    def box(self, layer, x1, y1, x2, y2):
        self.base.box(layer, x1, 2 * self.axis - y1, x2, 2 * self.axis - y2)


def ports(path):
    for line in open(path):
        f = line.split()
        if f and f[0].lower() == ".subckt":
            return f[2:]
    raise ValueError(f"{path} has no .subckt line")


def chain(devs, start, end):
    """inverter stages from start to end as (input, output, nmos, pmos)"""
    stages = []
    net = start
    seen = {start}
    used = set()
    while net != end:
        pair = {}
        for name, (nodes, model, _) in devs.items():
            if nodes[1] == net:
                pair.setdefault("pfet" if "pfet" in model else "nfet", []).append(name)
        if sorted(pair) != ["nfet", "pfet"] or any(len(v) != 1 for v in pair.values()):
            raise ValueError(f"{net} does not drive exactly one inverter")
        nmos, pmos = pair["nfet"][0], pair["pfet"][0]
        out = devs[nmos][0][0]
        if devs[pmos][0][0] != out:
            raise ValueError(f"the inverter on {net} has no common output")
        if out in seen:
            raise ValueError(f"the chain loops back to {out}")
        stages.append((net, out, nmos, pmos))
        seen.add(out)
        used.update((nmos, pmos))
        net = out
    if used != set(devs):
        raise ValueError("not in the chain: " + " ".join(sorted(set(devs) - used)))
    return stages


def island(dev):
    nodes, model, pr = dev
    drain, gate, source, _ = nodes
    nf = int(pr.get("nf", 1))
    cols = [source if i % 2 == 0 else drain for i in range(nf + 1)]
    return Island(model, pr["w"] / nf, pr["l"], cols, [gate] * nf, {source})


def vias(c, layer, size, pitch, x1, y1, x2, y2):
    """an array of cuts centred in a box"""
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-9) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-9) + 1)
    ox = (x1 + x2 - (nx - 1) * pitch) / 2
    oy = (y1 + y2 - (ny - 1) * pitch) / 2
    for i in range(nx):
        for j in range(ny):
            c.sq(layer, ox + i * pitch, oy + j * pitch, size)


def wire(c, isl, x0, y0, rail, tracks, drain, gate):
    """columns and gate stubs to the rail above and the tracks below, in the island's own frame"""
    # gate bar past its end contacts, which are wider than a 0.15 um finger
    ends = (x0 + 0.29 + isl.l / 2, x0 + isl.width - 0.29 - isl.l / 2)
    c.box("poly", ends[0] - 0.135, y0 - 0.55, ends[1] + 0.135, y0 - 0.22)

    # a gate stub at every other source column, in step with the island's own
    sources = [i for i, net in enumerate(isl.cols) if net != drain]
    own = min(sources, key=lambda i: abs(i - len(isl.gates) / 2))

    for i, net in enumerate(isl.cols):
        x = x0 + i * isl.p + 0.145
        if net == drain:
            yc, w = tracks[drain]
            c.box("m1", x - 0.13, y0, x + 0.13, yc - w / 2 - 0.02)
            vias(c, "via1", 0.15, 0.32, x - 0.075, yc - w / 2 + 0.06, x + 0.075, yc + w / 2 - 0.06)
            continue

        # sources rise on m2 from a few m1 pads, so that m1 beside each drain is short
        rows = int((isl.w - 0.37) / 0.36 + 1e-9) + 1
        first = y0 + (isl.w - (rows - 1) * 0.36 - 0.17) / 2
        pads = [first + k * 0.36 + 0.085 for k in range(min(1, rows - 1), rows, 3)]
        c.box("strip", x - 0.13, y0, x + 0.13, y0 + isl.w)
        for y in pads:
            c.box("pad", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
            c.sq("via1", x, y, 0.15)
        c.box("m2", x - 0.13, pads[0] - 0.18, x + 0.13, rail + 0.1)

        if (i - own) % 4:
            continue
        yc, w = tracks[gate]
        c.box("li", x - 0.165, y0 - 0.47, x + 0.165, y0 - 0.30)
        c.box("mcon", x - 0.085, y0 - 0.47, x + 0.085, y0 - 0.30)
        c.box("m1", x - 0.13, y0 - 0.24, x + 0.13, min(y0 - 0.53, yc - w / 2 - 0.02))
        vias(c, "via1", 0.15, 0.32, x - 0.075, yc - w / 2 + 0.06, x + 0.075, yc + w / 2 - 0.06)


def build(netlist, out):
    devs = read_netlist(netlist)
    names = ports(netlist)
    start, end, vdd, vss = names
    stages = chain(devs, start, end)
    nets = [start] + [s[1] for s in stages]
    width = {n: TRACK.get(n, 0.4) for n in nets}
    plan = [(island(devs[n]), island(devs[p])) for _, _, n, p in stages]

    # channel tracks from the nmos side
    rows = [max(width[n] for n in nets[k::2]) for k in (1, 0)]
    y_n = 0.0
    lower = y_n + 0.5 + rows[0] / 2
    upper = lower + rows[0] / 2 + TRACK_SPACE + rows[1] / 2
    y_p = max(upper + rows[1] / 2 + 0.5, y_n + 1.6)
    level = {n: (upper if k % 2 == 0 else lower) for k, n in enumerate(nets)}
    tracks = {n: (level[n], width[n]) for n in nets}

    # rails and taps outside the tallest island of each type
    top_n = max(n.w for n, _ in plan)
    top_p = max(p.w for _, p in plan)
    vdd_rail = (y_p + top_p + 0.25, y_p + top_p + 0.25 + RAIL)
    vss_rail = (y_n - top_n - 0.25 - RAIL, y_n - top_n - 0.25)

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("lo_driver")
    c = Cell(ly, top)
    c.idx.update(strip=ly.layer(), pad=ly.layer())
    flip = Flipped(c, y_n)
    mirrored = {n: (2 * y_n - y, w) for n, (y, w) in tracks.items()}

    # stages left to right from the input, each a pmos island over its nmos island
    # the nmos is drawn mirrored, so both gate bars face the channel between the rows,
    # and net k of the chain runs on track k % 2 from its drains to the next gates
    x = PIN + GAP
    spans = {n: [] for n in nets}
    for (net_in, net_out, _, _), (nmos, pmos) in zip(stages, plan):
        wide = max(nmos.width, pmos.width)
        pitch = 2 * pmos.p
        for isl, frame, y0, rail, trk in ((nmos, flip, y_n, 2 * y_n - vss_rail[1], mirrored),
                                          (pmos, c, y_p, vdd_rail[0], tracks)):
            x0 = x + round((wide - isl.width) / 2 / pitch) * pitch
            isl.draw(frame, x0, y0)
            wire(frame, isl, x0, y0, rail, trk, net_out, net_in)
            for i, net in enumerate(isl.cols):
                spans[net_out if net == net_out else net_in].append(x0 + i * isl.p + 0.145)
        x += wide + GAP
    right = x - GAP + EDGE + PIN
    spans[start].append(0.25)
    spans[end].append(right - 0.25)

    # channel tracks
    for net in nets:
        yc, w = tracks[net]
        a, b = min(spans[net]), max(spans[net])
        c.box("m2", a - 0.25, yc - w / 2, b + 0.25, yc + w / 2)

    # input and output pins on the channel's ends
    for net, x1, x2 in ((start, 0.0, PIN), (end, right - PIN, right)):
        yc, w = tracks[net]
        h = max(w, 0.8)
        c.box("m2", x1, yc - w / 2, x2, yc + w / 2)
        c.box("m3", x1, yc - h / 2, x2, yc + h / 2)
        vias(c, "via2", 0.2, 0.4, x1 + 0.1, yc - w / 2 + 0.05, x2 - 0.1, yc + w / 2 - 0.05)
        c.box("m3pin", x1, yc - h / 2, x2, yc + h / 2)
        c.text("m3pin", net, (x1 + x2) / 2, yc)
        c.text("m3txt", net, (x1 + x2) / 2, yc)

    # supply rails on m1 to m3, over their taps
    for net, (y1, y2), kind in ((vdd, vdd_rail, "pmos"), (vss, vss_rail, "nmos")):
        ty = (y1 + y2) / 2 - 0.205
        draw_tap(c, 0.3, right - 0.3, ty, kind)
        vias(c, "mcon", 0.17, 0.36, 0.9, ty + 0.12, right - 0.5, ty + 0.29)
        for layer in ("m1", "m2", "m3"):
            c.box(layer, 0.0, y1, right, y2)
        vias(c, "via1", 0.15, 0.32, 0.1, y1 + 0.1, right - 0.1, y2 - 0.1)
        vias(c, "via2", 0.2, 0.4, 0.1, y1 + 0.1, right - 0.1, y2 - 0.1)
        c.box("m3pin", 0.0, y1, PIN, y2)
        c.text("m3pin", net, PIN / 2, (y1 + y2) / 2)
        c.text("m3txt", net, PIN / 2, (y1 + y2) / 2)
    c.box("nwell", 0.0, y_p - 0.3, right, vdd_rail[1])

    # one implant over each device row, since islands stand closer than implant spacing
    first = PIN + GAP - 0.125
    c.box("psdm", first, y_p - 0.125, right - EDGE - PIN + 0.125, y_p + top_p + 0.125)
    c.box("nsdm", first, y_n + 0.125, right - EDGE - PIN + 0.125, y_n - top_n - 0.125)

    # source strips cleared of m1 and contacts but for their pads
    clear = db.Region(top.shapes(c.idx["strip"])) - db.Region(top.shapes(c.idx["pad"]))
    for layer in ("m1", "mcon"):
        kept = db.Region(top.shapes(c.idx[layer])) - clear
        top.shapes(c.idx[layer]).clear()
        top.shapes(c.idx[layer]).insert(kept)
    for layer in ("strip", "pad"):
        ly.delete_layer(c.idx.pop(layer))

    write_merged(ly, top, out)


if __name__ == "__main__":
    build(sys.argv[1], sys.argv[2])
