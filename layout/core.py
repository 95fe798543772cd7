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

    def via(self, x, y, lo, hi):
        for level in range(lo, hi):
            self.sq(VIA[level], x, y, CUT)
        for level in range(lo, hi + 1):
            self.sq(METAL[level], x, y, PAD if level > 1 else 0.31)

    def pcon(self, x, y):
        # poly contact with its Metal1 pad
        self.sq("poly", x, y, 0.3)
        self.sq("cont", x, y, 0.16)
        self.sq("m1", x, y, 0.31)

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
    # PCell with its source bar below, drain bar above and gate bar under the
    # source bar, all in the wrapper's own frame
    cache = {}

    def __init__(self, ly, kind, w, l, ng):
        key = (id(ly), kind, w, l, ng)
        if key in Mos.cache:
            self.__dict__ = Mos.cache[key].__dict__
            return
        pc = ly.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        self.cell = ly.create_cell(f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p"))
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

        def bar(group, y1, y2, layer, ext):
            x1 = min(s[0] for s in group)
            x2 = max(s[1] for s in group)
            if x2 - x1 < 0.6:
                x1, x2 = (x1 + x2) / 2 - 0.3, (x1 + x2) / 2 + 0.3
            shapes(layer).insert(pya.DBox(x1, y1, x2, y2))
            for s in group:
                shapes(layer).insert(pya.DBox(s[0], min(ext(s), y1), s[1], max(ext(s), y2)))
            return pya.DBox(x1, y1, x2, y2)

        self.s = bar(strips[0::2], yb - 0.50, yb - 0.24, "m1", lambda s: s[2])
        self.d = bar(strips[1::2], yt + 0.24, yt + 0.50, "m1", lambda s: s[3])
        self.gbar = bar(gates, yb - 1.03, yb - 0.73, "poly", lambda s: s[2])
        self.g = pya.DPoint(self.gbar.center().x, yb - 0.88)
        shapes("cont").insert(pya.DBox(self.g.x - 0.08, self.g.y - 0.08, self.g.x + 0.08, self.g.y + 0.08))
        shapes("m1").insert(pya.DBox(self.g.x - 0.155, self.g.y - 0.155, self.g.x + 0.155, self.g.y + 0.155))
        self.act = act
        self.strips = strips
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

    # hold array: columns v1 v2 v1 v2 between dummy columns, dummy rows
    # above and below
    pitch_x = unit + TM1_W + (TM1_W - unit)
    cols = ["vss", "v1", "vss", "v2", "vss", "v1", "vss", "v2", "vss"]
    width = pitch_x * (len(cols) - 1) + unit
    xc = width / 2
    gap_hole = 2 * MIM_M5 + 2 * 0.29 + 0.62
    rows_y = [0.0]
    rows_y.append(rows_y[-1] + unit + TM1_W + (TM1_W - unit))
    rows_y.append(rows_y[-1] + unit + gap_hole)
    rows_y.append(rows_y[-1] + unit + TM1_W + (TM1_W - unit))
    y_array = 12.0
    rows_y = [y + y_array for y in rows_y]
    cols_x = [i * pitch_x for i in range(len(cols))]
    edge = (TM1_W - unit) / 2
    unit_cell = mim(ly, unit, unit)

    for i, net in enumerate(cols):
        for j, y in enumerate(rows_y):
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
    h1, h2 = 10.9, 8.6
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
        x_phi = fx(0.5, mirror)
        y_feed = 7.5
        c.wire("m2", [(g.x, g.y), (g.x, -0.5), (x_phi, -0.5), (x_phi, y_feed)])
        c.label(2, phi, fx(1.5, mirror), -0.5)
        g = p["g"]
        c.via(g.x, g.y, 1, 2)
        c.wire("m2", [(g.x, g.y), (fx(3.2, mirror), g.y)])
        c.label(2, phib, fx(3.3, mirror), g.y)

        # feedthrough MIM: phi below, hold node above
        x_mim = fx(0.8, mirror) - (feed if mirror else 0)
        y_mim = 8.6
        c.place(mim(ly, feed, feed), x_mim, y_mim)
        xl, xr = fx(0.2, mirror), fx(0.8 + feed + MIM_M5, mirror)
        c.box("m5", xl, y_feed - 0.2, xr, y_mim + feed + MIM_M5)
        c.via(x_phi, y_feed, 2, 5)
        x_tv = fx(0.8 + feed + 1.16, mirror)
        y_tv = y_mim + feed / 2
        c.box("tm1", fx(0.8 - edge, mirror), y_tv - TM1_W / 2, fx(0.8 + feed + 1.16 + 0.63, mirror), y_tv + TM1_W / 2)
        c.sq("tv1", x_tv, y_tv, 0.42)
        c.sq("m5", x_tv, y_tv, 0.62)
        c.via(x_tv, y_tv, 4, 5)
        c.wire("m4", [(x_tv, y_tv), (xd, y_tv)])

        # hold node through both of its columns
        x_far = cols_x[5 if not mirror else 3] + unit / 2
        h = h1 if not mirror else h2
        c.wire("m4", [(xd, y_d), (xd, y_tap)])
        c.wire("m4", [(x_far, h), (x_far, y_tap)])
        c.via(xd, h, 3, 4)
        c.via(x_far, h, 3, 4)
        c.wire("m3", [(xd, h), (x_far, h)])
        c.label(4, v, xd, y_d + 1.0)

    c.wire("m3", [(2.4, -1.0), (2 * xc - 2.4, -1.0)])
    c.label(3, "vin", xc, -1.0)

    # wells and ties
    c.ptap(-0.8, width + 0.8, 0.0)
    c.label(1, "vss", xc, 0.15)
    c.box("nwell", 2.2, y_p - 0.31, 2 * xc - 2.2, 7.81)
    c.ntap(2.6, 2 * xc - 2.6, 7.2)
    c.label(1, "vdd", xc, 7.35)

    # vss onto the bottom plate
    for x in (-0.4, width + 0.4):
        c.wire("m1", [(x, 0.15), (x, 10.9)])
        c.via(x, 10.9, 1, 5)
        c.box("m5", x - 0.4, 10.6, x + 0.4, rows_y[0])
    return c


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
