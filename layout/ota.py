import sys

import klayout.db as db

from devices import Cell, Island, draw_res_row, draw_tap, read_netlist, um, write_merged

# device rows from the bottom, right of the capacitors
# a key NAME:K/N draws the K-th of N folds of a device's fingers
# pair: abba units of two fingers (baab in odd folds), shared tail, tail-tied dummies at both ends
# gff: a | bb | a, each half in the well of its own source
# loads: ab interdigitated islands (ba in odd folds), vss dummies at both ends
# a flipped row is drawn mirrored, so that its drains face the row below
# a capacitor in a device row stands at its right end, on the row's m2 channel
ROWS = [
    ([("res", ["xr1p", "xr1n", "xrxp", "xrxn", "xr2p", "xr2n", "xrsp", "xrsn", "xrbp", "xrbn", "xrfb"]),
      ("nmos", [("VSS", ["xm3np", "xm3nn"])])], False),
    ([("nmos", [("VSS", ["xmflp", "xmfln", "xmct", "xmcs", "xmcr", "xmck", "xmcd", "xbn", "xmfbk"])]),
      ("res", ["xrfp", "xrfn"])], True),
    ([("res", ["xrdp", "xrdn", "xr2dp", "xr2dn", "xrcp", "xrcn"]),
      ("nmos", [("VSS", ["xm2p", "xm2n"])]), ("cap", ["xccp", "xccn"])], False),
    ([("nmos", [("VSS", ["loads"])])], False),
    ([("pmos", [("VDD", ["pair"])])], True),
    ([("pmos", [("VDD", ["xm1t:1/2", "xmftp", "xmftn", "xbp"]), ("fsp", ["gffa1"]), ("fsn", ["gffb"]),
                ("fsp", ["gffa2"]), ("fref", ["xmfb"])])], False),
    ([("pmos", [("VDD", ["xm1t:0/2", "xm3pp", "xm2lp", "xmcps", "xmcpr", "xmcpm", "xm2ln", "xm3pn"])])], True),
]
# capacitor rows from the bottom, left of the devices
CAPS = [
    ["xc2p", "xc2n", "xcvocm", "xcsn"],
    ["xcx", "xcdeg", "xcsp"],
    ["xcop", "xcon"],
    ["xcap", "xcan"],
]
# devices that a group key draws
GROUPS = {"pair": ["xm1p", "xm1n"], "loads": ["xm1lp", "xm1ln"], "gffa1": ["xmfp"], "gffb": ["xmfn"],
          "gffa2": ["xmfp"]}
# longest poly resistor segment, in um
SEGMENT = 12.0
# a capacitor in a device row starts this far right, clear of the spines and the vss tracks to them
CLEAR = 78.0
# the first-stage outputs get room on both sides, and drains on local interconnect
ROOMY = {"o1p": 1.5, "o1n": 1.5}
PORTS = ["INP", "INN", "FFP", "FFN", "OUTP", "OUTN", "CMO", "CMI", "VOCM", "BIASN", "BIASP",
         "VDD", "VSS"]
WIDE = {"VDD": 1.0, "VSS": 1.0, "OUTP": 0.8, "OUTN": 0.8, "tail1": 0.8}
SPINE = {"VDD": 2.0, "VSS": 2.0, "OUTP": 1.0, "OUTN": 1.0, "tail1": 1.0}
# nets that carry no differential signal; any two others get one of these, or a vss shield, between them
SUPPLY = {"VDD", "VSS"}
QUIET = {"VDD", "VSS", "BIASN", "BIASP", "CMO", "CMI", "VOCM", "tail1", "cm1", "cm2", "cmf", "cms",
         "fbias", "fref", "tailc", "cmd", "cmr"}


def shielded(nets, first=()):
    # only a supply stands next to a signal track, because a common-mode or
    # bias net beside one side of a pair turns its swing into common mode
    sig = sorted(n for n in nets if n not in QUIET)
    sig = [n for n in first if n in sig] + [n for n in sig if n not in first]
    quiet = sorted(n for n in nets if n in QUIET and n not in SUPPLY)
    supply = sorted(n for n in nets if n in SUPPLY)
    seq = []
    for n in sig:
        if seq:
            seq.append(supply.pop(0) if supply else "VSS")
        seq.append(n)
    if seq and quiet:
        seq.append(supply.pop(0) if supply else "VSS")
    return seq + quiet + supply


def share(total, fold):
    k, n = fold
    return total * (k + 1) // n - total * k // n


