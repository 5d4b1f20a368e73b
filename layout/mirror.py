"""tahgm_mirror: the matched array, the switched legs, the code logic and the gate-line passives.

Floor plan, top to bottom. Everything that moves with vdd sits at the top,
behind a vss p-tap strip; the outputs leave on the bottom edge.

  code pins c1_0 .. c4_2 on the top edge (met2), vsw's resistor XRSW, the
  vsw and vdd rails, the code logic: one column a bit (two inverters, the
  second on vsw; the n-well holds both PMOS), the weak pull-downs in four
  lanes under them, XCSW at the right end;
  channel K: each bit's switch gate sk_j on met1, out to its column
  (outputs 1 and 2 down the left side, 3 and 4 and vsw down the right);
  a p-tap strip (vss) across the block;
  the decoupling capacitors XCG1..4, XCCS and the icas diode XMB;
  two lanes of the cascode gates' resistors XRG, channel P (icas, each gk
  between vss shields), two more XRG lanes;
  two lanes of the output gate lines' resistors XRN (vngf to each vgk);
  channel A, the array's three rows with channels M1 and M2 between them
  and C under them (each output's drain tracks between vss shields, then
  the switch gate lines);
  the legs: each group's switch over its cascode, turned so that the
  current runs down (the reference's leg at the left end, the sense legs at
  the right); channel G (each gk between vss shields, icas); one level with
  iout1..4, each under its own legs, iref (to its column at the left) and
  isense2, and isense1 under it; a p-tap strip.

Wiring follows two regimes. In the analog part (channel A down), channels
hold horizontal met2 tracks, one net a track; devices reach them with
vertical met1 stubs; a net in several channels gets a vertical met1 column
beside the array (left: output 1 and 2 drains, iref, vg1, vg2, g1, g2, the
output 1 and 2 switch gates; right: the rest, vsw outermost). In
the logic part, rails and channel K run horizontally on met1 and each bit's
wires run vertically on met2. A p-tap ring (left, right, bottom) closes the
block. No met3 or above is used, so the filter's MIM can lie over it later.
iref leaves on the left edge, vngf and icas on the right, on their tracks.
"""

import klayout.db as db

# ---- the matched array: 3 rows x 14 units, W=2.5 L=6, one orientation ----
# Row centre lines: the middle row is the array's horizontal centre line.
# "D" dummies at every row end (all terminals on vss); "R" the reference;
# "Ok.j" output k's group of bit j (1, 2 or 4 units); "S1", "S2" the sense legs.
# BOT is TOP turned by 180 degrees about the array's centre, so each group of
# 2 and 4 units in the outer rows has its centroid on the centre; the middle
# row is symmetric about the centre for its 2-unit groups (O1.1, O2.1), and
# holds the six single units in pairs at +-0.5, +-1.5 and +-2.5 pitches from
# the centre (outputs' bit 0 nearest, the sense legs outermost).
TOP = ["D", "O1.2", "O2.2", "R", "O3.2", "O4.2", "O3.1", "O4.1",
       "O1.2", "O2.2", "R", "O3.2", "O4.2", "D"]
MID = ["D", "D", "O2.1", "O1.1", "S1", "O3.0", "O1.0", "O2.0", "O4.0", "S2",
       "O1.1", "O2.1", "D", "D"]
BOT = TOP[::-1]
ROWS = (TOP, MID, BOT)
NCOL = len(TOP)
SINGLES = ("O1.0", "O2.0", "O3.0", "O4.0", "S1", "S2")


def gate_net(g):
    return {"R": "iref", "D": "vss", "S1": "vngf", "S2": "vngf"}.get(g, "vg" + g[1:2])


def drain_net(g):
    if g in ("R", "D"):
        return {"R": "xr", "D": "vss"}[g]
    if g in ("S1", "S2"):
        return "x" + g.lower()
    return "x" + g[1] + "_" + g[3]


P = 7000     # unit pitch: 480 nm between neighbouring S/D strips after the vias widen them
T = 520      # track pitch (met2)
TW = 340     # track width: holds via1's met2 enclosure (320) inside the track
SW = 300     # met1 stub and column width
CP = 460     # column pitch: 160 nm between columns
KP = 460     # channel K pitch (met1 tracks, 300 wide)
TAP = 500    # p-tap strip width

# ---- channels (tracks from the top down; "a|b": two nets on one level, far
# apart along it; "tap": a li-only p-tap strip that met1 stubs cross) ----
CH_A = ["vss", "vngf", "iref", "vg1", "vg2", "vg3", "vg4"]
# the units' drain tracks between vss shields ("vss" shields tie to the ring
# at both ends): side by side along the array they coupled 15 to 16 fF from
# one output's drain to its neighbour's (old drawing, extracted), a path past
# the cascodes into the other outputs; between shields, about 1.3 fF.
# The p-tap strips across M1 and M2 keep every row within 15 um of a tap (LU.2).
CH_M1 = ["vss", "xr", "vss", "x1_2", "vss", "x2_2", "vss", "x3_2", "x3_1", "vss",
         "x4_2", "x4_1", "vss", "tap", "vngf", "vg1", "vg2", "vg3", "vg4"]
