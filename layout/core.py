# ----------------------------------------------------------------------------
# core.py: sampler and sense_amp layout from SG13_dev PCells
# ----------------------------------------------------------------------------

import os
import pya

# ============================================================================
# Sizes (um), as in circuit/sampler.sp, sense_amp.sp and trim_bank.sp
# ============================================================================

SAMPLER = {
    "tg_p":      (4.0,  0.13, 2),    # w, l, fingers
    "tg_n":      (0.15, 0.13, 1),
    "feed_cap":  1.15,               # square MIM side
    "hold_unit": 1.3,                # four units a hold node
}

SENSE_AMP = {
    "input":      (4.0, 0.4,  2),    # w, l, fingers a side, ABBA
    "latch_n":    (2.5, 0.25, 2),
    "latch_p":    (2.0, 0.2,  2),
    "switch":     (12.0, 0.13, 4),
    "bias":       (8.0, 0.5,  12),   # finger w, l, fingers
    "reset_out":  (1.0, 0.13, 1),
    "reset_int":  (2.0, 0.13, 1),
    "reset_tail": (2.0, 0.13, 2),
}

TRIM_BANK = [
    # coupling w, l   divider w, l   switch w
    ((1.15, 1.15),    (4.62, 4.62),  0.15),
    ((1.15, 1.15),    (3.15, 3.15),  0.15),
    ((1.15, 1.15),    (2.02, 2.02),  0.15),
    ((1.15, 2.3),     (1.84, 4.3),   0.3),
    ((2.3, 2.3),      (3.88, 3.88),  0.6),
    ((2.3, 4.6),      (3.55, 8.3),   1.2),
]

OUT = os.environ.get("LAYOUT_OUT", "build/layout")
PLOTS = os.environ.get("LAYOUT_PLOTS", "doc/plots")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# ============================================================================
# Layers and rules
# ============================================================================

L = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "nwell": (31, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
    "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "mim": (36, 0), "vmim": (129, 0),
}
METAL = ["", "m1", "m2", "m3", "m4", "m5"]
VIA = ["", "v1", "v2", "v3", "v4"]

TM1_W = 1.64         # TopMetal1 width and space
MIM_M5 = 0.6         # Metal5 around a MIM
CUT = 0.19           # Via1 to Via4
PAD = 0.39           # metal pad on a via, keeps Mn.d area
WIRE = 0.3           # default wire width
ON_BAR = (0.36, 0.26)  # Metal1 pad of a via on a source or drain bar
ON_TAP = (0.36, 0.3)   # and on a tap row


