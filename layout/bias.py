import sys

import klayout.db as db

from devices import Cell, Island, draw_res_row, draw_tap, read_netlist, um, write_merged

# mirror rows, each device in two halves placed symmetrically about the row's centre
NMOS = ["xnpi1", "xnpq1", "xnpi2", "xnpq2", "xnpref", "xnref",
        "xnref", "xnpref", "xnpq2", "xnpi2", "xnpq1", "xnpi1"]
PMOS = ["xpni1", "xpnq1", "xpni2", "xpnq2", "xppref",
        "xppref", "xpnq2", "xpni2", "xpnq1", "xpni1"]
# divider slots from the left, upper (U) and lower (L) segments in pairs,
# with a dummy segment at both ends
SLOTS = "ULLUULLUULLUULLUUL"
PORTS = ["IREF", "VOCM", "BIASN_I", "BIASP_I", "BIASN_Q", "BIASP_Q", "VDD", "VSS"]
SPINE = {"VDD": 2.0, "VSS": 2.0}
PITCH = 0.8
TRACK = 0.4


def mos_row(c, devs, order):
    (_, gate, source, body), model, pr = devs[order[0]]
    halves = order.count(order[0])
    for name in set(order):
        (_, g, s, b), m, p = devs[name]
        if (g, s, b, m, p["w"], p["l"]) != (gate, source, body, model, pr["w"], pr["l"]) or order.count(name) != halves:
            raise ValueError(f"{name} does not match the other devices of its mirror row")
    drains = {devs[name][0][0] for name in order}
    cols, gates = [source, source], ["tieL"]
    for name in order:
        cols += [devs[name][0][0], source]
        gates += [gate, gate]
    cols.append(source)
    gates.append("tieR")
    island = Island(model, pr["w"] / (2 * halves), pr["l"], cols, gates, drains)
    terms = island.draw(c, 1.2, 0.0)

    # body tap above the devices
    end = 1.2 + island.width + 0.5
    ty = island.w + 0.5
    tx, tty = draw_tap(c, 0.0, end, ty, "pmos" if "pfet" in model else "nmos")
    terms.append((tx, tty, "top", body, "m1"))
    if "pfet" in model:
        c.box("nwell", -0.3, -0.3, end + 0.3, ty + 0.71)
    return terms, -0.6, ty + 0.75


def chains(devs):
    """the divider's upper segments from VDD to VOCM and its lower ones on to VSS"""
    res = {name: d[0] for name, d in devs.items() if "res" in d[1]}

    def walk(start, stop, taken=()):
        out, node = [], start
        while node != stop:
            step = [n for n in res if node in res[n][:2] and n not in out and n not in taken]
            if len(step) != 1:
                raise ValueError(f"the divider does not run as one chain from {start} to {stop}")
            out.append(step[0])
            a, b, _ = res[step[0]]
            node = b if a == node else a
        return out

    upper = walk("VDD", "VOCM")
    lower = walk("VOCM", "VSS", upper)
    if len(upper) != SLOTS.count("U") or len(lower) != SLOTS.count("L") or len(upper) + len(lower) != len(res):
        raise ValueError("the divider has other segments than its slots")
    return upper, lower


def segments(devs):
    """the divider's bars from the left, each turned so that it enters on the side where the last one left"""
    upper, lower = chains(devs)

    # upper chain left to right from VDD, lower chain right to left from VOCM
    slots = {}
    for kind, chain in (("U", upper), ("L", lower[::-1])):
        places = [k for k, s in enumerate(SLOTS) if s == kind]
        for k, name in zip(places, chain):
            slots[k] = name
    placed = {}
    for chain, entry, up in ((upper, "VDD", False), (lower, "VOCM", True)):
        for name in chain:
            (a, b, body), model, pr = devs[name]
            other = b if a == entry else a
            placed[name] = ((other, entry, body) if up else (entry, other, body), model, pr)
            entry, up = other, not up
    first = devs[upper[0]]
    placed["dummy"] = (("VSS", "VSS", "VSS"), first[1], first[2])
    return ["dummy"] + [slots[k] for k in range(len(SLOTS))] + ["dummy"], placed


def divider(c, devs):
    names, placed = segments(devs)
    w, length = placed["dummy"][2]["w"], placed["dummy"][2]["l"]
    terms, lo, hi = draw_res_row(c, placed, names, length)

    # dummy heads strapped on their outer sides, so that only the lower ones meet vss
    top = hi - 0.4
    for (x, *_), side in ((terms[0], -1), (terms[-2], 1)):
        inner, outer = x - side * w / 2, x + side * (w / 2 + 0.9)
        c.box("m1", inner, 0.03, outer, 2.13)
        c.box("m1", inner, top - 2.13, outer, top - 0.03)
        c.box("m1", outer - side * 0.4, 0.03, outer, top - 0.03)
    return terms[:1] + terms[2:-1], lo, hi