CH_M2 = ["vss", "x1_1", "x1_0", "vss", "x2_1", "x2_0", "vss", "x3_0", "vss", "x4_0",
         "vss", "xs1", "xs2", "vss", "tap", "iref", "vg1", "vg2", "vg3", "vg4"]
# C: the bottom row's drains and every drain net once more, for the switches
# under it; then the switch gates (outputs 1 and 2 from the left columns, 3
# and 4 from the right, so two share a level), vsw for the always-on switches
CH_C = ["vss", "xr", "vss", "x1_2", "x1_1", "x1_0", "vss", "x2_2", "x2_1", "x2_0", "vss",
        "x3_2", "x3_1", "x3_0", "vss", "x4_2", "x4_1", "x4_0", "vss", "xs1", "xs2", "vss",
        "s1_0|s3_0", "s1_1|s3_1", "s1_2|s3_2", "s2_0|s4_0", "s2_1|s4_1", "s2_2|s4_2",
        "vsw", "vss"]
# G: each output's cascode gate between vss shields; icas for the reference's
# and the sense legs' cascodes. Then the output level (iout1..4, iref, isense2
# side by side) and isense1 under it, each labelled on its track.
CH_G = ["vss", "g1|g3", "vss", "g2|g4", "vss", "icas", "vss",
        "iout1|iout2|iout3|iout4|iref|isense2", "isense1", "vss"]
# P: the capacitors' and XRG's ends; icas on top, where its met2 from the
# pull-downs comes down
CH_P = ["icas", "vss", "g1|g3", "vss", "g2|g4", "vss"]

# ---- the legs: group -> (units, drain net, switch node, switch gate,
# cascode gate, output); left to right under the array. Each output's three
# legs side by side, so its output track is short and no other output's
# track runs beside it; the reference at the left end, next to iref's
# column; the sense legs at the right end, their lines away from the outputs ----
LEGS = [("R", 4, "xr", "yr", "vsw", "icas", "iref")]
for _k in (1, 2, 3, 4):
    for _j in (2, 1, 0):
        LEGS.append((f"O{_k}.{_j}", 2 ** _j, f"x{_k}_{_j}", f"y{_k}_{_j}",
                     f"s{_k}_{_j}", f"g{_k}", f"iout{_k}"))
LEGS += [("S1", 1, "xs1", "ys1", "vsw", "icas", "isense1"),
         ("S2", 1, "xs2", "ys2", "vsw", "icas", "isense2")]
SW_L = 0.15            # the switches' length, as in the schematic
LEG_GAP = 500          # between the legs' boxes: a gate stub and an x stub pass
LEG_DIFF = 370         # a switch's diffusion to its cascode's (difftap.3: 0.27 um)

# ---- columns beside the array, from the array outward ----
# Left: output 1 and 2 drains, iref and vg1, vg2, then g1, g2 between
# shields, then output 1 and 2 switch gates (the outermost also the highest
# in channel K). Right likewise, with icas between shields and vsw outermost.
LEFT_COLS = ["vss", "xr", "vss", "x1_2", "x1_1", "x1_0", "vss", "x2_2", "x2_1", "x2_0",
             "vss", "iref", "vg1", "vg2", "vss", "g1", "vss", "g2", "vss",
             "s2_2", "s2_1", "s2_0", "s1_2", "s1_1", "s1_0"]
RIGHT_COLS = ["vss", "x3_2", "x3_1", "x3_0", "vss", "x4_2", "x4_1", "x4_0", "vss",
              "xs1", "xs2", "vss", "vngf", "vg3", "vg4", "vss", "icas", "vss", "g3", "vss",
              "g4", "vss", "s4_2", "s4_1", "s4_0", "s3_2", "s3_1", "s3_0", "vsw"]
SK = [f"s{k}_{j}" for k in (1, 2, 3, 4) for j in (0, 1, 2)]

# ---- the code logic: one cell a bit, bits in the order of SK ----
CELL = 5500            # cell pitch; a pull-down (20.8 um) fits every fourth cell
INV2 = 1800            # inverter 1 to inverter 2 in a cell
JOG = 700              # an inverter's drains reach its output's met2 this far right
YP_YN = 1700           # PMOS row to NMOS row: the n-well 0.34 um from the NMOS diffusion
LANE = 1900            # pull-down lane pitch: poly 165 nm clear of the tap above
RES_PITCH = 2300       # resistor lanes: rpm implants (1.27 um) 1.03 um apart
RES_STEP = 500         # stagger of two stacked lanes: an end stub passes the lane below
CAP_GAP = 1000         # between capacitor boxes
N_CSW = 2              # vsw's NMOS capacitors (XCSW), side by side right of the logic


