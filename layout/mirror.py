"""tahgm_mirror: the matched array, the cascode row and the cascode-bias diode.

Floor plan, top to bottom: p-tap; channel A (row A gates); row A of the
array; channel M (row A drains and sources, row B gates); row B; channel C
(row B drains and sources, cascode sources and drains); the cascode row;
channel G (cascode gates, each output's on its own track between vss
shields); the output cascodes' gate resistors, one a lane; p-tap. Channels
hold horizontal met2 tracks, one net a track; units reach them with vertical
met1 stubs; nets that span channels go down met1 columns right of the array.
A p-tap ring closes the block.
"""

# ---- the matched array: 2 rows x 13 units, W=2.5 L=6 ----
# Columns 0 and 12 are dummies (every terminal on vss). Row B is row A turned
# by 180 degrees about the array's centre (point symmetry), so each 4-unit
# group (reference R, outputs 1..4) has its centroid at the centre; the two
# sense units S1, S2 take the centre column.
ROW_A = ["D", "O1", "O2", "R", "O3", "O4", "S1", "O1", "O2", "R", "O3", "O4", "D"]
ROW_B = ["D", "O4", "O3", "R", "O2", "O1", "S2", "O4", "O3", "R", "O2", "O1", "D"]

GATE = {"R": "iref", "D": "vss"}  # every other array unit is on vngf
DRAIN = {"R": "xr", "O1": "xo1", "O2": "xo2", "O3": "xo3", "O4": "xo4",
         "S1": "xs1", "S2": "xs2", "D": "vss"}

# ---- the cascode row, under array columns (centre of the device's x) ----
# (column, source net, drain net, gate net, W, L)
CASCODES = [(2, "xo1", "iout1", "g1", 10, 1), (3, "xo2", "iout2", "g2", 10, 1),
            (4, "xr", "iref", "icas", 10, 1), (5, "xs1", "isense1", "icas", 2.5, 1),
            (7, "xs2", "isense2", "icas", 2.5, 1), (8, "xo3", "iout3", "g3", 10, 1),
            (9, "xo4", "iout4", "g4", 10, 1)]
BIAS_COL = 11                     # XMB, the weak icas diode, beside them

P = 7000    # unit pitch: 480 nm between neighbouring S/D strips after the vias widen them
T = 520     # track pitch
TW = 340    # track width: holds via1's met2 enclosure (320) inside the track
SW = 300    # gate stub and column width
TAP = 500   # p-tap strip width

CH_A = ["vss", "vngf", "iref"]
# the units' drain tracks between vss shields ("vss.N", tied to the ring at
# both ends): side by side along the array they coupled 15 to 16 fF from one
# output's drain to its neighbour's (extracted), a path past the cascodes'
# gates; between shields, 1.3 fF
XO_SHIELDED = ["xr", "vss.2", "xo1", "vss.3", "xo2", "vss.4", "xo3", "vss.5", "xo4", "vss.6"]
# TAP: a slot for a p-tap strip across channel M (li only, so the stubs'
# met1 crosses it): the shields widen the channels, and it keeps both rows'
# diffusion within 15 um of a tap (LU.2)
TAP_SLOT = "|tap|"
CH_M = ["vss", "xr", "vss.2", "xo1", "vss.3", "xo2", TAP_SLOT, "vss.4", "xo3", "vss.5", "xo4",
        "vss.6", "xs1", "vngf", "iref"]
CH_C = ["vss", *XO_SHIELDED, "xs1", "xs2", "iref",
        "iout1", "iout2", "iout3", "iout4", "isense1", "isense2", "icas"]
# the output gates' tracks between vss shields, so that no two of them (nor
# one and icas) lie side by side: a kick on one gate line reaches another
# only through its resistor and icas
CH_G = ["icas", "vss", "g1", "vss.2", "g2", "vss.3", "g3", "vss.4", "g4"]

# ---- the output cascodes' gate resistors (XRG1..4: icas to gk) ----
# One 100 um res_high_po_0p35 a lane, lying along the block under channel G,
# gate end on the left, icas end on the right. Each lane starts RES_STEP
# further right than the one below it, so every gate end's stub rises past
# the lanes above, and every icas end reaches a common strap right of them.
RES_L = 100
RES_LANES = ["g1", "g2", "g3", "g4"]     # top to bottom
RES_PITCH = 2300                          # rpm implants (1.27 um) 1.03 um apart
RES_STEP = 3000
COLUMNS = ["iref", "vngf", "xr", "xo1", "xo2", "xo3", "xo4", "xs1", "icas"]
PORTS_ON_TRACKS = ["iout1", "iout2", "iout3", "iout4", "isense1", "isense2"]