class Cell:
    def __init__(self, layout, name):
        self.ly = layout
        self.top = layout.create_cell(name)
        self.idx = {k: layout.layer(*v) for k, v in L.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.idx[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def sq(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, metal, points, width=WIRE):
        # Manhattan path, square ends
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            h = width / 2
            self.box(metal, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)

    def via(self, x, y, lo, hi, m1=(0.31, 0.31)):
        for level in range(lo, hi):
            self.sq(VIA[level], x, y, CUT)
        for level in range(lo, hi + 1):
            if level == 1:
                self.box("m1", x - m1[0] / 2, y - m1[1] / 2, x + m1[0] / 2, y + m1[1] / 2)
            else:
                self.sq(METAL[level], x, y, PAD)

    def label(self, level, name, x, y):
        layer = self.ly.layer(L[METAL[level]][0], 2)
        self.top.shapes(layer).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.top.shapes(layer).insert(pya.DText(name, x, y))

    def place(self, child, x, y, mirror_x=False, mirror_y=False):
        if mirror_x and mirror_y:
            rot = pya.DTrans.R180
        elif mirror_x:
            rot = pya.DTrans.M90
        elif mirror_y:
            rot = pya.DTrans.M0
        else:
            rot = pya.DTrans.R0
        t = pya.DTrans(rot, pya.DVector(x, y))
        self.top.insert(pya.DCellInstArray(child.cell_index(), t))
        return t

    def contacts(self, x1, y1, x2, y2):
        # contact row centred in a strip
        n = max(1, int((x2 - x1 - 0.14 + 0.18) / 0.34))
        x0 = (x1 + x2) / 2 - (n - 1) * 0.34 / 2
        for i in range(n):
            self.sq("cont", x0 + i * 0.34, (y1 + y2) / 2, 0.16)

    def ptap(self, x1, x2, y):
        self.box("activ", x1, y, x2, y + 0.3)
        self.box("psd", x1 - 0.1, y - 0.1, x2 + 0.1, y + 0.4)
        self.contacts(x1, y, x2, y + 0.3)
        self.box("m1", x1, y, x2, y + 0.3)

    def ntap(self, x1, x2, y):
        self.box("activ", x1, y, x2, y + 0.3)
        self.box("nwell", x1 - 0.31, y - 0.31, x2 + 0.31, y + 0.61)
        self.contacts(x1, y, x2, y + 0.3)
        self.box("m1", x1, y, x2, y + 0.3)


# ============================================================================
# Device wrappers
# ============================================================================

class Mos:
    # PCell with its source bar below, drain bar above and the gate bar on
    # the source side ("s") or the drain side ("d"), in the wrapper's frame
    cache = {}

    def __init__(self, ly, kind, w, l, ng, gate="s", pad=None, dummy=False):
        key = (id(ly), kind, w, l, ng, gate, pad, dummy)
        if key in Mos.cache:
            self.__dict__ = Mos.cache[key].__dict__
            return
        pc = ly.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        name = f"{kind}_w{w:g}_l{l:g}_ng{ng}_{gate}" + ("_dummy" if dummy else "")
        self.cell = ly.create_cell(name.replace(".", "p"))
        self.cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans()))
        m1 = ly.layer(*L["m1"])
        poly = ly.layer(*L["poly"])
        activ = ly.layer(*L["activ"])
        strips = sorted({(b.left, b.right, b.bottom, b.top) for b in self._boxes(pc, m1)})
        gates = sorted({(b.left, b.right, b.bottom, b.top) for b in self._boxes(pc, poly)})
        act = pya.DBox()
        for b in self._boxes(pc, activ):
            act += b
        yb, yt = act.bottom, act.top
        shapes = lambda name: self.cell.shapes(ly.layer(*L[name]))

        def bar(group, y1, y2, layer, ext, span=None):
            x1 = min(s[0] for s in group)
            x2 = max(s[1] for s in group)
            if x2 - x1 < 0.6:
                x1, x2 = (x1 + x2) / 2 - 0.3, (x1 + x2) / 2 + 0.3
            if span is not None:
                x1, x2 = min(x1, span - 0.15), max(x2, span + 0.15)
            shapes(layer).insert(pya.DBox(x1, y1, x2, y2))
            for s in group:
                shapes(layer).insert(pya.DBox(s[0], min(ext(s), y1), s[1], max(ext(s), y2)))
            return pya.DBox(x1, y1, x2, y2)

        strap = act.left - 0.5 if dummy else None
        self.s = bar(strips[0::2], yb - 0.50, yb - 0.24, "m1", lambda s: s[2], strap)
        self.d = bar(strips[1::2], yt + 0.24, yt + 0.50, "m1", lambda s: s[3], strap)
        if gate == "s":
            gy1, gy2 = yb - 1.03, yb - 0.73
            ext = lambda s: s[2]
        else:
            gy1, gy2 = yt + 0.73, yt + 1.03
            ext = lambda s: s[3]
        if dummy:
            pad = strap
        self.gbar = bar(gates, gy1, gy2, "poly", ext, pad)
        gx = self.gbar.center().x if pad is None else pad
        self.g = pya.DPoint(gx, (gy1 + gy2) / 2)
        shapes("cont").insert(pya.DBox(gx - 0.08, self.g.y - 0.08, gx + 0.08, self.g.y + 0.08))
        shapes("m1").insert(pya.DBox(gx - 0.155, self.g.y - 0.155, gx + 0.155, self.g.y + 0.155))
        if dummy:
            # every terminal on one net, so LVS drops the device
            shapes("m1").insert(pya.DBox(strap - 0.15, min(gy1, yb - 0.5), strap + 0.15, max(gy2, yt + 0.5)))
        self.act = act
        Mos.cache[key] = self

    @staticmethod
    def _boxes(cell, layer):
        for it in cell.begin_shapes_rec(layer):
            yield it.shape().dbbox().transformed(it.dtrans())

    def at(self, t):
        # ports in the parent frame
        return {"s": self.s.transformed(t), "d": self.d.transformed(t),
                "g": t * self.g, "act": self.act.transformed(t)}


def mim(ly, side_w, side_l):
    return ly.create_cell("cmim", "SG13_dev", {"w": f"{side_w:g}u", "l": f"{side_l:g}u"})


# ============================================================================
# Sampler
# ============================================================================