class Router:
    """Channels of met2 tracks, met1 stubs and met1 columns (the analog regime)."""

    def __init__(self, block):
        self.b = block
        self.y = {}        # (channel, name) -> track centre
        self.xs = {}       # (channel, name) -> x of what lands on it
        self.names = {}    # channel -> track names, top to bottom
        self.taps = []     # y centres of the li-only tap strips

    def channel(self, ch, entries, top):
        """Tracks from `top` down; returns the channel's bottom."""
        y = top - 400
        names, nv = [], 0
        for e in entries:
            if e == "tap":
                self.taps.append(y)
            else:
                for n in e.split("|"):
                    if n == "vss":
                        n = f"vss.{nv}"
                        nv += 1
                    self.y[(ch, n)] = y
                    names.append(n)
            y -= T
        self.names[ch] = names
        return y + T - 400

    def key(self, net, ch, y0):
        if net == "vss":
            return min(((ch, n) for n in self.names[ch] if n.startswith("vss.")),
                       key=lambda k: abs(self.y[k] - y0))
        return (ch, net)

    def stub(self, net, ch, x1, x2, y0):
        """A met1 stub from y0 to net's track in ch, and the via1 there."""
        k = self.key(net, ch, y0)
        ty = self.y[k]
        far = ty - TW // 2 if ty < y0 else ty + TW // 2
        self.b.rect("met1", x1, y0, x2, far)
        self.b.via("via1", x1, ty - TW // 2, x2, ty + TW // 2)
        self.xs.setdefault(k, []).extend([x1, x2])

    def tracks_of(self, net):
        return [k for k in self.y if k[1] == net or (net == "vss" and k[1].startswith("vss."))]

    def column(self, net, x, lo=None, hi=None):
        """A met1 column at x joining net's tracks (between lo and hi when given)."""
        keys = [k for k in self.tracks_of(net)
                if (lo is None or self.y[k] >= lo) and (hi is None or self.y[k] <= hi)]
        ys = [self.y[k] for k in keys]
        top = max(ys) + TW // 2 if hi is None else max(hi, max(ys) + TW // 2)
        bot = min(ys) - TW // 2 if lo is None else min(lo, min(ys) - TW // 2)
        self.b.rect("met1", x, top, x + SW, bot)
        for k in keys:
            self.b.via("via1", x, self.y[k] - TW // 2, x + SW, self.y[k] + TW // 2)
            self.xs.setdefault(k, []).extend([x, x + SW])
        return top, bot

    def draw(self, ring_x):
        """The tracks over the extent of what lands on them; vss tracks run
        from ring to ring. Levels shared by two nets must not meet."""
        for k, ty in self.y.items():
            if k[1].startswith("vss."):
                for tx in ring_x:
                    self.b.via("via1", tx + 60, ty - TW // 2, tx + TAP - 60, ty + TW // 2)
                    self.xs.setdefault(k, []).extend([tx + 60, tx + TAP - 60])
        spans = {}
        for k, xx in self.xs.items():
            ty = self.y[k]
            box = (min(xx) - 100, max(xx) + 100)
            for (ch, n), (a, b) in spans.items():
                if ch == k[0] and self.y[(ch, n)] == ty:
                    assert box[1] + 300 < a or b + 300 < box[0], f"tracks {n} and {k[1]} meet"
            spans[k] = box
            self.b.rect("met2", box[0], ty - TW // 2, box[1], ty + TW // 2)
        return spans


def draw(block):
    _check_centroids()
    Mirror(block).draw()


class Mirror:
    def __init__(self, block):
        self.b = block
        self.r = Router(block)
        self.unit = block.unit("nfet_01v8", w=2.5, l=6, guard=0, topc=1, botc=0)
        self.xc = (NCOL - 1) * P // 2          # the array's centre (unit 0 at x = 0)

    # ---- geometry of the zones ----
    def zones(self):
        ub = self.unit.bbox
        self.arr = (ub.left, (NCOL - 1) * P + ub.right)
        self.leg_units = {}
        widths = []
        for name, n, *_ in LEGS:
            sw = self.b.unit("nfet_01v8", w=2.5 * n, l=SW_L, guard=0, topc=1, botc=0)
            cas = self.b.unit("nfet_01v8", w=2.5 * n, l=1, guard=0, topc=1, botc=0)
            self.leg_units[name] = (sw, cas)
            widths.append(sw.bbox.height())     # turned by 90 degrees
        total = sum(widths) + LEG_GAP * (len(widths) - 1)
        x = self.xc - total // 2
        self.leg_x = []
        for w in widths:
            self.leg_x.append(x + w // 2)
            x += w + LEG_GAP
        core_l = min(self.arr[0], self.xc - total // 2)
        core_r = max(self.arr[1], self.xc + total - total // 2)
        self.colx = {}
        for side, cols, sign in (("L", LEFT_COLS, -1), ("R", RIGHT_COLS, 1)):
            for i, net in enumerate(cols):
                x = (core_l - 1000 - SW - i * CP) if sign < 0 else (core_r + 1000 + i * CP)
                self.colx[(side, i)] = x
        self.ring_l = self.colx[("L", len(LEFT_COLS) - 1)] - 600 - TAP
        self.ring_r = self.colx[("R", len(RIGHT_COLS) - 1)] + SW + 600
        self.core = (core_l, core_r)

    def col(self, net):
        """x of net's column (left edge)."""
        for side, cols in (("L", LEFT_COLS), ("R", RIGHT_COLS)):
            if net in cols:
                return self.colx[(side, cols.index(net))]
        raise KeyError(net)

    def draw(self):
        b, r = self.b, self.r
        self.zones()
        y = self.logic(0)                 # top edge at y = 0
        y = self.channel_k(y)
        self.shield_top = (y - 400, y - 400 - TAP)
        y = self.shield_top[1] - 400
        y = self.passives(y)
        y = self.array(y)
        y = self.legs(y)
        self.bottom = (y, y - TAP)
        self.columns()
        # the inputs from the core and the filter reach an edge on their tracks,
        # past the columns (met2 over met1): iref the left, vngf and icas the
        # right, so no route to them needs to pass the logic or the outputs
        self.edges = {("A", "iref"): self.ring_l + 100, ("A", "vngf"): self.ring_r + TAP - 100,
                      ("P", "icas"): self.ring_r + TAP - 100}
        for k, x in self.edges.items():
            r.xs[k].append(x)
        spans = r.draw((self.ring_l, self.ring_r))
        self.ring(spans)
        self.labels(spans)

    # ---------------------------------------------------------------- logic
    def logic(self, top):
        """The code logic, top edge at `top`; returns the bottom of its last lane."""
        b = self.b
        pf = b.unit("pfet_01v8", w=0.84, l=0.5, guard=0, topc=0, botc=1)
        nf = b.unit("nfet_01v8", w=0.42, l=0.5, guard=0, topc=1, botc=0)
        pd = b.unit("nfet_01v8", w=0.5, l=20, guard=0, topc=1, botc=0)
        cs = b.unit("nfet_01v8", w=10, l=12, guard=0, topc=1, botc=0)
        rs = b.unit("res_high_po_0p35", l=100, guard=0)
        x_vsw = self.col("vsw")
        # XCSW at the right end, then the pull-downs' icas riser, then the cells
        x1 = [self.ring_l + TAP + 1000 + 20700 + j * CELL for j in range(12)]
        self.x1 = x1
        x_icasv = x1[11] + 1500
        # XCSW's diffusion 0.43 um clear of the n-well
        x_cs = [x1[11] + INV2 + 1000 + 180 + 430 + cs.bbox.right + i * (cs.bbox.width() + CAP_GAP)
                for i in range(N_CSW)]
        assert x_cs[-1] + cs.bbox.right + 1000 < x_vsw, "XCSW past the vsw column"

        # y plan, top down
        y_rs = top - 1100                        # XRSW's lane centre
        vsw_rail = (y_rs - 1300, y_rs - 1000)    # met1
        ntap = (vsw_rail[0] - 500, vsw_rail[0] - 1000)
        yp = ntap[1] - 900
        yn = yp - YP_YN
        ptap = (yn - 1000, yn - 1500)
        lanes = [yn - 2200 - i * LANE for i in range(4)]
        ym = (yn + 445 + yp - 675) // 2         # the gate joints' middle

        # rails
        x_rl = self.ring_l + TAP                 # the left ring's inner edge
        b.rect("met1", x1[0] - 1500, vsw_rail[0], x_vsw + SW, vsw_rail[1])
        b.tap("n", x1[0] - 1200, ntap[1], x1[11] + INV2 + 1000, ntap[0])
        b.rect("nwell", x1[0] - 1200 - 180, yp - 740, x1[11] + INV2 + 1000 + 180, ntap[0] + 180)
        self.vdd_rail = (x1[0] - 1200 + 60, ntap[1] + 60, x1[11] + INV2 + 1000 - 60, ntap[0] - 60)
        self._strip(x_rl, ptap, x1[11] + INV2 + 1000)

        self.sk_x, self.yn = {}, yn
        for j, sk in enumerate(SK):
            xa, xb = x1[j], x1[j] + INV2
            # inverter 1 (c -> cb, on vdd) and inverter 2 (cb -> sk, PMOS source on vsw)
            tp1, tp2 = b.place(pf, xa, yp), b.place(pf, xb, yp)
            tn1, tn2 = b.place(nf, xa, yn), b.place(nf, xb, yn)
            for tp, tn, x in ((tp1, tn1, xa), (tp2, tn2, xb)):
                b.rect("met1", x - 150, yn + 215, x + 150, yp - 445)     # gate joint
                ps, pdn = pf.terminals(tp, "sd")
                ns, ndn = nf.terminals(tn, "sd")
                b.rect("met1", ns.left, ns.bottom, ns.right, ptap[0] - 60)   # NMOS source to vss
                # drains jog right to the output's met2
                b.rect("met1", pdn.left, yp + 340, x + JOG + 160, yp + 600)
                b.rect("met1", ndn.left, yn - 700, x + JOG + 160, ndn.top)
                b.via("via1", x + JOG - 130, yp + 340, x + JOG + 130, yp + 600)
                b.via("via1", x + JOG - 130, yn - 700, x + JOG + 130, yn - 440)
                if x == xa:
                    b.rect("met1", ps.left, ps.top - 10, ps.right, ntap[1] + 60)   # PMOS source to vdd
                else:
                    m = b.via("via1", ps.left, yp + 340, ps.right, yp + 600)
                    b.rect("met2", m.left, m.bottom, m.right, vsw_rail[1])
                    b.via("via1", m.left, vsw_rail[0], m.right, vsw_rail[1])
            # cb: inverter 1's output to inverter 2's gate joint
            b.rect("met2", xa + JOG - 130, yn - 700, xa + JOG + 130, yp + 600)
            b.via("via1", xa + JOG - 130, ym - 150, xa + JOG + 130, ym + 150)
            b.rect("met1", xa + JOG - 160, ym - 150, xb, ym + 150)
            # c: from the top edge to inverter 1's gate joint and on to its pull-down
            lane = lanes[j % 4]
            b.rect("met2", xa - 130, top, xa + 130, lane - 315)
            b.via("via1", xa - 150, ym - 150, xa + 150, ym + 150)
            tpd = b.place(pd, xa - pd.term["sd"][1].center().x, lane)
            src, drn = pd.terminals(tpd, "sd")
            b.via("via1", drn.left, drn.bottom, drn.right, drn.top)
            b.rect("met1", src.left, src.bottom, src.right, lane - 760)     # to the lane's tap
            # sk: inverter 2's output, down to its level in channel K
            b.rect("met2", xb + JOG - 130, yn - 700, xb + JOG + 130, yp + 600)
            self.sk_x[sk] = xb + JOG
        # each lane: the pull-downs' gate strips joined into one icas rail, a
        # p-tap strip under it (vss, to the left ring)
        for i, yl in enumerate(lanes):
            g = pd.term["g"][0]
            xs = [x1[j] - pd.term["sd"][1].center().x for j in range(i, 12, 4)]
            b.rect("met1", xs[0] + g.left, yl + g.bottom, x_icasv + 150, yl + g.top)
            b.via("via1", x_icasv - 130, yl + g.bottom - 50, x_icasv + 130, yl + g.top + 50)
            right = x1[i + 8] + 700 if i < 3 else x_cs[-1] + cs.bbox.right
            self._strip(x_rl, (yl - 700, yl - 1200), right)
        self.lane_bottom = lanes[3] - 1200
        self.icasv = (x_icasv - 130, lanes[0] + 485)   # the icas riser's met2 (x, top)
        # XCSW: gate strip up to the vsw rail, S/D strips down to the last lane's tap
        ycs = vsw_rail[0] - 400 - cs.term["g"][0].top
        for x in x_cs:
            tcs = b.place(cs, x, ycs)
            gcs = cs.terminals(tcs, "g")[0]
            b.rect("met1", gcs.left, gcs.bottom, gcs.right, vsw_rail[0])
            for s in cs.terminals(tcs, "sd"):
                b.rect("met1", s.left, s.top, s.right, lanes[3] - 760)
        # XRSW: vdd (left end, met2 down to the vdd rail) to vsw (right end)
        x_rs = x_vsw - 1500 - rs.bbox.top
        trs = b.place(rs, x_rs, y_rs, rot=90)
        left, right = sorted(rs.terminals(trs, "ends"), key=lambda e: e.left)
        b.rect("met1", right.right - SW, right.bottom, right.right, vsw_rail[1])
        busy = [(x - 400, x + 400) for j in range(12) for x in (x1[j], x1[j] + INV2 - 395)]
        xv = next(x for x in range(left.left + 150, left.right - 150, 50)
                  if all(x + 130 < a or x - 130 > c for a, c in busy))
        assert self.vdd_rail[0] < xv - 130 and xv + 130 < self.vdd_rail[2], "XRSW's vdd end off the rail"
        b.via("via1", xv - 130, left.bottom - 30, xv + 130, left.top + 30)
        b.rect("met2", xv - 130, left.top + 30, xv + 130, ntap[0] - 60)
        b.via("via1", xv - 130, ntap[1] + 60, xv + 130, ntap[0] - 60)
        # vdd up to the top edge on met2, left of the first cell's code pin
        xr_ = x1[0] - 900
        assert xr_ + 130 + 140 < x1[0] - 130 and abs(xr_ - xv) > 400
        b.via("via1", xr_ - 130, ntap[1] + 60, xr_ + 130, ntap[0] - 60)
        b.rect("met2", xr_ - 130, ntap[1] + 60, xr_ + 130, top)
        self.vdd_riser = xr_ - 130
        self.vsw_top = vsw_rail[1]
        self.code_pins = {f"c{sk[1:]}": x1[j] for j, sk in enumerate(SK)}
        self.top = top
        return self.lane_bottom

    def _strip(self, x1, ys, x2):
        """A p-tap strip from the left ring's inner edge x1 to x2 between ys,
        contacted to met1 along it; its li and met1 run on into the ring's."""
        b = self.b
        y2, y1 = ys
        b.rect("tap", x1, y1, x2, y2)
        b.rect("psdm", x1 - 125, y1 - 125, x2 + 125, y2 + 125)
        inner = (x1 + 120, y1 + 120, x2 - 120, y2 - 120)
        b._cuts("licon", inner, 170, 170)
        b._cuts("mcon", inner, 170, 190)
        b.rect("li", x1 - 200, y1 + 40, x2 - 40, y2 - 40)
        b.rect("met1", x1 - 200, y1 + 60, x2 - 60, y2 - 60)

    # ------------------------------------------------------------ channel K
    def channel_k(self, top):
        """Each bit's sk on met1 out to its column: outputs 1 and 2 left, 3 and
        4 right; the outermost column takes the highest level."""
        b = self.b
        levels = {}
        for i in range(6):
            levels[SK[i]] = levels[SK[6 + i]] = top - 600 - i * KP
        self.k_level = levels
        for sk, yk in levels.items():
            xs = self.sk_x[sk]
            xcol = self.col(sk)
            b.rect("met2", xs - 130, self.yn - 700, xs + 130, yk - 150)
            b.via("via1", xs - 130, yk - 150, xs + 130, yk + 150)
            if xcol < xs:
                b.rect("met1", xcol, yk - 150, xs + 160, yk + 150)
            else:
                b.rect("met1", xs - 160, yk - 150, xcol + SW, yk + 150)
        return top - 600 - 5 * KP - 150

    # ------------------------------------------------------------ passives
    def passives(self, top):
        """Caps row, two XRG lanes, channel P, two XRG lanes, two XRN lanes."""
        b, r = self.b, self.r
        cap = b.unit("nfet_01v8", w=10, l=12, guard=0, topc=0, botc=1)
        xmb = b.unit("nfet_01v8", w=0.42, l=5, guard=0, topc=1, botc=0)
        rg = b.unit("res_high_po_0p35", l=100, guard=0)
        rn = b.unit("res_high_po_0p35", l=50, guard=0)
        cb = cap.bbox
        # caps row: XCG1, XCG2, XCCS, XMB, XCG3, XCG4, centred on the array
        order = ["g1", "g2", "icas", "XMB", "g3", "g4"]
        widths = [xmb.bbox.width() if n == "XMB" else cb.width() for n in order]
        total = sum(widths) + CAP_GAP * (len(order) - 1)
        x = self.xc - total // 2
        ycap = top - cb.top
        cap_pins = []
        for n, w in zip(order, widths):
            xm = x + w // 2
            if n == "XMB":
                t = b.place(xmb, xm, ycap + cb.bottom - xmb.bbox.bottom)
                s, d = xmb.terminals(t, "sd")
                g = xmb.terminals(t, "g")[0]
                b.rect("met1", g.right - 300, d.bottom + 100, d.right, g.top)   # diode: gate to drain
                cap_pins += [("icas", d.left, d.right, d.top), ("vss", s.left, s.right, s.top)]
            else:
                t = b.place(cap, xm, ycap)
                g = cap.terminals(t, "g")[0]
                for s in cap.terminals(t, "sd"):
                    b.rect("met1", s.left, s.bottom, s.right, self.shield_top[1] + 60)
                cap_pins.append((n, xm - SW // 2, xm + SW // 2, g.top))
            x += w + CAP_GAP
        y = ycap + cb.bottom - 300
        # XRG lanes: two above channel P (their ends' stubs down into it, on each
        # pad's left part), two under it (stubs up, on each pad's right part, so
        # no stub from above meets one from below); in each pair the lane whose
        # stubs pass the other is the one not shifted
        half = rg.bbox.width() // 2
        u = [y - 400 - half - i * RES_PITCH for i in range(2)]
        p_top = u[1] - half - 300
        p_bot = r.channel("P", CH_P, p_top)
        lo = [p_bot - 300 - half - i * RES_PITCH for i in range(2)]
        res_pins = []
        for yl, shift, (lnet, rnet), up in ((u[0], 0, ("g1", "icas"), False),
                                            (u[1], RES_STEP, ("icas", "g3"), False),
                                            (lo[0], -RES_STEP, ("g2", "icas"), True),
                                            (lo[1], 0, ("icas", "g4"), True)):
            t = b.place(rg, self.xc + shift, yl, rot=90)
            for net, e in zip((lnet, rnet), sorted(rg.terminals(t, "ends"), key=lambda e: e.left)):
                x1 = e.right - SW if up else e.left
                res_pins.append((net, x1, x1 + SW, yl, up))
        for net, x1, x2, y0 in cap_pins:
            r.stub(net, "P", x1, x2, y0)
        for net, x1, x2, y0, up in res_pins:
            r.stub(net, "P", x1, x2, y0 + (-125 if up else 125))
        # the icas riser from the pull-downs lands on P's icas track
        xi, yi = self.icasv
        b.rect("met2", xi, yi, xi + 260, r.y[("P", "icas")])
        r.xs[("P", "icas")].extend([xi, xi + 260])
        y = lo[1] - half - 300
        # XRN lanes (rpm implants of neighbouring lanes 1.03 um apart: rpm.2): a (upper) and b (lower), each vgk's resistor with its vngf end
        # inwards; b lies inside a, so a's outer stubs pass b's ends, and a's
        # inner ends join on a bar whose stub passes down b's middle gap onto b's
        ha = rn.bbox.width() // 2
        ya, yb = y + 300 - (RES_PITCH - 2 * ha) - ha, y + 300 - (RES_PITCH - 2 * ha) - ha - RES_PITCH
        pad = rn.term["ends"][1].top                     # a pad's outer edge from the centre
        gap_b = 1400                                     # rpm implants 0.94 um apart
        gap_a = gap_b + 2 * 600
        self.xrn = {}
        for yl, gap, (ln, rn_) in ((ya, gap_a, ("vg1", "vg3")), (yb, gap_b, ("vg2", "vg4"))):
            tl = b.place(rn, self.xc - gap // 2 - pad, yl, rot=90)
            tr = b.place(rn, self.xc + gap // 2 + pad, yl, rot=90)
            ll, lr = sorted(rn.terminals(tl, "ends"), key=lambda e: e.left)
            rl, rr = sorted(rn.terminals(tr, "ends"), key=lambda e: e.left)
            b.rect("met1", lr.left, lr.bottom, rl.right, lr.top)      # the inner (vngf) ends joined
            self.xrn[yl] = (ll, rr, lr, rl)
        ll, rr, lr, rl = self.xrn[ya]
        b.rect("met1", self.xc - 150, ya, self.xc + 150, yb)          # a's vngf bar down to b's
        self.xrn_stubs = [("vg1", ll.left, ll.left + SW, ya), ("vg3", rr.right - SW, rr.right, ya)]
        ll, rr, lr, rl = self.xrn[yb]
        self.xrn_stubs += [("vg2", ll.left, ll.left + SW, yb), ("vg4", rr.right - SW, rr.right, yb),
                           ("vngf", self.xc - 150, self.xc + 150, yb)]
        return yb - ha - 300

    # ------------------------------------------------------------ array
    def array(self, top):
        b, r, unit = self.b, self.r, self.unit
        ub = unit.bbox
        y = r.channel("A", CH_A, top)
        for net, x1, x2, y0 in self.xrn_stubs:
            r.stub(net, "A", x1, x2, y0)
        chans = [("A", "M1", CH_M1), ("M1", "M2", CH_M2), ("M2", "C", CH_C)]
        self.row_y = []
        for (up, down, entries), groups in zip(chans, ROWS):
            yc = y - 300 - ub.top
            self.row_y.append(yc)
            y = r.channel(down, entries, yc + ub.bottom - 300)
            for c, g in enumerate(groups):
                t = b.place(unit, c * P, yc)
                gs = unit.terminals(t, "g")[0]
                src, drn = unit.terminals(t, "sd")
                r.stub(gate_net(g), up, c * P - SW // 2, c * P + SW // 2, gs.bottom)
                r.stub("vss", down, src.left, src.right, src.top)
                r.stub(drain_net(g), down, drn.left, drn.right, drn.top)
            # one nsdm over the row: the units' own implants sit 170 nm apart (nsdm.1: 380)
            nb = unit.cell.bbox_per_layer(b.layer("nsdm"))
            b.rect("nsdm", nb.left, yc + nb.bottom, (NCOL - 1) * P + nb.right, yc + nb.top)
        return y

    # ------------------------------------------------------------ legs
    def legs(self, top):
        """Each group's switch over its cascode, turned by 90 degrees: the top
        strip (the group's drain net) rises to channel C, the strips between
        them (the switch node) are joined, the bottom strip (the output) drops
        to its track; gates at the left ends, the switch's up, the cascode's down."""
        b, r = self.b, self.r
        # turned by 90 degrees, a unit's x extent becomes its y extent
        sw0, cas0 = self.leg_units["R"]
        dif = b.layer("diff")
        ysw = top - 300 - sw0.bbox.right
        ycas = ysw - (LEG_DIFF + cas0.cell.bbox_per_layer(dif).right - sw0.cell.bbox_per_layer(dif).left)
        g_top = ycas + cas0.bbox.left - 300
        y = r.channel("G", CH_G, g_top)
        # stubs of the bottom row's strips in channel C, which the x stubs must miss
        busy = []
        for c in range(NCOL):
            for s in self.unit.terminals(db.Trans(c * P, 0), "sd"):
                busy.append((s.left - 140, s.right + 140))
        for (name, n, x, yn, sg, cg, out), xm in zip(LEGS, self.leg_x):
            sw, cas = self.leg_units[name]
            ts = b.place(sw, xm, ysw, rot=90)
            tc = b.place(cas, xm, ycas, rot=90)
            gs = sw.terminals(ts, "g")[0]
            gc = cas.terminals(tc, "g")[0]
            s_bot, s_top = sorted(sw.terminals(ts, "sd"), key=lambda e: e.bottom)
            c_bot, c_top = sorted(cas.terminals(tc, "sd"), key=lambda e: e.bottom)
            b.rect("met1", max(s_bot.left, c_top.left), c_top.bottom, min(s_bot.right, c_top.right), s_bot.top)
            r.stub(sg, "C", gs.left - 70, gs.right, gs.bottom)
            r.stub(cg, "G", gc.left - 70, gc.right, gc.top)
            xs = next(xx for xx in range(s_top.right - SW, s_top.left, -20)
                      if all(xx + SW <= a or xx >= c for a, c in busy))
            r.stub(x, "C", xs, xs + SW, s_top.bottom)
            r.stub(out, "G", c_bot.right - SW, c_bot.right, c_bot.top)
        # one nsdm over the legs: a switch's and its cascode's own implants sit 120 nm apart
        ns = b.layer("nsdm")
        first = [u.cell.bbox_per_layer(ns) for u in self.leg_units[LEGS[0][0]]]
        last = [u.cell.bbox_per_layer(ns) for u in self.leg_units[LEGS[-1][0]]]
        x0 = self.leg_x[0] - max(bb.top for bb in first)
        x1 = self.leg_x[-1] - min(bb.bottom for bb in last)
        b.rect("nsdm", x0, ycas + cas0.bbox.left, x1, ysw + sw0.bbox.right)
        return y

    # ------------------------------------------------------------ columns
    def columns(self):
        r = self.r
        ext = {}
        for side, cols in (("L", LEFT_COLS), ("R", RIGHT_COLS)):
            for i, net in enumerate(cols):
                if net == "vss":
                    continue
                x = self.colx[(side, i)]
                if net in SK:
                    top = self.k_level[net] + 150
                    ext[(side, i)] = r.column(net, x, hi=top)
                elif net == "vsw":
                    ext[(side, i)] = r.column(net, x, hi=self.vsw_top)
                else:
                    ext[(side, i)] = r.column(net, x)
        # shields: as long as their neighbours, on every vss track they cross
        for side, cols in (("L", LEFT_COLS), ("R", RIGHT_COLS)):
            for i, net in enumerate(cols):
                if net != "vss":
                    continue
                nb = [ext[(side, j)] for j in (i - 1, i + 1) if (side, j) in ext]
                top = max(t for t, _ in nb)
                bot = min(bo for _, bo in nb)
                x = self.colx[(side, i)]
                top = min(top, self.shield_top[1])
                r.column("vss", x, lo=bot, hi=top)

    # ------------------------------------------------------------ ring, labels
    def ring(self, spans):
        b = self.b
        top = self.top - 500
        bot = self.bottom
        b.tap("p", self.ring_l, bot[1], self.ring_r + TAP, bot[0])
        for tx in (self.ring_l, self.ring_r):
            b.tap("p", tx, bot[0], tx + TAP, top)
            b.rect("li", tx + 40, bot[0] - 40, tx + TAP - 40, top - 40)
            b.rect("met1", tx + 60, bot[0] - 60, tx + TAP - 60, top - 60)
        # li-only tap strips across the channels and under channel K
        strips = [(ty + 210, ty - 210) for ty in self.r.taps] + [self.shield_top]
        for y2, y1 in strips:
            x1, x2 = self.ring_l + TAP, self.ring_r
            b.rect("tap", x1, y1, x2, y2)
            b.rect("psdm", x1 - 125, y1 - 125, x2 + 125, y2 + 125)
            b._cuts("licon", (x1 + 120, y1 + 120, x2 - 120, y2 - 120), 170, 170)
            b.rect("li", x1 - 200, y1 + 40, x2 + 200, y2 - 40)
        # the strip under channel K carries met1 over the caps row, for their S/D strips
        y2, y1 = self.shield_top
        x1, x2 = self.core[0] + 1000, self.core[1] - 1000
        b._cuts("mcon", (x1 + 120, y1 + 120, x2 - 120, y2 - 120), 170, 190)
        b.rect("met1", x1 + 60, y1 + 60, x2 - 60, y2 - 60)

    def labels(self, spans):
        b, r = self.b, self.r
        b.label("met1", self.ring_l + TAP // 2, (self.top + self.bottom[1]) // 2, "vss")
        b.label("met2", self.vdd_riser + 130, self.top - 150, "vdd")
        for pin, x in self.code_pins.items():
            b.label("met2", x, self.top - 150, pin)
        for (ch, net), x in self.edges.items():
            b.label("met2", x + (100 if x < self.xc else -100), r.y[(ch, net)], net)
        for net in ("iout1", "iout2", "iout3", "iout4", "isense1", "isense2"):
            a, c = spans[("G", net)]
            b.label("met2", (a + c) // 2, r.y[("G", net)], net)


def _check_centroids():
    """Every group of 2 and 4 units has its centroid on the array's centre, in x
    and y; the single units lie on the middle row, in pairs symmetric about the
    centre, as near it as the row allows."""
    cx, cy = (NCOL - 1) / 2, 1
    cells = {}
    for r, row in enumerate(ROWS):
        for c, g in enumerate(row):
            cells.setdefault(g, []).append((c, r))
    for g, pos in cells.items():
        if g == "D":
            continue
        n = 4 if g == "R" or g.endswith(".2") else 2 if g.endswith(".1") else 1
        assert len(pos) == n, g
        if n > 1:
            assert sum(c for c, _ in pos) == n * cx and sum(r for _, r in pos) == n * cy, g
    offs = {g: cells[g][0][0] - cx for g in SINGLES}
    assert all(cells[g][0][1] == cy for g in SINGLES)
    assert sorted(abs(o) for o in offs.values()) == [0.5, 0.5, 1.5, 1.5, 2.5, 2.5]
    for a, c in (("O1.0", "O2.0"), ("O3.0", "O4.0"), ("S1", "S2")):
        assert offs[a] == -offs[c], (a, c)
    for row in ROWS:
        assert row[0] == "D" and row[-1] == "D"