def mos_islands(devs, key):
    name, _, fold = key.partition(":")
    fold = tuple(int(v) for v in fold.split("/")) if fold else (0, 1)
    if name == "pair":
        a, b = devs["xm1p"], devs["xm1n"]
        nf = int(a[2]["nf"])
        if nf % 4 or b[2]["nf"] != nf:
            raise ValueError("the input pair needs equal finger counts in fours, for abba units")
        units = "ABBA" if fold[0] % 2 == 0 else "BAAB"
        cols, gates = ["tail1", "tail1"], ["tieL"]
        for unit in units * share(nf // 4, fold):
            d, g = ("o1p", "INP") if unit == "A" else ("o1n", "INN")
            cols += [d, "tail1"]
            gates += [g, g]
        gates += ["tieR"]
        cols += ["tail1"]
        return [Island(a[1], a[2]["w"] / nf, a[2]["l"], cols, gates, {"o1p", "o1n"}, ROOMY)]
    if name == "loads":
        d = devs["xm1lp"]
        nf = int(d[2]["nf"])
        w = d[2]["w"] / nf
        sides = [("s1p", "o1p"), ("s1n", "o1n")]
        if fold[0] % 2:
            sides.reverse()
        out = [Island(d[1], w, d[2]["l"], ["VSS", "VSS"], ["tieL"], set(), ROOMY)]
        for k in range(share(nf // 2, fold)):
            for s, o in sides:
                out.append(Island(d[1], w, d[2]["l"], [s, o, s], ["cm1", "cm1"], {o}, ROOMY))
        out.append(Island(d[1], w, d[2]["l"], ["VSS", "VSS"], ["tieR"], set(), ROOMY))
        return out
    if name.startswith("gff"):
        d = devs["xmfp"]
        w = d[2]["w"] / d[2]["nf"]
        half = int(d[2]["nf"]) // 2
        s, dr, g = ("fsp", "fdp", "fgp") if "a" in name[3:] else ("fsn", "fdn", "fgn")
        n = half if "a" in name[3:] else 2 * half
        cols = [s, s] + [dr, s] * (n // 2) + [s]
        gates = ["tieL"] + [g] * n + ["tieR"]
        return [Island(d[1], w, d[2]["l"], cols, gates, {dr}, ROOMY)]
    nodes, model, pr = devs[name]
    dr, g, s, _ = nodes
    nf = int(pr.get("nf", 1))
    n = share(nf, fold)
    cols = [s if i % 2 == 0 else dr for i in range(n + 1)]
    return [Island(model, pr["w"] / nf, pr["l"], cols, [g] * n, {dr}, ROOMY)]


def draw_mos_row(c, devs, kind, segments):
    terms = []
    x = 0.0
    hmax = 0
    prev = None
    boxes = []
    for body, keys in segments:
        isl = [i for k in keys for i in mos_islands(devs, k)]
        if prev is not None:
            x += 2.2 if prev != body else 0.5
        sx = x
        xi = sx + 1.2
        for it in isl:
            terms += it.draw(c, xi, 0.0)
            hmax = max(hmax, it.w)
            xi += it.width + 1.0
        ex = xi - 0.5
        boxes.append((body, sx, ex))
        x = ex
        prev = body
    ty = hmax + 0.5
    for body, sx, ex in boxes:
        tx, tty = draw_tap(c, sx, ex, ty, kind)
        terms.append((tx, tty, "top", body, "m1"))
        if kind == "pmos":
            c.box("nwell", sx - 0.3, -0.3, ex + 0.3, ty + 0.71)
    return terms, -0.6, ty + 0.75


def draw_cap_row(c, devs, names):
    """mim capacitors with both plates taken down to m3 stubs below the row"""
    terms = []
    x = 0.0
    top = 0
    for name in names:
        (t, b), model, pr = devs[name]
        w, l = pr["w"], pr["l"]
        c.box("m3", x, 0, x + w + 0.4, l + 0.4)
        c.box("capm", x + 0.2, 0.2, x + 0.2 + w, 0.2 + l)
        c.box("m4", x + 0.4, 0.4, x + w, l)
        n = int((w - 0.8) / 2.0) + 1
        off = (w - (n - 1) * 2.0) / 2 + 0.2
        for i in range(n):
            for j in range(n):
                c.sq("via3", x + off + i * 2.0, off + j * 2.0, 0.2)
        c.box("m3", x + 1.0, 0.5, x + 2.0, -2.4)
        c.box("m4", x + w - 2.0, 1.0, x + w - 1.0, -2.4)
        c.box("m3", x + w - 2.0, -1.4, x + w - 1.0, -2.4)
        c.sq("via3", x + w - 1.5, -1.9, 0.2)
        terms.append((x + 1.5, -2.4, "bot", b, "m3"))
        terms.append((x + w - 1.5, -2.4, "bot", t, "m3"))
        top = max(top, l + 0.4)
        x += w + 0.4 + 1.5
    return terms, -2.9, top + 0.3


def channel(c, terms, side, edge, chans, track="m2"):
    """tracks stacked away from the row edge, signal tracks kept apart"""
    mine = [t for t in terms if t[2] == side]
    span = {}
    for t in mine:
        a, b = span.get(t[3], (t[0], t[0]))
        span[t[3]] = (min(a, t[0]), max(b, t[0]))
    seq = shielded(span, ROOMY)
    ys = []
    y = edge
    for k, net in enumerate(seq):
        tw = WIDE.get(net, 0.4) if net in span and seq.index(net) == k else 0.4
        gap = max(0.4, ROOMY.get(net, 0), ROOMY.get(seq[k - 1], 0) if k else 0)
        if side == "bot":
            y -= gap + tw
            ys.append(y + tw / 2)
        else:
            y += gap + tw
            ys.append(y - tw / 2)
    for t in mine:
        x, ty, _, net, layer = t
        yt = ys[seq.index(net)]
        hw, ov = (0.13, 0.16) if layer == "m1" else (0.5, 0.3)
        if side == "bot":
            c.box(layer, x - hw, ty, x + hw, yt - ov)
        else:
            c.box(layer, x - hw, ty, x + hw, yt + ov)
        if layer == "m1":
            c.sq("via1", x, yt, 0.15)
        else:
            c.sq("via2" if track == "m2" else "via3", x, yt, 0.2)
    for k, net in enumerate(seq):
        if net in span and seq.index(net) == k:
            a, b = span[net]
        else:
            near = [span[n] for n in seq[max(0, k - 1):k + 2] if n in span]
            a, b = min(v[0] for v in near), max(v[1] for v in near)
        chans.append((net, a - 0.5, b + 0.5, ys[k], WIDE.get(net, 0.4) if net in span and seq.index(net) == k else 0.4,
                      track, side))
    last = max(0.5, ROOMY.get(seq[-1], 0)) if seq else 0.5
    return y - last if side == "bot" else y + last


def draw_row(c, devs, parts):
    """parts side by side, each a resistor, capacitor or mos group"""
    terms, lo, hi = [], 0.0, 0.0
    edge = {"bot": 0.0, "top": 0.0}
    x = 0.0
    for kind, spec in parts:
        trial = db.Layout()
        trial.dbu = 0.001
        tcell = trial.create_cell("part")
        tc = Cell(trial, tcell)
        if kind == "res":
            more, plo, phi = draw_res_row(tc, devs, spec, SEGMENT)
        elif kind == "cap":
            more, plo, phi = draw_cap_row(tc, devs, spec)
            if x:
                x = max(x, CLEAR)
        else:
            more, plo, phi = draw_mos_row(tc, devs, kind, spec)
        t = db.Trans(um(x), 0)
        for li in trial.layer_indices():
            info = trial.get_info(li)
            c.cell.shapes(c.ly.layer(info.layer, info.datatype)).insert(tcell.shapes(li), t)
        terms += [(tx + x, ty, sd, n, lay) for tx, ty, sd, n, lay in more]
        lo, hi = min(lo, plo), max(hi, phi)
        # a channel starts at the parts with terminals on its side, so a tall capacitor
        # beside short devices leaves their far channel where it was
        sides = {t[2] for t in more}
        if "bot" in sides:
            edge["bot"] = min(edge["bot"], plo)
        if "top" in sides:
            edge["top"] = max(edge["top"], phi)
        x += tcell.dbbox().right + 3.0
    return terms, lo, hi, edge


def stack(plan, devs):
    """rows drawn in cells of their own, with their channels, stacked from the bottom"""
    placed = []
    y = 0.0
    for parts, flip in plan:
        trial = db.Layout()
        trial.dbu = 0.001
        tcell = trial.create_cell("row")
        tc = Cell(trial, tcell)
        terms, lo, hi, edge = draw_row(tc, devs, parts)
        if flip:
            tcell.transform(db.Trans(db.Trans.M0))
            terms = [(x, -y, {"top": "bot", "bot": "top"}[sd], n, lay) for x, y, sd, n, lay in terms]
            lo, hi = -hi, -lo
            edge = {"bot": -edge["top"], "top": -edge["bot"]}
        sub = []
        track = "m4" if all(kind == "cap" for kind, _ in parts) else "m2"
        ybot = min(lo, channel(tc, terms, "bot", edge["bot"], sub, track))
        ytop = max(hi, channel(tc, terms, "top", edge["top"], sub, track))
        dy = y - ybot
        width = tcell.dbbox().right
        placed.append((trial, tcell, dy, sub, width))
        y = dy + ytop + 1.0
    return placed


def planned():
    names = {n for row in CAPS for n in row}
    for parts, _ in ROWS:
        for kind, spec in parts:
            keys = spec if kind in ("res", "cap") else [k for _, group in spec for k in group]
            for key in keys:
                name = key.partition(":")[0]
                names.update(GROUPS.get(name, [name]))
    return names


def build(netlist, out):
    devs = read_netlist(netlist)
    missing = set(devs) - planned()
    if missing:
        raise ValueError("not in the floorplan: " + " ".join(sorted(missing)))
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("ota")
    c = Cell(ly, top)
    rows = stack(ROWS, devs)
    caps = stack([([("cap", names)], False) for names in CAPS], devs)
    count = {}
    for p in rows + caps:
        for net, side in {(s[0], s[6]) for s in p[3]}:
            count[net] = count.get(net, 0) + 1
    spine_nets = [n for n in count if count[n] > 1 or n in PORTS]

    # spines over the devices, vss leftmost with shields among the others
    order = ["VSS"] + shielded([n for n in spine_nets if n != "VSS"], ROOMY)
    sx = {}
    shields = []
    xs = 1.0
    for k, n in enumerate(order):
        sw = SPINE.get(n, 0.6) if k == 0 or n != "VSS" else 0.6
        xs += max(ROOMY.get(n, 0), ROOMY.get(order[k - 1], 0) if k else 0)
        if k and n == "VSS":
            shields.append(xs + sw / 2)
        else:
            sx[n] = (xs + sw / 2, sw)
        xs += sw + 0.5
    field = (0.0, xs)
    if xs + 1.0 > CLEAR:
        raise ValueError(f"the spines reach {xs:.1f} um, past the capacitors in the device rows")

    # capacitors right-aligned against the devices
    spines = {}
    for group, place in ((rows, lambda w: 0.0), (caps, lambda w: -2.0 - w)):
        for trial, tcell, dy, sub, width in group:
            x0 = place(width)
            t = db.Trans(um(x0), um(dy))
            for li in trial.layer_indices():
                info = trial.get_info(li)
                top.shapes(ly.layer(info.layer, info.datatype)).insert(tcell.shapes(li), t)
            for net, a, b, yc, tw, track, _ in sub:
                a += x0
                b += x0
                yc += dy
                if net == "VSS":
                    a, b = min(a, field[0]), max(b, field[1])
                if net in sx:
                    a = min(a, sx[net][0] - sx[net][1] / 2)
                    b = max(b, sx[net][0] + sx[net][1] / 2)
                    c.sq("via2" if track == "m2" else "via3", sx[net][0], yc, 0.2)
                    spines.setdefault(net, []).append(yc)
                if net == "VSS":
                    for x in shields:
                        c.sq("via2" if track == "m2" else "via3", x, yc, 0.2)
                c.box(track, a, yc - tw / 2, b, yc + tw / 2)
    for net, (x, sw) in sx.items():
        ys = spines[net]
        y1, y2 = min(ys) - 0.5, max(ys) + 0.5
        if y2 - y1 < 3:
            y2 = y1 + 3
        c.box("m3", x - sw / 2, y1, x + sw / 2, y2)
        if net in PORTS:
            c.box("m3pin", x - sw / 2, y1, x + sw / 2, y1 + 2.0)
            c.text("m3pin", net, x, y1 + 1.0)
            c.text("m3txt", net, x, y1 + 1.0)
    lo, hi = min(spines["VSS"]) - 0.5, max(spines["VSS"]) + 0.5
    for x in shields:
        c.box("m3", x - 0.3, lo, x + 0.3, hi)
    write_merged(ly, top, out)


if __name__ == "__main__":
    build(sys.argv[1], sys.argv[2])