def draw(block):
    # gate contacted at one end only, so the S/D strips run on in met1 past the other
    unit = block.unit("nfet_01v8", w=2.5, l=6, guard=0, topc=1, botc=0)
    ncols = len(ROW_A)
    _check_centroids()

    pins = []       # (net, channel, x1, x2, y_from): a vertical met1 stub to a track
    tracks = {}     # channel -> {net: y centre}

    def channel(name, nets, top):
        """Tracks from `top` down; returns the channel's bottom."""
        tracks[name] = {n: top - 400 - i * T for i, n in enumerate(nets)}
        return top - 400 - (len(nets) - 1) * T - 400

    ub = unit.bbox
    y = 0
    tap_top = (y, y - TAP)
    y = channel("A", CH_A, y - TAP - 300)
    ya = y - 300 - ub.top
    y = channel("M", CH_M, ya + ub.bottom - 300)
    yb = y - 300 - ub.top
    y = channel("C", CH_C, yb + ub.bottom - 300)

    # array units: gate stub up to the channel above, S/D stubs down to the channel below
    for row, yc, up, down in (("A", ya, "A", "M"), ("B", yb, "M", "C")):
        groups = ROW_A if row == "A" else ROW_B
        for col, grp in enumerate(groups):
            t = block.place(unit, col * P, yc)
            g = unit.terminals(t, "g")[0]
            src, drn = unit.terminals(t, "sd")
            gate = GATE.get(grp, "vngf")
            pins.append((gate, up, col * P - SW // 2, col * P + SW // 2, g.bottom))
            pins.append(("vss", down, src.left, src.right, src.top))
            pins.append((DRAIN[grp], down, drn.left, drn.right, drn.top))
        # one nsdm over the row: the units' own implants sit 170 nm apart (nsdm.1: 380)
        nb = unit.cell.bbox_per_layer(block.layer("nsdm"))
        block.rect("nsdm", nb.left, yc + nb.bottom, (len(groups) - 1) * P + nb.right, yc + nb.top)

    # cascode row: gates at the bottom (down to channel G), S/D up to channel C
    devs = CASCODES + [(BIAS_COL, "vss", "icas", "icas", 0.42, 5)]
    top_row = y - 300
    lowest_gate = top_row
    for col, s, d, gn, w, l in devs:
        u = block.unit("nfet_01v8", w=w, l=l, guard=0, topc=0, botc=1)
        sd_top = u.term["sd"][0].top
        t = block.place(u, col * P, top_row - sd_top)
        g = u.terminals(t, "g")[0]
        src, drn = u.terminals(t, "sd")
        pins.append((gn, "G", col * P - SW // 2, col * P + SW // 2, g.top))
        pins.append((s, "C", src.left, src.right, src.bottom))
        pins.append((d, "C", drn.left, drn.right, drn.bottom))
        lowest_gate = min(lowest_gate, g.bottom, (top_row - sd_top) + u.bbox.bottom)
    # a p-tap strip under the cascode row keeps its diffusion within 15 um of
    # a tap (LU.2) now that the resistors push the ring's bottom down;
    # contacted on li only, so the gate stubs' met1 crosses it, and joined
    # to the ring's sides by its li
    x_ltap = ub.left - 1000 - TAP
    tap_mid = (lowest_gate - 300, lowest_gate - 300 - TAP)
    y = channel("G", CH_G, tap_mid[1] - 300)

    # gate resistors: lane k's gate end rises to gk's track, its icas end
    # runs right to the strap, which rises to icas's track
    res = block.unit("res_high_po_0p35", l=RES_L, guard=0)
    half = res.bbox.width() // 2           # the rpm implant's half width, across the lane
    x_res = x_ltap + TAP + 1500 + res.bbox.height() // 2   # bottom lane's centre
    n = len(RES_LANES)
    y_lane = [y - 300 - half - i * RES_PITCH for i in range(n)]
    right_ends = []
    for i, net in enumerate(RES_LANES):
        t = block.place(res, x_res + (n - 1 - i) * RES_STEP, y_lane[i], rot=90)
        left, right = sorted(res.terminals(t, "ends"), key=lambda b: b.left)
        pins.append((net, "G", left.left, left.left + SW, left.center().y))
        right_ends.append(right)
    x_strap = max(b.right for b in right_ends) + 600
    for b in right_ends:
        block.rect("met1", b.left, b.bottom, x_strap + SW, b.top)
    pins.append(("icas", "G", x_strap, x_strap + SW, right_ends[-1].bottom))
    tap_bot = (y_lane[-1] - half - 1500, y_lane[-1] - half - 1500 - TAP)

    # stubs and their vias
    xs = {}  # net -> list of x of its vias (track extent)
    for net, ch, x1, x2, y0 in pins:
        ty = tracks[ch][net]
        if ty < y0:       # down to the track
            block.rect("met1", x1, y0, x2, ty - TW // 2)
        else:             # up to the track
            block.rect("met1", x1, y0, x2, ty + TW // 2)
        block.via("via1", x1, ty - TW // 2, x2, ty + TW // 2)
        xs.setdefault((ch, net), []).extend([x1, x2])

    # columns right of the array, then the right tap
    x_arr = (ncols - 1) * P + ub.right
    col_x = {n: x_arr + 1000 + i * T for i, n in enumerate(COLUMNS)}
    x_rtap = max(x_arr + 1000 + len(COLUMNS) * T + 500, x_strap + SW + 1000)
    for net, cx in col_x.items():
        ys = [tracks[ch][net] for ch in tracks if net in tracks[ch]]
        block.rect("met1", cx, max(ys) + TW // 2, cx + SW, min(ys) - TW // 2)
        for ch in tracks:
            if net in tracks[ch]:
                ty = tracks[ch][net]
                block.via("via1", cx, ty - TW // 2, cx + SW, ty + TW // 2)
                xs.setdefault((ch, net), []).extend([cx, cx + SW])

    # p-tap ring (vss, body of every device)
    block.tap("p", x_ltap, tap_top[0], x_rtap + TAP, tap_top[1])
    block.tap("p", x_ltap, tap_bot[0], x_rtap + TAP, tap_bot[1])
    for tx in (x_ltap, x_rtap):
        # the side strips abut the top and bottom ones: their li and met1
        # are drawn on through the joints, which the strips' insets would notch
        block.tap("p", tx, tap_top[1], tx + TAP, tap_bot[0])
        block.rect("li", tx + 40, tap_top[0] - 40, tx + TAP - 40, tap_bot[1] + 40)
        block.rect("met1", tx + 60, tap_top[0] - 60, tx + TAP - 60, tap_bot[1] + 60)
    strips = [tap_mid] + [(ty + 210, ty - 210) for ch in tracks
                          for net, ty in tracks[ch].items() if net == TAP_SLOT]
    for y2, y1 in strips:
        x1, x2 = x_ltap + TAP, x_rtap
        block.rect("tap", x1, y1, x2, y2)
        block.rect("psdm", x1 - 125, y1 - 125, x2 + 125, y2 + 125)
        block._cuts("licon", (x1 + 120, y1 + 120, x2 - 120, y2 - 120), 170, 170)
        block.rect("li", x1 - 200, y1 + 40, x2 + 200, y2 - 40)

    # vss tracks (and shields, "vss.N") run from tap to tap
    for ch in tracks:
        for net, ty in tracks[ch].items():
            if net.split(".")[0] != "vss":
                continue
            for tx in (x_ltap, x_rtap):
                block.via("via1", tx + 60, ty - TW // 2, tx + TAP - 60, ty + TW // 2)
                xs.setdefault((ch, net), []).extend([tx + 60, tx + TAP - 60])

    # the tracks themselves, over the extent of their vias
    for (ch, net), xx in xs.items():
        ty = tracks[ch][net]
        block.rect("met2", min(xx) - 100, ty - TW // 2, max(xx) + 100, ty + TW // 2)

    # ports on metal in the top cell
    block.label("met1", x_ltap + TAP // 2, (tap_top[0] + tap_bot[1]) // 2, "vss")
    for net in ("iref", "vngf", "icas"):
        ty = tracks["M" if net != "icas" else "G"][net]
        block.label("met1", col_x[net] + SW // 2, ty, net)
    for net in PORTS_ON_TRACKS:
        block.label("met2", max(xs[("C", net)]) - 50, tracks["C"][net], net)


def _check_centroids():
    """Each 4-unit group's centroid at the array's centre, in x and y."""
    centre = (len(ROW_A) - 1) / 2
    for grp in ("R", "O1", "O2", "O3", "O4"):
        cells = [(c, 0) for c, g in enumerate(ROW_A) if g == grp]
        cells += [(c, 1) for c, g in enumerate(ROW_B) if g == grp]
        assert len(cells) == 4, grp
        assert sum(c for c, _ in cells) / 4 == centre and sum(r for _, r in cells) == 2, grp

