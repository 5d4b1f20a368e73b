"""tahgm_core: the k = 4 beta-multiplier core, drawn on layout/tahgm_layout.py.

From the bottom up: the M1/M2 array in its ring of dummies (band D) with the
R segments (band E) and the supply capacitor XCN2 to its right, the small
NMOS (cascodes, MN4, weak diode, pd switches and inverter, band C) under
their stripe field, then in one n-well the small PMOS (cascodes, weak diode,
pd inverter and switch, band B) under theirs, with vpc's capacitor XCPC
right of them, and the PMOS mirror array (band A). Wiring: device met1
strips, horizontal met2 stripes (one net each, over the strips of an array
row or in a field above a row of small devices; R's stripes cross band D
in lanes its rows leave free), vertical met3 trunks in a channel at the
left edge that join a net's stripes, met3 jumpers from gate strips up to a
field, and XCN2's plates on met4 across to their trunks.
"""

import klayout.db as db

from tahgm_layout import on_grid

STRIPE_H, STRIPE_PITCH = 340, 480      # met2 stripe: holds a via2 (330 nm of met2) inside it
TRUNK_W, TRUNK_PITCH = 400, 800        # met3 trunk: holds a via2's 370 nm of met3
TRUNKS = ["vdd", "a1", "a2", "a5", "a3", "a6", "vpg", "vpc", "pdb", "pd",
          "vng", "vnc", "n1", "n2", "rs", "vss"]
XT = 400 + len(TRUNKS) * TRUNK_PITCH   # left edge of the side taps
X0 = XT + 1600                         # left edge of the devices
GAP = 700                              # between the bounding boxes of small devices

# PMOS mirror legs: A = MP1 (a1), B = MP2 (a2), C = MP5 (a5, iref),
# D = MP3 (a3, vnc leg), E = MP6 (a6, icas). The second row is the first
# reversed, so every leg's centroid is the array's centre.
LEG = {"A": "a1", "B": "a2", "C": "a5", "D": "a3", "E": "a6"}
PMOS_ROW = "ABCABCABDECABCABC"
NCOL_A = len(PMOS_ROW) + 2             # a dummy at each row end

# M1/M2 array: 5 x 4 live units, M1 the centre column (its centroid is the
# array's centre, as M2's), in a ring of dummies: 7 x 6 places
NCOL_D, NROW_D, M1_COL = 7, 6, 3