def sampler(ly):
    c = Cell(ly, "sampler")
    pw, pl, pf = SAMPLER["tg_p"]
    nw, nl, nf = SAMPLER["tg_n"]
    pmos = Mos(ly, "pmos", pw, pl, pf)
    nmos = Mos(ly, "nmos", nw, nl, nf)
    unit = SAMPLER["hold_unit"]
    feed = SAMPLER["feed_cap"]

    # hold array over the gates: columns v1 v2 v1 v2 between dummy columns,
    # dummy rows above and below
    pitch_x = unit + TM1_W + (TM1_W - unit)
    cols = ["vss", "v1", "vss", "v2", "vss", "v1", "vss", "v2", "vss"]
    width = pitch_x * (len(cols) - 1) + unit
    xc = width / 2
    gap_hole = 2 * MIM_M5 + 2 * 0.29 + 0.62
    rows_y = [0.0]
    rows_y.append(rows_y[-1] + unit + TM1_W + (TM1_W - unit))
    rows_y.append(rows_y[-1] + unit + gap_hole)
    rows_y.append(rows_y[-1] + unit + TM1_W + (TM1_W - unit))
    cols_x = [i * pitch_x for i in range(len(cols))]
    edge = (TM1_W - unit) / 2
    unit_cell = mim(ly, unit, unit)

    for i, net in enumerate(cols):
        for y in rows_y:
            c.place(unit_cell, cols_x[i], y)

    # Metal5 bottom plate, holes for the hold-node taps
    sheet = pya.Region(pya.Box(pya.DBox(-MIM_M5, rows_y[0] - MIM_M5,
                                        width + MIM_M5, rows_y[-1] + unit + MIM_M5).to_itype(ly.dbu)))
    y_tap = (rows_y[1] + unit + rows_y[2]) / 2
    for i, net in enumerate(cols):
        if net != "vss":
            x = cols_x[i] + unit / 2
            sheet -= pya.Region(pya.DBox(x - 0.59, y_tap - 0.59, x + 0.59, y_tap + 0.59).to_itype(ly.dbu))
    c.top.shapes(c.idx["m5"]).insert(sheet)

    # TopMetal1: dummy ring and shields on vss, hold strips in its openings
    ring = pya.Region(pya.DBox(-edge, rows_y[0] - edge, width + edge, rows_y[-1] + unit + edge).to_itype(ly.dbu))
    for i, net in enumerate(cols):
        if net != "vss":
            x = cols_x[i]
            hole = pya.DBox(x - edge - TM1_W, rows_y[1] - edge - TM1_W,
                            x + unit + edge + TM1_W, rows_y[2] + unit + edge + TM1_W)
            ring -= pya.Region(hole.to_itype(ly.dbu))
            c.box("tm1", x - edge, rows_y[1] - edge, x + unit + edge, rows_y[2] + unit + edge)
            xm = x + unit / 2
            c.sq("tv1", xm, y_tap, 0.42)
            c.sq("m5", xm, y_tap, 0.62)
            c.via(xm, y_tap, 4, 5)
    c.top.shapes(c.idx["tm1"]).insert(ring)

    # ring onto the sheet, in the gaps of the dummy columns
    for x in [cols_x[i] + unit / 2 for i, net in enumerate(cols) if net == "vss"]:
        for y in ((rows_y[0] + unit + rows_y[1]) / 2, y_tap, (rows_y[2] + unit + rows_y[3]) / 2):
            c.sq("tv1", x, y, 0.42)

    # transmission gates, the second mirrored about the centre line
    fx = lambda x, m: 2 * xc - x if m else x
    y_n, y_p = 1.6, 3.6
    h1, h2 = 4.6, 6.6
    y_d = 2.75
    for mirror, v, phi, phib in ((False, "v1", "phi1", "phi1_b"), (True, "v2", "phi2", "phi2_b")):
        x_d = cols_x[1] + unit / 2
        tn = c.place(nmos.cell, fx(x_d - nmos.d.center().x, mirror), y_n, mirror_x=mirror)
        tp = c.place(pmos.cell, fx(x_d - pmos.d.center().x, mirror), y_p + pmos.act.height(),
                     mirror_x=mirror, mirror_y=True)
        n = nmos.at(tn)
        p = pmos.at(tp)
        xd = fx(x_d, mirror)

        # drain join and hold node up to the array
        c.wire("m1", [(xd, n["d"].center().y), (xd, p["d"].center().y)])
        c.via(xd, y_d, 1, 4)

        # vin on Metal3
        x_vin = fx(2.4, mirror)
        for bar in (n["s"], p["s"]):
            c.wire("m1", [(x_vin, bar.center().y), (bar.center().x, bar.center().y)], bar.height())
            c.via(x_vin, bar.center().y, 1, 3)
        c.wire("m3", [(x_vin, -1.0), (x_vin, p["s"].center().y)])

        # clocks on Metal2
        g = n["g"]
        c.via(g.x, g.y, 1, 2)
        x_phi, y_feed = fx(-3.5, mirror), 1.6
        c.wire("m2", [(g.x, g.y), (g.x, -0.5), (x_phi, -0.5), (x_phi, y_feed)])
        c.label(2, phi, fx(1.5, mirror), -0.5)
        g = p["g"]
        c.via(g.x, g.y, 1, 2)
        c.wire("m2", [(g.x, g.y), (fx(3.2, mirror), g.y)])
        c.label(2, phib, fx(3.3, mirror), g.y)

        # feedthrough MIM outside the array: phi below, hold node above
        x_mim = fx(-3.6, mirror) - (feed if mirror else 0)
        y_mim = y_tap - feed - 1.16
        c.place(mim(ly, feed, feed), x_mim, y_mim)
        c.box("m5", fx(-3.6 - MIM_M5, mirror), y_feed - 0.3, fx(-3.6 + feed + MIM_M5, mirror), y_mim + feed + MIM_M5)
        c.via(x_phi, y_feed, 2, 5)
        x_tv = fx(-3.6 + feed / 2, mirror)
        y_tv = y_mim + feed + 1.16
        c.box("tm1", x_tv - TM1_W / 2, y_mim - (TM1_W - feed) / 2, x_tv + TM1_W / 2, y_tv + 0.63)
        c.sq("tv1", x_tv, y_tv, 0.42)
        c.sq("m5", x_tv, y_tv, 0.62)
        c.via(x_tv, y_tv, 4, 5)
        c.wire("m4", [(x_tv, y_tv), (xd, y_tv)])

        # hold node through both of its columns
        x_far = cols_x[5 if not mirror else 3] + unit / 2
        h = h1 if not mirror else h2
        c.wire("m4", [(xd, min(y_d, h)), (xd, max(y_tap, h))])
        c.wire("m4", [(x_far, h), (x_far, y_tap)])
        c.via(xd, h, 3, 4)
        c.via(x_far, h, 3, 4)
        c.wire("m3", [(xd, h), (x_far, h)])
        c.label(4, v, xd, y_d + 1.0)

    c.wire("m3", [(2.4, -1.0), (2 * xc - 2.4, -1.0)])
    c.label(3, "vin", xc, -1.0)

    # wells and ties
    c.ptap(-1.5, width + 1.5, 0.0)
    c.label(1, "vss", xc, 0.15)
    c.box("nwell", 2.2, y_p - 0.31, 2 * xc - 2.2, 7.81)
    c.ntap(2.6, 2 * xc - 2.6, 7.2)
    c.label(1, "vdd", xc, 7.35)

    # vss onto the bottom plate, clear of the MIMs
    y_vss = (rows_y[0] + unit + rows_y[1]) / 2
    for x, edge_x in ((-1.2, -MIM_M5), (width + 1.2, width + MIM_M5)):
        c.wire("m1", [(x, 0.15), (x, y_vss)])
        c.via(x, y_vss, 1, 5)
        c.box("m5", x, y_vss - 0.5, edge_x, y_vss + 0.5)
    return c


