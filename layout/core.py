"""tahgm_core: the k = 4 beta-multiplier core, drawn on layout/tahgm_layout.py.

From the bottom up: the R segments (band E), the M1/M2 array in its ring of
dummies (band D), the small NMOS (cascodes, MN4, weak diode, pd switches and
inverter, band C) under their stripe field, then in one n-well the small PMOS
(cascodes, weak diode, pd inverter and switch, band B) under theirs, and the
PMOS mirror array (band A). Wiring: device met1 strips, horizontal met2
stripes (one net each, over the strips of an array row or in a field above a
row of small devices), vertical met3 trunks in a channel at the left edge
that join a net's stripes, and met3 jumpers from gate strips up to a field.
"""

import klayout.db as db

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


# XCN2 (n2 to vdd, w = l = CN2 um): one MIM unit left of the trunk channel
CN2 = 6.7


def supply_cap(b, c):
    """The MIM from vdd to n2 that cancels the supply current lost from vpg to
    ground: its plate's met4 goes over the top of the unit to the n2 trunk,
    its bottom plate's met4 strip straight across to the vdd trunk. Runs
    after c.finish(), whose trunk extents it reads."""
    span = c.span
    unit = b.unit("cap_mim_m3_1", w=CN2, l=CN2)
    bb = unit.bbox
    y_bot = (max(span["vdd"][0], span["n2"][0]) + min(span["vdd"][1], span["n2"][1])) // 2
    t = b.place(unit, -1500 - bb.right, y_bot - bb.bottom - bb.height() // 2)
    top, bot = unit.terminals(t, "top")[0], unit.terminals(t, "bot")[0]
    yc = (bot.bottom + bot.top) // 2
    xv = c.trunk_x["vdd"]
    b.rect("met4", bot.left, yc - 300, xv + 200, yc + 300)
    b.via("via3", xv - 200, yc - 300, xv + 200, yc + 300)
    xn = c.trunk_x["n2"]
    yt = max(top.top, bb.transformed(t).top) + 1000
    b.rect("met4", top.left + 500, top.top - 500, top.left + 1100, yt + 600)
    b.rect("met4", top.left + 500, yt, xn + 200, yt + 600)
    b.via("via3", xn - 200, yt, xn + 200, yt + 600)
    for net, y in (("vdd", yc), ("n2", yt + 300)):
        lo, hi = span[net]
        if not lo <= y <= hi:
            x = c.trunk_x[net]
            b.rect("met3", x - 200, min(lo, y - 400), x + 200, max(hi, y + 400))


def draw(block):
    b = block
    c = Core(b)
    nmos2 = b.unit("nfet_01v8", w=2, l=2, guard=0, topc=0)
    pmos4 = b.unit("pfet_01v8", w=4, l=2, guard=0, topc=0)
    res = b.unit("res_high_po_1p41", l=6.45, guard=0)

    # ---- band E: R, four segments in series, a dummy strip at each end ----
    pitch_r = 2700                     # the strips' rpm implants (1.81 um wide) 0.89 um apart
    b.tap("p", XT, 0, X0 + 6 * pitch_r + 500, 500)
    c.tap_to("vss", XT, 0)
    ye = 6800
    rx = [X0 + 905 + i * pitch_r for i in range(6)]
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
    ytop_e = ye + res.bbox.top

    # ---- band D: M1 (centre column) and M2 in a ring of dummies ----
    yd0 = ytop_e + 1200 - nmos2.bbox.bottom
    xd0 = X0 - nmos2.bbox.left
    pitch_x, pitch_y = 3000, 3000
    b.rect("nsdm", xd0 + nmos2.bbox.left, yd0 - 970,
           xd0 + (NCOL_D - 1) * pitch_x + nmos2.bbox.right, yd0 + (NROW_D - 1) * pitch_y + nmos2.bbox.top)
    xl_tap, xr_tap = XT, xd0 + (NCOL_D - 1) * pitch_x + 1900
    b.tap("p", xr_tap, yd0 - 1500, xr_tap + 500, yd0 + (NROW_D - 1) * pitch_y + 1100)
    for r in range(NROW_D):
        y = yd0 + r * pitch_y
        dummy_row = r in (0, NROW_D - 1)
        units = [nmos2.terminals(b.place(nmos2, xd0 + k * pitch_x, y), "sd") for k in range(NCOL_D)]
        gates = [nmos2.terminals(db.Trans(xd0 + k * pitch_x, y), "g")[0] for k in range(NCOL_D)]
        s_top = units[0][0].top
        nets = ["vss"] if dummy_row else ["vss", "rs", "n1", "n2"]
        # stripes over the 2 um S/D strips, as high as they fit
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
    ytop_d = yd0 + (NROW_D - 1) * pitch_y + nmos2.bbox.top

    # ---- band C: the small NMOS ----
    yc_tap = ytop_d + 700
    yg_c = yc_tap + 500 + 600
    small_n = [  # name, generator parameters, S/D nets in x order, gate net
        ("MNC1", dict(w=4, l=1, nf=2), ["n1", "vng", "n1"], "vnc"),   # W=8 as 2 x 4 um
        ("MNC2", dict(w=4, l=1, nf=2), ["n2", "vpg", "n2"], "vnc"),
        ("MN4", dict(w=2, l=2), ["vss", "n4"], "vng"),
        ("MNC4", dict(w=2, l=1), ["n4", "vpc"], "vnc"),
        ("MNB", dict(w=0.5, l=4), ["vss", "vnc"], "vnc"),
        ("MSN1", dict(w=1, l=0.5), ["vss", "vng"], "pd"),
        ("MSN2", dict(w=1, l=0.5), ["vss", "vnc"], "pd"),
        ("MNI", dict(w=0.5, l=0.5), ["vss", "pdb"], "pd"),
    ]
    placed, xc_end, top_c = c.small_row("nfet_01v8", small_n, yg_c)
    b.tap("p", XT, yc_tap, xc_end, yc_tap + 500)
    c.tap_to("vss", XT, yc_tap)
    b.tap("p", XT, 1200, XT + 500, ytop_d - 100)            # left side tap of bands E and D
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

    # ---- band A: the PMOS mirror, legs interdigitated, dummies at the row ends ----
    ya0 = top_fb + 600 - pmos4.bbox.bottom
    xa0 = X0 - pmos4.bbox.left
    pitch_a = 3000
    xr_ntap = xa0 + (NCOL_A - 1) * pitch_a + 1900
    for r, pattern in enumerate((PMOS_ROW, PMOS_ROW[::-1])):
        y = ya0 + r * 5000
        units = [pmos4.terminals(b.place(pmos4, xa0 + k * pitch_a, y), "sd") for k in range(NCOL_A)]
        gates = [pmos4.terminals(db.Trans(xa0 + k * pitch_a, y), "g")[0] for k in range(NCOL_A)]
        b.rect("psdm", xa0 - 1415, y - 1945, xa0 + (NCOL_A - 1) * pitch_a + 1415, y + 2305)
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
    ytop_a = ya0 + 5000 + pmos4.bbox.top

    # n-taps: round the mirror array and under band B, all on vdd; one n-well
    # (separate strips, 0.8 um apart: closer, their li1 and implants would break spacing rules)
    b.tap("n", XT, ytop_a + 700, xr_ntap + 500, ytop_a + 1200)
    c.tap_to("vdd", XT, ytop_a + 700)
    b.tap("n", XT, ya0 - 2500, XT + 500, ytop_a - 100)
    b.tap("n", xr_ntap, ya0 - 2500, xr_ntap + 500, ytop_a - 100)
    b.tap("n", XT, yb_tap, xb_end, yb_tap + 500)
    c.tap_to("vdd", XT, yb_tap)
    b.rect("nwell", XT - 500, yb_tap - 500, xr_ntap + 1000, ytop_a + 1500)

    c.finish()
    supply_cap(b, c)

    # ---- ports, on the met2 stripes of the fields ----
    xl = c.trunk_x["vss"] + 600
    for net, s in (("vdd", fb["vdd"]), ("vpg", fb["vpg"]), ("vpc", fb["vpc"]), ("vng", fb["vng"]),
                   ("vnc", fb["vnc"]), ("pd", fb["pd"]), ("pdb", fb["pdb"]), ("vss", fc["vss"])):
        b.label("met2", max(xl, s[3] + 200), (s[1] + s[2]) // 2, net)
    for net in ("iref", "icas"):
        s = fb[net]
        b.label("met2", s[3] + 200, (s[1] + s[2]) // 2, net)