class Core:
    """The block being drawn, with its stripes and trunks."""

    def __init__(self, block):
        self.b = block
        self.stripes = []              # [net, y1, y2, x1, x2] of every met2 stripe
        self.trunk_x = {n: 400 + i * TRUNK_PITCH + TRUNK_W // 2 for i, n in enumerate(TRUNKS)}

    # ---- wiring primitives ----
    def field(self, nets, y0):
        """Stripes for `nets` stacked upward from y0; returns net -> stripe record."""
        out = {}
        for i, n in enumerate(nets):
            y1 = y0 + i * STRIPE_PITCH
            out[n] = self.stripe(n, y1, y1 + STRIPE_H)
        return out

    def stripe(self, net, y1, y2, x=None):
        s = [net, y1, y2, x if x is not None else 10 ** 9, x if x is not None else -10 ** 9]
        self.stripes.append(s)
        return s

    @staticmethod
    def reach(s, x1, x2):
        s[3], s[4] = min(s[3], x1), max(s[4], x2)

    def sd(self, box, s):
        """An S/D strip onto stripe s: via1 where the stripe crosses it, the
        strip first extended upward on met1 when the stripe lies above it."""
        if s[2] > box.top:
            self.b.rect("met1", box.left, box.top - 10, box.right, s[2])
        self.b.via("via1", box.left, s[1], box.right, s[2])
        self.reach(s, box.left, box.right)

    def jumper(self, gbar, x, s):
        """Gate strip gbar up to stripe s: via1 and via2 on the strip at x, a
        met3 jumper up to the stripe, via2 down onto it."""
        self.b.via("via1", x - 200, gbar.bottom, x + 200, gbar.top)
        self.b.via("via2", x - 200, gbar.bottom, x + 200, gbar.top)
        self.b.rect("met3", x - 200, gbar.bottom - 50, x + 200, s[2] + 50)
        self.b.via("via2", x - 200, s[1], x + 200, s[2])
        self.reach(s, x - 200, x + 200)

    def stub(self, gbar, x, net):
        """Gate bar of an array row to its trunk: via1 at x, a met2 stub along
        the bar's height to the channel."""
        self.b.via("via1", x - 200, gbar.bottom, x + 200, gbar.top)
        yc = (gbar.bottom + gbar.top) // 2
        self.stripe(net, yc - STRIPE_H // 2, yc + STRIPE_H // 2, x + 200)

    def tap_to(self, net, x, y):
        """A horizontal tap strip (500 nm, left end at x, bottom at y) to its
        trunk: via1 at its left end and a met2 stripe along it."""
        self.b.via("via1", x + 60, y + 80, x + 560, y + 420)
        self.stripe(net, y + 80, y + 420, x + 560)

    def finish(self):
        """Draw the stripes, join each trunk net's stripes to its trunk;
        self.span keeps each trunk's extent (lowest, highest stripe)."""
        self.span = span = {}
        for net, y1, y2, x1, x2 in self.stripes:
            if net in self.trunk_x:
                tx = self.trunk_x[net]
                x1 = min(x1, tx - TRUNK_W // 2)
                self.b.via("via2", tx - TRUNK_W // 2, y1, tx + TRUNK_W // 2, y2)
                lo, hi = span.get(net, (y1, y2))
                span[net] = (min(lo, y1), max(hi, y2))
            self.b.rect("met2", x1, y1, x2, y2)
        for net, (lo, hi) in span.items():
            tx = self.trunk_x[net]
            self.b.rect("met3", tx - TRUNK_W // 2, lo - 50, tx + TRUNK_W // 2, hi + 50)

    def place_on_gate(self, unit, x, ygate):
        """A small device with its gate strip's bottom at ygate and its box's
        left edge at x; returns (trans, right edge)."""
        g = unit.term["g"][0]
        t = self.b.place(unit, x - unit.bbox.left, ygate - g.bottom)
        return t, x + unit.bbox.width()

    def small_row(self, kind, devices, ygate):
        """Small devices (name, generator parameters, S/D nets in x order, gate
        net) left to right from X0, gate strips' bottoms at ygate. Returns the
        placed (unit, trans, nets, gate net), the row's right end and top."""
        placed, x = [], X0
        for _, p, nets, gnet in devices:
            u = self.b.unit(kind, guard=0, topc=0, **p)
            t, x_next = self.place_on_gate(u, x, ygate)
            placed.append((u, t, nets, gnet))
            x = x_next + GAP
        return placed, x, max(t.disp.y + u.bbox.top for u, t, _, _ in placed)

    def wire_small(self, placed, fld):
        """Each small device's S/D strips and gate bar to its nets' stripes."""
        for u, t, nets, gnet in placed:
            for box, net in zip(u.terminals(t, "sd"), nets):
                self.sd(box, fld[net])
            bar, gs = self.gate_bar(u, t)
            self.jumper(bar, (gs[0].left + gs[0].right) // 2, fld[gnet])

    def gate_bar(self, unit, t):
        """The gate strips of a (multi-finger) device joined into one met1 bar."""
        gs = unit.terminals(t, "g")
        bar = db.Box(min(g.left for g in gs), gs[0].bottom, max(g.right for g in gs), gs[0].top)
        self.b.rect("met1", bar.left, bar.bottom, bar.right, bar.top)
        return bar, gs


# XCN2 (n2 to vdd, w = l = CN2 um): one MIM unit right of the resistor
CN2 = 6.5


def layer_box(b, unit, key):
    """The bounding box of a unit's shapes on one layer, in its own frame."""
    return unit.cell.bbox_per_layer(b.layer(key))


def supply_cap(b, c, x_left, y_mid):
    """The MIM from vdd to n2 that cancels the supply current lost from vpg to
    ground, its box's left edge at x_left and its centre at y_mid, turned so
    that its bottom plate's met4 strip is on the left: that strip goes
    straight across to the vdd trunk, the plate's met4 over the top of the
    unit and across to the n2 trunk (met4 holds nothing else). Runs after
    c.finish(), whose trunk extents it reads."""
    span = c.span
    unit = b.unit("cap_mim_m3_1", w=CN2, l=CN2)
    bb = unit.bbox
    t = b.place(unit, x_left + bb.right, y_mid, rot=180)
    top, bot = unit.terminals(t, "top")[0], unit.terminals(t, "bot")[0]
    yc = (bot.bottom + bot.top) // 2
    xv = c.trunk_x["vdd"]
    b.rect("met4", xv - 200, yc - 300, bot.right, yc + 300)
    b.via("via3", xv - 200, yc - 300, xv + 200, yc + 300)
    xn = c.trunk_x["n2"]
    yt = max(top.top, bb.transformed(t).top) + 1000
    b.rect("met4", top.right - 1100, top.top - 500, top.right - 500, yt + 600)
    b.rect("met4", xn - 200, yt, top.right - 500, yt + 600)
    b.via("via3", xn - 200, yt, xn + 200, yt + 600)
    for net, y in (("vdd", yc), ("n2", yt + 300)):
        lo, hi = span[net]
        if not lo <= y <= hi:
            x = c.trunk_x[net]
            b.rect("met3", x - 200, min(lo, y - 400), x + 200, max(hi, y + 400))


def check_stripes(c):
    """Stripes of two nets must not touch: a lane that the resistor's stripes
    take across the array is checked here, not left to DRC and LVS. Each
    stripe runs to its trunk, as c.finish() draws it."""
    spans = sorted((min(x1, c.trunk_x[n] - TRUNK_W // 2) if n in c.trunk_x else x1, x2, y1, y2, n)
                   for n, y1, y2, x1, x2 in c.stripes)
    for i, (ax1, ax2, ay1, ay2, an) in enumerate(spans):
        for bx1, bx2, by1, by2, bn in spans[i + 1:]:
            if bx1 >= ax2 + 140:
                break
            if an != bn and by1 < ay2 + 140 and ay1 < by2 + 140:
                raise RuntimeError(f"met2 stripes {an} and {bn} touch at x {bx1}..{ax2}, y {max(ay1, by1)}")


def draw(block):
    b = block
    c = Core(b)
    nmos = b.unit("nfet_01v8", w=4, l=4, guard=0, topc=0)
    pmos = b.unit("pfet_01v8", w=6, l=3, guard=0, topc=0)
    res = b.unit("res_high_po_2p85", l=13.92, guard=0)
    nb, pb = nmos.bbox, pmos.bbox

    # ---- band D: M1 (centre column) and M2 in a ring of dummies, a p-tap
    # across the middle (no n-diff more than 15 um from a tap: latch-up rule)
    # that keeps the array symmetric about its centre ----
    pitch_x, pitch_y = nb.width() + 170, nb.height() + 410
    tap_gap = 400                         # unit box to the middle tap, each side
    mid_gap = nb.top + 2 * tap_gap + 500 - nb.bottom - pitch_y
    yd0 = 500 + 900 - nb.bottom
    xd0 = X0 - nb.left
    row_y = [yd0 + r * pitch_y + (mid_gap if r >= NROW_D // 2 else 0) for r in range(NROW_D)]
    nsdm = layer_box(b, nmos, "nsdm")
    x_right = xd0 + (NCOL_D - 1) * pitch_x + nb.right
    for r0, r1 in ((0, NROW_D // 2 - 1), (NROW_D // 2, NROW_D - 1)):
        b.rect("nsdm", xd0 + nb.left, row_y[r0] + nsdm.bottom, x_right, row_y[r1] + nb.top)
    xl_tap, xr_tap = XT, x_right + 485
    ytop_d = row_y[-1] + nb.top
    b.tap("p", xr_tap, yd0 + nb.bottom - 195, xr_tap + 500, ytop_d - 185)
    b.tap("p", XT, 1200, XT + 500, ytop_d - 100)            # left side tap of band D
    y_mid = row_y[NROW_D // 2 - 1] + nb.top + tap_gap
    b.tap("p", XT + 500, y_mid, xr_tap, y_mid + 500)       # abuts both side taps
    for x in (XT + 500, xr_tap):                            # li1 and met1 across the seams
        b.rect("li", x - 100, y_mid + 40, x + 100, y_mid + 460)
        b.rect("met1", x - 100, y_mid + 60, x + 100, y_mid + 440)
    for r in range(NROW_D):
        y = row_y[r]
        dummy_row = r in (0, NROW_D - 1)
        units = [nmos.terminals(b.place(nmos, xd0 + k * pitch_x, y), "sd") for k in range(NCOL_D)]
        gates = [nmos.terminals(db.Trans(xd0 + k * pitch_x, y), "g")[0] for k in range(NCOL_D)]
        s_top = units[0][0].top
        nets = ["vss"] if dummy_row else ["vss", "rs", "n1", "n2"]
        # stripes over the S/D strips, as high as they fit
        f = c.field(nets, s_top - 110 - len(nets) * STRIPE_PITCH + (STRIPE_PITCH - STRIPE_H))
        for s in f.values():
            c.reach(s, xl_tap, xr_tap + 500)
        b.via("via1", xl_tap + 60, f["vss"][1], xl_tap + 440, f["vss"][2])   # side taps on vss
        b.via("via1", xr_tap + 60, f["vss"][1], xr_tap + 440, f["vss"][2])
        g0, g6 = gates[0], gates[-1]
        if dummy_row:
            # dummy row: every gate strip on one bar, out to both side taps (vss)
            b.rect("met1", xl_tap + 60, g0.bottom, xr_tap + 440, g0.top)
            for k in range(NCOL_D):
                c.sd(units[k][0], f["vss"])
                c.sd(units[k][1], f["vss"])
            continue
        # live row: one vng bar over columns 1..5
        b.rect("met1", gates[1].left, g0.bottom, gates[-2].right, g0.top)
        c.stub(gates[1], (gates[1].left + gates[1].right) // 2, "vng")
        # row-end dummies: gate strip strapped out to its side tap (vss)
        b.rect("met1", xl_tap + 60, g0.bottom, g0.right, g0.top)
        b.rect("met1", g6.left, g6.bottom, xr_tap + 440, g6.top)
        for k in (0, NCOL_D - 1):
            c.sd(units[k][0], f["vss"])
            c.sd(units[k][1], f["vss"])
        for k in range(1, NCOL_D - 1):
            src, drn = units[k]
            if k == M1_COL:
                c.sd(src, f["vss"])
                c.sd(drn, f["n1"])
            else:
                c.sd(src, f["rs"])
                c.sd(drn, f["n2"])

    # ---- band E, right of the array: R, four segments in series, a dummy
    # strip at each end. Its stripes cross the array to the trunks in the
    # lanes that the array leaves free of met2 (below the first row's field
    # and between a live row's gate stub and its field); check_stripes
    # guards them ----
    pitch_r = res.bbox.width() + 890      # the strips' rpm implants 0.89 um apart
    xe0 = xr_tap + 500 + 1000
    rx = [xe0 + res.bbox.right + i * pitch_r for i in range(6)]
    b.tap("p", XT, 0, rx[-1] + res.bbox.right + 500, 500)     # under the array and R
    c.tap_to("vss", XT, 0)
    ends0 = res.term["ends"]
    # the lowest placement whose three stripes (rs and vss at the feet, vss at
    # the heads, each 300 nm above its pad's bottom) keep 140 nm from the array's
    ye = 1500 - res.bbox.bottom
    lanes = [(y1, y2) for _, y1, y2, _, _ in c.stripes]
    while True:
        ys = [ye + ends0[0].bottom + 300, ye + ends0[0].bottom + 300 + STRIPE_PITCH,
              ye + ends0[1].bottom + 300]
        if all(y2 + 140 <= y or y + STRIPE_H + 140 <= y1 for y in ys for y1, y2 in lanes):
            break
        ye += 50
    if ye + res.bbox.top > ytop_d:
        raise RuntimeError("band E: no free lanes across the array for R's stripes")
    ends = [res.terminals(b.place(res, x, ye), "ends") for x in rx]
    bot, top = ends[0][0], ends[0][1]
    fe = c.field(["rs", "vss"], bot.bottom + 300)
    fet = c.field(["vss"], top.bottom + 300)
    c.sd(ends[1][0], fe["rs"])                              # R1: rs -> r1
    for i, j in ((1, 2), (3, 4)):                           # r1, r3 at the top
        b.rect("met1", ends[i][1].right - 10, ends[i][1].bottom, ends[j][1].left + 10, ends[i][1].top)
    b.rect("met1", ends[2][0].right - 10, ends[2][0].bottom, ends[3][0].left + 10, ends[2][0].top)  # r2
    for i in (0, 4, 5):
        c.sd(ends[i][0], fe["vss"])                         # R4's foot and the dummies' feet
    for i in (0, 5):
        c.sd(ends[i][1], fet["vss"])                        # the dummies' heads
    xe_end = rx[-1] + res.bbox.right

    # ---- band C: the small NMOS ----
    yc_tap = ytop_d + 700
    yg_c = yc_tap + 500 + 600
    small_n = [  # name, generator parameters, S/D nets in x order, gate net
        ("MNC1", dict(w=4, l=1, nf=2), ["n1", "vng", "n1"], "vnc"),   # W=8 as 2 x 4 um
        ("MNC2", dict(w=4, l=1, nf=2), ["n2", "vpg", "n2"], "vnc"),
        ("MN4", dict(w=4, l=4), ["vss", "n4"], "vng"),
        ("MNC4", dict(w=2, l=1), ["n4", "vpc"], "vnc"),
        ("MNB", dict(w=0.5, l=4), ["vss", "vnc"], "vnc"),
        ("MSN1", dict(w=1, l=0.5), ["vss", "vng"], "pd"),
        ("MSN2", dict(w=1, l=0.5), ["vss", "vnc"], "pd"),
        ("MNI", dict(w=0.5, l=0.5), ["vss", "pdb"], "pd"),
    ]
    placed, xc_end, top_c = c.small_row("nfet_01v8", small_n, yg_c)
    b.tap("p", XT, yc_tap, xc_end, yc_tap + 500)
    c.tap_to("vss", XT, yc_tap)
    fc = c.field(["n4", "n1", "n2", "vss", "vng", "vnc", "vpc", "vpg", "pd", "pdb"], top_c + 600)
    c.wire_small(placed, fc)
    top_fc = fc["pdb"][2]

    # ---- band B: the small PMOS, in the n-well ----
    yb_tap = top_fc + 800
    yg_b = yb_tap + 500 + 600
    small_p = [
        # W=20 cascodes as 4 fingers of 5 um (LVS merges parallel fingers): band B
        # stays 6 um tall instead of 21
        ("MPC1", dict(w=5, l=1, nf=4), ["a1", "vng", "a1", "vng", "a1"], "vpc"),
        ("MPC2", dict(w=5, l=1, nf=4), ["a2", "vpg", "a2", "vpg", "a2"], "vpc"),
        ("MPC5", dict(w=5, l=1, nf=4), ["a5", "iref", "a5", "iref", "a5"], "vpc"),
        ("MPC3", dict(w=4, l=1), ["a3", "vnc"], "vpc"),
        ("MPC6", dict(w=4, l=1), ["a6", "icas"], "vpc"),
        ("MPB", dict(w=1, l=2), ["vdd", "vpc"], "vpc"),
        ("MPI", dict(w=1, l=0.5), ["vdd", "pdb"], "pd"),
        ("MSP", dict(w=1, l=0.5), ["vdd", "vpg"], "pdb"),
    ]
    placed, xb_end, top_b = c.small_row("pfet_01v8", small_p, yg_b)
    fb = c.field(["a1", "a2", "a5", "a3", "a6", "vdd", "vng", "vpg", "iref", "vnc",
                  "icas", "vpc", "pd", "pdb"], top_b + 600)
    c.wire_small(placed, fb)
    top_fb = fb["pdb"][2]
    # XCPC, vpc's capacitor to vdd (W=10 L=12, 10.8 um tall): right of the small
    # PMOS and of their field's stripes, in the n-well's empty part under band A,
    # where it costs no area; only vdd's and vpc's stripes run on over it
    cpc = b.unit("pfet_01v8", w=10, l=12, guard=0, topc=0)
    t_cpc, x_cpc = c.place_on_gate(cpc, xb_end, yg_b)
    if t_cpc.disp.y + cpc.bbox.top + 600 > top_fb:
        raise RuntimeError("band B: XCPC reaches band A")
    for box in cpc.terminals(t_cpc, "sd"):
        c.sd(box, fb["vdd"])
    bar, _ = c.gate_bar(cpc, t_cpc)
    c.jumper(bar, bar.left + 400, fb["vpc"])   # at the bar's left end: vpc's stripe runs on least

    # ---- band A: the PMOS mirror, legs interdigitated, dummies at the row ends ----
    ya0 = top_fb + 600 - pb.bottom
    xa0 = X0 - pb.left
    pitch_a, row_a = pb.width() + 60, pb.height() + 185
    psdm = layer_box(b, pmos, "psdm")
    xr_ntap = xa0 + (NCOL_A - 1) * pitch_a + pb.right + 430
    for r, pattern in enumerate((PMOS_ROW, PMOS_ROW[::-1])):
        y = ya0 + r * row_a
        units = [pmos.terminals(b.place(pmos, xa0 + k * pitch_a, y), "sd") for k in range(NCOL_A)]
        gates = [pmos.terminals(db.Trans(xa0 + k * pitch_a, y), "g")[0] for k in range(NCOL_A)]
        b.rect("psdm", xa0 + psdm.left, y + psdm.bottom, xa0 + (NCOL_A - 1) * pitch_a + psdm.right, y + psdm.top)
        nets = ["vdd", "a1", "a2", "a5", "a3", "a6"]
        f = c.field(nets, units[0][0].top - 110 - len(nets) * STRIPE_PITCH + (STRIPE_PITCH - STRIPE_H))
        for s in f.values():
            c.reach(s, XT, xr_ntap + 500)
        b.via("via1", XT + 60, f["vdd"][1], XT + 440, f["vdd"][2])          # side n-taps on vdd
        b.via("via1", xr_ntap + 60, f["vdd"][1], xr_ntap + 440, f["vdd"][2])
        b.rect("met1", gates[1].left, gates[1].bottom, gates[-2].right, gates[1].top)
        c.stub(gates[1], (gates[1].left + gates[1].right) // 2, "vpg")
        g0, gl = gates[0], gates[-1]
        b.rect("met1", XT + 60, g0.bottom, g0.right, g0.top)               # dummies' gates to vdd
        b.rect("met1", gl.left, gl.bottom, xr_ntap + 440, gl.top)
        for k in range(NCOL_A):
            src, drn = units[k]
            c.sd(src, f["vdd"])
            c.sd(drn, f["vdd"] if k in (0, NCOL_A - 1) else f[LEG[pattern[k - 1]]])
    ytop_a = ya0 + row_a + pb.top

    # n-taps: round the mirror array and under band B, all on vdd; one n-well
    # (separate strips, 0.8 um apart: closer, their li1 and implants would break spacing rules)
    b.tap("n", XT, ytop_a + 700, xr_ntap + 500, ytop_a + 1200)
    c.tap_to("vdd", XT, ytop_a + 700)
    b.tap("n", XT, ya0 + pb.bottom - 180, XT + 500, ytop_a - 100)
    b.tap("n", xr_ntap, ya0 + pb.bottom - 180, xr_ntap + 500, ytop_a - 100)
    b.tap("n", XT, yb_tap, x_cpc, yb_tap + 500)      # on under XCPC
    c.tap_to("vdd", XT, yb_tap)
    b.rect("nwell", XT - 500, yb_tap - 500, xr_ntap + 1000, ytop_a + 1500)

    check_stripes(c)
    c.finish()
    supply_cap(b, c, xe_end + 1500, on_grid((yd0 + ytop_d) // 2))

    # ---- ports, on the met2 stripes of the fields ----
    xl = c.trunk_x["vss"] + 600
    for net, s in (("vdd", fb["vdd"]), ("vpg", fb["vpg"]), ("vpc", fb["vpc"]), ("vng", fb["vng"]),
                   ("vnc", fb["vnc"]), ("pd", fb["pd"]), ("pdb", fb["pdb"]), ("vss", fc["vss"])):
        b.label("met2", max(xl, s[3] + 200), (s[1] + s[2]) // 2, net)
    for net in ("iref", "icas"):
        s = fb[net]
        b.label("met2", s[3] + 200, (s[1] + s[2]) // 2, net)