# ============================================================================
# Sense amplifier
# ============================================================================

def cross(c, ya, yb, e1=0.9, e2=0.3):
    # net P runs left at ya and right at yb, net Q left at yb and right at
    # ya; P changes sides on Metal3 and Q on Metal2 along the mirror image
    # of P's path, so both nets carry the same length
    c.via(-e1, ya, 2, 3)
    c.wire("m3", [(-e1, ya), (e2, ya), (e2, yb)])
    c.via(e2, yb, 2, 3)
    c.wire("m2", [(-e2, yb), (-e2, ya), (e1, ya)])


def sense_amp(ly):
    c = Cell(ly, "sense_amp")
    col = 2.0
    columns = [("inner", 1.25), ("outer", 1.25 + col), ("dummy", 1.25 + 2 * col)]
    sides = (("L", -1), ("R", 1))
    x_edge, x_int, x_lat = 6.4, 7.6, 8.3
    vias = {}

    def put(dev, xc, yb, mirror=False, flip=False):
        a = dev.act
        x = xc + a.center().x if mirror else xc - a.center().x
        y = yb + a.top if flip else yb - a.bottom
        return dev.at(c.place(dev.cell, x, y, mirror_x=mirror, mirror_y=flip))

    def stub(x, y_from, y_to):
        # stubs from the rows above and below share one via on the bus
        c.wire("m1", [(x, y_from), (x, y_to)], 0.16)
        near = [v for v in vias.get(y_to, []) if abs(v - x) < 0.4]
        if near:
            c.wire("m1", [(x, y_to), (near[0], y_to)], 0.16)
            return
        vias.setdefault(y_to, []).append(x)
        c.via(x, y_to, 1, 2)

    def pair_row(dev, dummy, y, flip, nets, bus_y, ends):
        # ABBA with end dummies; nets(role) maps terminals to nets and
        # bus_y[side][net] gives each net's bus on that side
        placed = []
        for side, sign in sides:
            for role, x in columns:
                x = x * sign
                if role == "dummy":
                    placed.append(("dummy", sign, put(dummy, x, y, mirror=sign > 0, flip=flip)))
                    continue
                p = put(dev, x, y, mirror=sign > 0, flip=flip)
                placed.append((role, sign, p))
                for term, net in nets(role).items():
                    if term == "g":
                        px, py = p["g"].x, p["g"].y
                    else:
                        px, py = p[term].center().x, p[term].center().y
                    stub(px, py, bus_y[side][net])
                    ends.setdefault((side, net), []).append(px)
        return placed

    def buses(bus_y, ends, ya, yb, extra={}):
        # Metal2 on each side up to the crossing at the centre line; both
        # sides of one track run equally far out, so each net of the pair
        # gets one long and one short run
        reach = {}
        for (side, net), xs in ends.items():
            y = bus_y[side][net]
            if y in (ya, yb):
                xs = xs + extra.get((side, net), [])
                reach[y] = max([reach.get(y, 0.0)] + [abs(x) for x in xs])
        for (side, net), xs in ends.items():
            y = bus_y[side][net]
            if y not in (ya, yb):
                continue
            inner = 0.9 if y == ya else 0.3
            sign = -1 if side == "L" else 1
            c.wire("m2", [(sign * inner, y), (sign * reach[y], y)])
        cross(c, ya, yb)

    own = lambda role, a, b: a if role == "outer" else b

    # ---- input pair, sources on one bar -----------------------------------
    iw, il, inf = SENSE_AMP["input"]
    y_c = 0.0
    pair = Mos(ly, "nmos", iw / inf, il, 1, gate="s")
    pair_dummy = Mos(ly, "nmos", iw / inf, il, 1, gate="s", dummy=True)
    g1, g2 = y_c - 1.55, y_c - 2.55
    d1, d2 = y_c + iw / inf + 0.9, y_c + iw / inf + 1.9
    row_y = {"L": {"inp": g1, "inn": g2, "xp": d1, "xn": d2},
             "R": {"inn": g1, "inp": g2, "xn": d1, "xp": d2}}
    ends = {}
    placed = pair_row(pair, pair_dummy, y_c, False,
                      lambda r: {"g": own(r, "inp", "inn"), "d": own(r, "xp", "xn")}, row_y, ends)
    dummies = [p["s"] for role, sign, p in placed if role == "dummy"]
    c.box("m1", dummies[0].left, y_c - 0.5, dummies[1].right, y_c - 0.24)
    buses(row_y, ends, g1, g2)
    c.label(2, "inp", -3.0, g1)
    c.label(2, "inn", 0.6, g1)
    y_tail_bar = y_c - 0.37

    # ---- latch NMOS, sources on the internal-node buses --------------------
    nw, nl, nnf = SENSE_AMP["latch_n"]
    latch_n = Mos(ly, "nmos", nw / nnf, nl, 1, gate="d", pad=-0.3)
    latch_n_dummy = Mos(ly, "nmos", nw / nnf, nl, 1, gate="d", dummy=True)
    y_d = d2 + 0.95
    o1, o2 = y_d + nw / nnf + 1.6, y_d + nw / nnf + 2.6
    row_y["L"].update({"outp": o1, "outn": o2})
    row_y["R"].update({"outn": o1, "outp": o2})
    placed = pair_row(latch_n, latch_n_dummy, y_d, False,
                      lambda r: {"s": own(r, "xp", "xn"), "d": own(r, "outp", "outn"),
                                 "g": own(r, "outn", "outp")}, row_y, ends)
    vss_rails = []
    for role, sign, p in placed:
        if role == "dummy":
            x = p["g"].x
            yv = p["act"].center().y
            c.via(x, yv, 1, 3)
            vss_rails.append((x, yv))

    # ---- latch PMOS, flipped so drains and gates face the output buses -----
    pw, pl, pnf = SENSE_AMP["latch_p"]
    latch_p = Mos(ly, "pmos", pw / pnf, pl, 1, gate="d", pad=-0.3)
    latch_p_dummy = Mos(ly, "pmos", pw / pnf, pl, 1, gate="d", dummy=True)
    y_e = o2 + 1.5
    placed = pair_row(latch_p, latch_p_dummy, y_e, True,
                      lambda r: {"d": own(r, "outp", "outn"), "g": own(r, "outn", "outp")}, row_y, ends)
    buses(row_y, ends, d1, d2, {("L", "xp"): [-x_int], ("R", "xn"): [x_int]})
    buses(row_y, ends, o1, o2)
    y_vdd = y_e + pw / pnf + 0.37
    c.box("m1", -x_edge - 0.15, y_vdd - 0.13, x_edge + 0.15, y_vdd + 0.13)

    # ---- reset PMOS, sources on the shared vdd bar -------------------------
    y_f = y_vdd + 0.37
    ow, ol, onf = SENSE_AMP["reset_out"]
    rw, rl, rnf = SENSE_AMP["reset_int"]
    tw, tl, tnf = SENSE_AMP["reset_tail"]
    reset_out = Mos(ly, "pmos", ow, ol, onf, gate="d")
    reset_int = Mos(ly, "pmos", rw, rl, rnf, gate="d")
    reset_tail = Mos(ly, "pmos", tw, tl, tnf, gate="d")
    y_lat = y_f + max(ow, rw, tw) / max(1, 1) + 1.5
    lat_pads = []
    for side, sign in sides:
        p = put(reset_int, sign * 5.0, y_f, mirror=sign > 0)
        xd, yd = p["d"].center().x, p["d"].center().y
        c.via(xd, yd, 1, 2, ON_BAR)
        c.wire("m2", [(xd, yd), (sign * x_int, yd)])
        c.via(sign * x_int, yd, 2, 3)
        c.wire("m3", [(sign * x_int, yd), (sign * x_int, d1 if sign < 0 else d1)])
        lat_pads.append(p["g"])
        p = put(reset_out, sign * 3.0, y_f, mirror=sign > 0)
        xd, yd = p["d"].center().x, p["d"].center().y
        # output reset drain straight down onto its own output track
        c.via(xd, yd, 1, 3, ON_BAR)
        if sign < 0:
            x_down = min(vias[o1], key=lambda v: abs(v - xd))
        else:
            x_down = -x_down
        c.wire("m3", [(xd, yd), (x_down, yd), (x_down, o1)])
        c.via(x_down, o1, 2, 3)
        c.label(3, "outp" if sign < 0 else "outn", x_down, (o1 + yd) / 2)
        lat_pads.append(p["g"])
    p = put(reset_tail, 0.0, y_f)
    lat_pads.append(p["g"])
    y_tail_top = p["d"].center().y
    c.via(0.0, y_tail_top, 1, 4, ON_BAR)
    for g in lat_pads:
        c.wire("m1", [(g.x, g.y), (g.x, y_lat)], 0.16)
        c.via(g.x, y_lat, 1, 4)
    c.wire("m4", [(-x_lat, y_lat), (x_lat, y_lat)])
    c.label(4, "lat", 0.0, y_lat)
    for sign in (-1, 1):
        c.via(sign * x_int, d1, 2, 3)

    # ---- wells and supply ---------------------------------------------------
    c.box("psd", -x_edge + 0.3, y_e - 0.3, x_edge - 0.3, y_f + max(ow, rw, tw) + 0.3)
    y_ntap = y_lat + 0.6
    c.ntap(-x_edge, x_edge, y_ntap)
    c.box("nwell", -x_edge - 0.4, y_e - 0.31, x_edge + 0.4, y_ntap + 0.61)
    for sign in (-1, 1):
        c.wire("m1", [(sign * x_edge, y_vdd), (sign * x_edge, y_ntap + 0.15)])
    c.label(1, "vdd", 0.0, y_ntap + 0.15)

    # ---- tail switch -------------------------------------------------------
    sw, sl, snf = SENSE_AMP["switch"]
    switch = Mos(ly, "nmos", sw, sl, snf, gate="s")
    y_b = g2 - 0.15 - 0.21 - 0.195 - 0.5 - sw / snf
    p = put(switch, 0.0, y_b)
    y_tail_low = p["d"].center().y
    # tail in two tracks clear of the bus crossings on the centre line
    c.via(0.0, y_tail_low, 1, 4, ON_BAR)
    c.wire("m4", [(-1.5, y_tail_low), (1.5, y_tail_low)])
    c.wire("m4", [(-1.5, y_tail_top), (1.5, y_tail_top)])
    for x in (-1.5, 1.5):
        c.via(x, y_tail_bar, 1, 4, ON_BAR)
        c.wire("m4", [(x, y_tail_low), (x, y_tail_top)])
    foot_bar = p["s"]
    y_lat_low = y_b - 1.55
    c.wire("m1", [(p["g"].x, p["g"].y), (p["g"].x, y_lat_low)], 0.16)
    c.via(p["g"].x, y_lat_low, 1, 4)
    c.wire("m4", [(-x_lat, y_lat_low), (x_lat, y_lat_low)])
    for sign in (-1, 1):
        c.via(sign * x_lat, y_lat, 4, 4)
        c.wire("m4", [(sign * x_lat, y_lat_low), (sign * x_lat, y_lat)])

    # ---- bias device, one row under the switch ------------------------------
    bw, bl, units = SENSE_AMP["bias"]
    rows_n = 1
    bias = Mos(ly, "nmos", bw * units / rows_n, bl, units // rows_n, gate="d")
    y_bias = y_b - 2.15
    y_row = y_bias - 0.6 - 0.88 - bw
    rows = []
    for i in range(rows_n):
        rows.insert(0, put(bias, 0.0, y_row))
        y_row -= bw + 1.75
    for p in rows:
        c.via(p["g"].x, p["g"].y, 1, 3)
    c.wire("m3", [(0.0, rows[0]["g"].y), (0.0, y_bias)])
    c.via(0.0, y_bias, 2, 3)
    c.wire("m1", [(0.0, rows[-1]["g"].y), (0.0, y_bias)], 0.16)
    c.via(0.0, y_bias, 1, 2)
    half_bias = rows[0]["act"].width() / 2 + 0.5
    c.wire("m2", [(-half_bias, y_bias), (half_bias, y_bias)])
    c.label(2, "bias", -3.0, y_bias)

    # foot: switch source onto every bias row
    for x in (-1.02, 1.02):
        c.wire("m1", [(x, foot_bar.center().y), (x, rows[-1]["d"].center().y)], 0.3)
    for x in (-3.0, 3.0):
        for p in rows:
            c.via(x, p["d"].center().y, 1, 3, ON_BAR)
        c.wire("m3", [(x, rows[0]["d"].center().y), (x, rows[-1]["d"].center().y)])

    # vss: tap row under the first bias row, the other rows' sources at the ends
    y_ptap = rows[0]["act"].bottom - 1.1
    c.ptap(-x_lat - 15.0, x_lat + 15.0, y_ptap)
    c.box("m1", -half_bias, y_ptap + 0.15, half_bias, rows[0]["s"].center().y)
    for sign in (-1, 1):
        c.wire("m1", [(sign * half_bias, y_ptap + 0.15), (sign * half_bias, rows[-1]["s"].center().y)])
        for p in rows[1:]:
            c.box("m1", sign * half_bias, p["s"].bottom, 0.0, p["s"].top)
    for x, yv in vss_rails:
        c.wire("m3", [(x, yv), (x, y_ptap + 0.15)])
        c.via(x, y_ptap + 0.15, 1, 3, ON_TAP)
    c.label(1, "vss", 0.0, y_ptap + 0.15)

    # ---- trim banks, the left one mirrored --------------------------------
    for sign, node, pins in ((-1, "xp", "ta"), (1, "xn", "tb")):
        y_node = trim_bank(c, ly, sign, x_lat + 1.0, y_ptap, sign * x_int, node, pins)
        c.wire("m3", [(sign * x_int, d1), (sign * x_int, y_node)])
    return c


def trim_bank(c, ly, sign, x0, y_ptap, x_node, node, pins):
    # u runs outward from the core: switches, coupling column under the
    # node spine, then the dividers on the vss sheet
    fx = lambda u: sign * (x0 + u)
    wc_max = max(b[0][0] for b in TRIM_BANK)
    wd_max = max(b[1][0] for b in TRIM_BANK)
    u_c = 3.5
    u_s = u_c - 1.1
    u_tv = u_c + wc_max + 0.1 + TM1_W + 0.63
    u_d = u_tv + 1.21
    u_end = u_d + wd_max + MIM_M5

    def box(layer, u1, y1, u2, y2):
        c.box(layer, fx(u1), y1, fx(u2), y2)

    def cap(w, l, u, y):
        cell = mim(ly, w, l)
        if sign < 0:
            c.place(cell, fx(u), y, mirror_x=True)
        else:
            c.place(cell, fx(u), y)

    y0 = y_ptap + 3.0
    y = y0
    tops = []
    for bit, ((wc, lc), (wd, ld), ws) in enumerate(TRIM_BANK):
        y_tv = y + 0.6

        # coupling MIM on its own bottom plate, the middle node
        u_axis = u_c + wc_max / 2
        cap(wc, lc, u_axis - wc / 2, y)
        half = max(TM1_W, wc + 0.2) / 2
        box("tm1", u_axis - half, y - 0.1, u_axis + half, y + lc + 0.1)
        box("m5", u_c - 1.4, y - MIM_M5, u_tv + 0.31, max(y + lc, y_tv + 0.31) + MIM_M5)
        c.sq("tv1", fx(u_tv), y_tv, 0.42)

        # divider MIM on the vss sheet, top plate out to the middle node
        cap(wd, ld, u_d, y)
        box("tm1", u_tv - 0.63, y_tv - TM1_W / 2, u_d + wd + 0.1, max(y + ld + 0.1, y_tv + TM1_W / 2))

        # switch: drain up to the middle node, source to the tap strip
        switch = Mos(ly, "nmos", ws, 0.13, 1, gate="s")
        ys = y_tv - ws - 0.37
        a = switch.act
        t = c.place(switch.cell, fx(1.2) + (a.center().x if sign < 0 else -a.center().x),
                    ys - a.bottom, mirror_x=sign < 0)
        p = switch.at(t)
        c.via(fx(u_s), y_tv, 1, 5)
        c.wire("m1", [(p["d"].center().x, y_tv), (fx(u_s), y_tv)], 0.26)
        c.wire("m1", [(p["s"].center().x, p["s"].center().y), (fx(-0.15), p["s"].center().y)], 0.26)
        g = p["g"]
        c.via(g.x, g.y, 1, 2)
        c.wire("m2", [(g.x, g.y), (fx(-0.9), g.y)])
        c.label(2, f"{pins}{bit}", fx(-0.7), g.y)
        tops.append(y + max(lc, ld))
        y += max(lc, ld, 1.42) + 2.0

    # node spine over the coupling column, tapped above the last bit
    y_top = tops[-1]
    y_nt = y0 + sum(max(b[0][1], b[1][1], 1.42) + 2.0 for b in TRIM_BANK[:-1]) + TRIM_BANK[-1][0][1] + 1.3
    box("tm1", u_axis - TM1_W / 2, y0 - 0.1, u_axis + TM1_W / 2, y_nt + 0.82)
    u_nt = u_axis
    c.sq("tv1", fx(u_nt), y_nt, 0.42)
    c.via(fx(u_nt), y_nt, 3, 5)
    c.sq("m5", fx(u_nt), y_nt, 0.62)
    c.wire("m3", [(fx(u_nt), y_nt), (x_node, y_nt)])
    c.via(x_node, y_nt, 3, 3)

    # vss: sheet under the dividers, tap strip beside the switches
    box("m5", u_d - MIM_M5, y_ptap + 0.15, u_end, y_top + MIM_M5)
    c.via(fx(u_d + 0.5), y_ptap + 0.15, 1, 5, ON_TAP)
    box("activ", -0.3, y_ptap, 0.0, y_top)
    box("psd", -0.4, y_ptap - 0.1, 0.1, y_top + 0.1)
    box("m1", -0.3, y_ptap, 0.0, y_top)
    for yc in [y_ptap + 0.6 + 0.34 * i for i in range(int((y_top - y_ptap - 0.7) / 0.34))]:
        c.sq("cont", fx(-0.15), yc, 0.16)
    return y_nt


# ============================================================================
# Output
# ============================================================================

def write(c):
    os.makedirs(OUT, exist_ok=True)
    c.ly.write(os.path.join(OUT, c.top.name + ".gds"))
    view = pya.LayoutView()
    view.load_layout(os.path.join(OUT, c.top.name + ".gds"), "sg13g2")
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join(PLOTS, c.top.name + "_layout.png"), 800, 600)


def new_layout():
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    return ly


write(sampler(new_layout()))
write(sense_amp(new_layout()))