def spans(terms, side, spines):
    out = {}
    for x, _, s, net, _ in terms:
        if s == side:
            a, b = out.get(net, (x, x))
            out[net] = (min(a, x), max(b, x))
    for net, (a, b) in out.items():
        if net in spines:
            x, w = spines[net]
            out[net] = (min(a, x - w / 2), max(b, x + w / 2))
    return out


def channel(c, terms, side, edge, spines, tracks):
    """m2 tracks away from the row edge, nets whose spans leave room sharing one"""
    span = spans(terms, side, spines)
    levels = []
    for net in sorted(span, key=lambda n: span[n]):
        for level in levels:
            if all(span[n][1] + 1.5 < span[net][0] or span[net][1] + 1.5 < span[n][0] for n in level):
                level.append(net)
                break
        else:
            levels.append([net])
    step = -PITCH if side == "bot" else PITCH
    ys = {net: edge + step * (k + 0.75) for k, level in enumerate(levels) for net in level}
    for x, ty, s, net, _ in terms:
        if s != side:
            continue
        y = ys[net]
        c.box("m1", x - 0.13, ty, x + 0.13, y - 0.16 if side == "bot" else y + 0.16)
        c.sq("via1", x, y, 0.15)
    for net, (a, b) in span.items():
        c.box("m2", a - 0.5, ys[net] - TRACK / 2, b + 0.5, ys[net] + TRACK / 2)
        tracks.append((net, ys[net]))
    return edge + step * (len(levels) + 0.5)


def build(netlist, out):
    devs = read_netlist(netlist)
    missing = set(devs) - set(NMOS) - set(PMOS) - {n for n, d in devs.items() if "res" in d[1]}
    if missing:
        raise ValueError("not in the floorplan: " + " ".join(sorted(missing)))
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("bias")
    c = Cell(ly, top)

    # rows from the bottom, each in a cell of its own until its channels are known
    rows = []
    for draw in (lambda rc: mos_row(rc, devs, NMOS), lambda rc: mos_row(rc, devs, PMOS), lambda rc: divider(rc, devs)):
        trial = db.Layout()
        trial.dbu = 0.001
        cell = trial.create_cell("row")
        rc = Cell(trial, cell)
        terms, lo, hi = draw(rc)
        rows.append((trial, cell, rc, terms, lo, hi))

    # spines over the left ends of the rows
    seen = {}
    for *_, terms, _, _ in rows:
        for t in terms:
            seen.setdefault(t[3], set()).add((id(terms), t[2]))
    nets = [n for n in seen if len(seen[n]) > 1 or n in PORTS]
    order = ["VSS", "VDD"] + sorted(n for n in nets if n not in ("VSS", "VDD"))
    spines, x = {}, 1.0
    for net in order:
        w = SPINE.get(net, 0.6)
        spines[net] = (x + w / 2, w)
        x += w + 0.6

    # channels, then the rows stacked
    y = 0.0
    tracks = []
    for trial, cell, rc, terms, lo, hi in rows:
        mine = []
        bottom = channel(rc, terms, "bot", lo, spines, mine)
        upper = channel(rc, terms, "top", hi, spines, mine)
        dy = y - bottom
        t = db.Trans(0, um(dy))
        for li in trial.layer_indices():
            info = trial.get_info(li)
            top.shapes(ly.layer(info.layer, info.datatype)).insert(cell.shapes(li), t)
        tracks += [(net, yt + dy) for net, yt in mine]
        y = dy + upper + 1.0

    for net, (x, w) in spines.items():
        ys = [yt for n, yt in tracks if n == net]
        for yt in ys:
            c.sq("via2", x, yt, 0.2)
        y1, y2 = min(ys) - 0.5, max(ys) + 0.5
        c.box("m3", x - w / 2, y1, x + w / 2, max(y2, y1 + 3.0))
        if net in PORTS:
            c.box("m3pin", x - w / 2, y1, x + w / 2, y1 + 2.0)
            c.text("m3pin", net, x, y1 + 1.0)
            c.text("m3txt", net, x, y1 + 1.0)
    write_merged(ly, top, out)


if __name__ == "__main__":
    build(sys.argv[1], sys.argv[2])
