import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13), "m3pin": (70, 16), "m3txt": (70, 5),
}


def um(v):
    return int(round(v * 200)) * 5


class Cell:
    def __init__(self, layout, cell):
        self.ly = layout
        self.cell = cell
        self.idx = {k: layout.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.idx[layer]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def sq(self, layer, cx, cy, s):
        self.box(layer, cx - s / 2, cy - s / 2, cx + s / 2, cy + s / 2)

    def text(self, layer, s, x, y):
        self.cell.shapes(self.idx[layer]).insert(db.Text(s, db.Trans(um(x), um(y))))


def read_netlist(path):
    devs = {}
    for line in open(path):
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        f = line.split()
        params = dict(p.split("=") for p in f if "=" in p)
        words = [p for p in f[1:] if "=" not in p]
        devs[f[0]] = (words[:-1], words[-1], {k: float(v) for k, v in params.items()})
    return devs


def snap(v):
    return round(v * 100) / 100


class Island:
    """one diffusion: columns of nets, fingers with gate nets or dummy ties"""

    def __init__(self, model, w, l, cols, gates, up, roomy=None):
        self.model, self.w, self.l = model, snap(w), l
        self.cols, self.gates, self.up = cols, gates, up
        self.roomy = roomy or {}
        self.p = l + 0.29
        self.width = len(gates) * self.p + 0.29

    def draw(self, c, x0, y0):
        w, l, p = self.w, self.l, self.p
        pch = "pfet" in self.model
        terms = []
        c.box("diff", x0, y0, x0 + self.width, y0 + w)
        c.box("psdm" if pch else "nsdm", x0 - 0.125, y0 - 0.125, x0 + self.width + 0.125, y0 + w + 0.125)
        if "lvt" in self.model:
            c.box("lvtn", x0 - 0.18, y0 - 0.18, x0 + self.width + 0.18, y0 + w + 0.18)
        c.box("npc", x0 - 0.1, y0 - 0.57, x0 + self.width + 0.1, y0 - 0.2)
        nl = int((w - 0.29) / 0.34 + 1e-9) + 1
        ly0 = y0 + (w - (nl - 1) * 0.34 - 0.17) / 2
        nm = int((w - 0.37) / 0.36 + 1e-9) + 1
        my0 = y0 + (w - (nm - 1) * 0.36 - 0.17) / 2
        cx = [x0 + i * p + 0.145 for i in range(len(self.cols))]
        for i, net in enumerate(self.cols):
            x = cx[i]
            for k in range(nl):
                c.box("licon", x - 0.085, ly0 + k * 0.34, x + 0.085, ly0 + k * 0.34 + 0.17)
            for k in range(nm if net not in self.roomy else 0):
                c.box("mcon", x - 0.085, my0 + k * 0.36, x + 0.085, my0 + k * 0.36 + 0.17)
            if net in self.roomy:
                c.box("li", x - 0.085, y0 - 0.02, x + 0.085, y0 + w + 0.45)
                c.box("mcon", x - 0.085, y0 + w + 0.2, x + 0.085, y0 + w + 0.37)
                c.box("m1", x - 0.13, y0 + w + 0.14, x + 0.13, y0 + w + 0.43)
                terms.append((x, y0 + w + 0.14, "top", net, "m1"))
                continue
            c.box("li", x - 0.085, y0 - 0.02, x + 0.085, y0 + w + 0.02)
            c.box("m1", x - 0.13, y0, x + 0.13, y0 + w)
            if net in self.up:
                terms.append((x, y0 + w, "top", net, "m1"))
            else:
                terms.append((x, y0, "bot", net, "m1"))
        for i in range(len(self.gates)):
            gx = x0 + 0.29 + i * p
            c.box("poly", gx, y0 - 0.55, gx + l, y0 + w + 0.13)
        # gate bars, one per run of equal gates
        i = 0
        while i < len(self.gates):
            j = i
            while j + 1 < len(self.gates) and self.gates[j + 1] == self.gates[i]:
                j += 1
            g = self.gates[i]
            bx1 = x0 + 0.29 + i * p
            bx2 = x0 + 0.29 + j * p + l
            lic = [x0 + 0.29 + k * p + l / 2 for k in range(i, j + 1)]
            if g == "tieL":
                bx1 = x0
                stub = cx[i]
                c.box("li", stub - 0.085, y0 - 0.47, stub + 0.085, y0)
            elif g == "tieR":
                bx2 = x0 + self.width
                stub = cx[j + 1]
                c.box("li", stub - 0.085, y0 - 0.47, stub + 0.085, y0)
            else:
                ups = [k for k in range(i, j + 2) if self.cols[k] in self.up]
                mid = (i + j + 1) / 2
                k = min(ups, key=lambda k: abs(k - mid))
                stub = cx[k]
                c.box("mcon", stub - 0.085, y0 - 0.47, stub + 0.085, y0 - 0.30)
                c.box("m1", stub - 0.13, y0 - 0.53, stub + 0.13, y0 - 0.24)
                terms.append((stub, y0 - 0.53, "bot", g, "m1"))
            c.box("poly", bx1, y0 - 0.55, bx2, y0 - 0.22)
            for x in lic:
                c.box("licon", x - 0.085, y0 - 0.47, x + 0.085, y0 - 0.30)
            xs = lic + [stub]
            c.box("li", min(xs) - 0.165, y0 - 0.47, max(xs) + 0.165, y0 - 0.30)
            i = j + 1
        return terms


def draw_tap(c, sx, ex, ty, kind):
    """a tap strip from sx to ex at ty, its body terminal at the left end"""
    c.box("tap", sx, ty, ex, ty + 0.41)
    c.box("nsdm" if kind == "pmos" else "psdm", sx - 0.125, ty - 0.125, ex + 0.125, ty + 0.535)
    n = int((ex - sx - 0.24 - 0.17) / 0.34 + 1e-9) + 1
    for k in range(n):
        c.box("licon", sx + 0.12 + k * 0.34, ty + 0.12, sx + 0.29 + k * 0.34, ty + 0.29)
    c.box("li", sx + 0.04, ty + 0.12, ex - 0.04, ty + 0.29)
    c.box("mcon", sx + 0.215, ty + 0.12, sx + 0.385, ty + 0.29)
    c.box("m1", sx + 0.17, ty + 0.06, sx + 0.43, ty + 0.35)
    return sx + 0.3, ty + 0.35


def draw_res_row(c, devs, names, segment):
    terms = []
    x = 0.0
    top = 0
    for name in names:
        (a, b, _), model, pr = devs[name]
        w = {"sky130_fd_pr__res_high_po_0p35": 0.35, "sky130_fd_pr__res_high_po_1p41": 1.41}.get(model, pr.get("w"))
        n = math.ceil(pr["l"] / segment - 1e-9)
        lb = pr["l"] / n
        h = lb + 4.16
        top = max(top, h)
        xs = [x + k * (w + 1.0) for k in range(n)]
        ns = max(1, int((w - 0.72) / 0.71 + 1e-9) + 1)
        s0 = (w - (ns - 1) * 0.71 - 0.19) / 2
        nmx = int((w - 0.16 - 0.17) / 0.36 + 1e-9) + 1
        mx0 = (w - (nmx - 1) * 0.36 - 0.17) / 2
        for k, sx in enumerate(xs):
            c.box("poly", sx, 0, sx + w, h)
            c.box("polyres", sx, 2.08, sx + w, 2.08 + lb)
            for hy in (0, h - 2.16):
                c.box("li", sx, hy, sx + w, hy + 2.16)
                c.box("m1", sx + 0.05, hy + 0.03, sx + w - 0.05, hy + 2.13)
                for m in range(6):
                    for q in range(nmx):
                        c.box("mcon", sx + mx0 + q * 0.36, hy + 0.095 + m * 0.36,
                              sx + mx0 + q * 0.36 + 0.17, hy + 0.265 + m * 0.36)
            for hy in (0.08, h - 2.08):
                for q in range(ns):
                    c.box("licon", sx + s0 + q * 0.71, hy, sx + s0 + q * 0.71 + 0.19, hy + 2.0)
        for k in range(n - 1):
            hy = h - 1.6 if k % 2 == 0 else 0.6
            c.box("m1", xs[k] + w / 2, hy, xs[k + 1] + w / 2, hy + 1.0)
        terms.append((xs[0] + w / 2, 0.03, "bot", a, "m1"))
        if n % 2:
            terms.append((xs[-1] + w / 2, h - 0.03, "top", b, "m1"))
        else:
            terms.append((xs[-1] + w / 2, 0.03, "bot", b, "m1"))
        ex = xs[-1] + w
        for lay, e in (("rpm", 0.46), ("psdm", 0.11), ("npc", 0.095)):
            c.box(lay, x - e, -(0.2 if lay == "rpm" else e), ex + e, h + (0.2 if lay == "rpm" else e))
        x = ex + 2.5
    return terms, -0.4, top + 0.4


def write_merged(layout, top, out):
    """every drawn layer merged into plain polygons, pins and labels kept apart"""
    for index in list(layout.layer_indices()):
        info = layout.get_info(index)
        if (info.layer, info.datatype) in (LAYERS["m3txt"], LAYERS["m3pin"]):
            continue
        region = db.Region(top.shapes(index))
        top.shapes(index).clear()
        top.shapes(index).insert(region.merged())
    layout.write(out)
