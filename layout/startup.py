"""tahgm_startup: sense, Schmitt triggers, logic, the delay and its detector, Rh, the replica and Cd.

Folded into five rows of a Stack (wiring.py), bottom to top: Rh; the
headroom replica and its comparator; the pd-pulse path (pdl, st, Cd's
clears, the detector, de, std) and vnc's hold; the delay's copy, its
mirror and charge switches, and the enable logic; the current sense, its
Schmitt trigger, the injection and the holds of vpc and icas. Nets in more
than one row are joined by met2 trunks right of the rows; Cd lies over the
rows' right ends, its plates dropping onto the d and vss trunks.
"""

from tahgm_layout import on_grid
from wiring import STUB, Stack, stack

PORTS = ("vdd", "vss", "pd", "inj", "vpc", "vng", "vnc", "icas", "st", "std")

N, P = "nfet_01v8", "pfet_01v8"
R35 = "res_high_po_0p35"
CD = 23              # um, side of Cd's MIM unit (as in the schematic)
CAPM = (89, 44)      # the kit's MIM layer

# MOS: drain, gate, source, body, W, L (um). Resistors, on their sides:
# left end, right end, body, L.
DEVICES = {
    # current sense and threshold load
    "XMS":   (N, "sa",   "vng", "vss", "vss", 4, 4),
    "XMSC":  (N, "sns",  "vnc", "sa",  "vss", 2, 1),
    "XML1":  (P, "lm",   "vss", "vdd", "vdd", 0.5, 20),
    "XML2":  (P, "sns",  "vss", "lm",  "vdd", 0.5, 20),
    # Schmitt inverter sns -> s1
    "XMQP1": (P, "qp",   "sns", "vdd", "vdd", 0.84, 0.5),
    "XMQP2": (P, "s1",   "sns", "qp",  "vdd", 0.84, 0.5),
    "XMQFP": (P, "qp",   "s1",  "vss", "vdd", 0.42, 0.5),
    "XMQN2": (N, "s1",   "sns", "qn",  "vss", 0.42, 0.5),
    "XMQN1": (N, "qn",   "sns", "vss", "vss", 0.42, 0.5),
    "XMQFN": (N, "qn",   "s1",  "vdd", "vss", 0.42, 0.5),
    # pdl, en = NOR(s1, pd), enb
    "XMIP":  (P, "pdl",  "pd",  "vdd", "vdd", 0.84, 0.5),
    "XMEP1": (P, "ep",   "s1",  "vdd", "vdd", 0.84, 0.5),
    "XMEP2": (P, "en",   "pd",  "ep",  "vdd", 0.84, 0.5),
    "XMBP":  (P, "enb",  "en",  "vdd", "vdd", 0.84, 0.5),
    "XMHN":  (P, "vnc",  "enb", "vdd", "vdd", 0.42, 1),
    "XMIN":  (N, "pdl",  "pd",  "vss", "vss", 0.42, 0.5),
    "XMEN1": (N, "en",   "s1",  "vss", "vss", 0.42, 0.5),
    "XMEN2": (N, "en",   "pd",  "vss", "vss", 0.42, 0.5),
    "XMBN":  (N, "enb",  "en",  "vss", "vss", 0.42, 0.5),
    # injection, cascode and icas holds
    "XMINJ": (N, "inj",  "en",  "vss", "vss", 1, 2),
    "XMHV":  (N, "vpc",  "en",  "vss", "vss", 0.42, 1),
    "XMHI":  (P, "icas", "enb", "vdd", "vdd", 1, 0.5),
    # st = NAND(s1, pdl)
    "XMTP1": (P, "st",   "s1",  "vdd", "vdd", 0.84, 0.5),
    "XMTP2": (P, "st",   "pdl", "vdd", "vdd", 0.84, 0.5),
    "XMTN1": (N, "st",   "s1",  "tn",  "vss", 0.42, 0.5),
    "XMTN2": (N, "tn",   "pdl", "vss", "vss", 0.42, 0.5),
    # delay: clear of Cd, the core-current copy and its mirror, the charge switches
    "XMDN":  (N, "d",    "st",  "vss", "vss", 2, 0.15),
    "XMDN2": (N, "d",    "hdb", "vss", "vss", 2, 0.15),
    "XMDS1": (N, "ds1",  "vng", "vss", "vss", 4, 4),
    "XMDS2": (N, "ds2",  "vng", "ds1", "vss", 4, 4),
    "XMDS3": (N, "ds3",  "vng", "ds2", "vss", 4, 4),
    "XMDS4": (N, "ds4",  "vng", "ds3", "vss", 4, 4),
    "XMDS5": (N, "ds",   "vng", "ds4", "vss", 4, 4),
    "XMDSC": (N, "dm",   "vnc", "ds",  "vss", 2, 1),
    "XMDM":  (P, "dm",   "dm",  "vdd", "vdd", 6, 3),
    "XMDC":  (P, "dq",   "dm",  "vdd", "vdd", 6, 3),
    "XMDP":  (P, "dr",   "st",  "dq",  "vdd", 0.84, 0.5),
    "XMDP2": (P, "d",    "hdb", "dr",  "vdd", 0.84, 0.5),
    # level detector d -> db, its load, keeper and pull-ups
    "XMDK":  (N, "db",   "d",   "vss", "vss", 2.5, 6),
    "XMDL":  (P, "dl",   "dm",  "vdd", "vdd", 6, 3),
    "XMDLS": (P, "db",   "de",  "dl",  "vdd", 0.84, 0.5),
    "XMDKP": (P, "d",    "db",  "vdd", "vdd", 1, 0.5),
    "XMDU1": (P, "db",   "enb", "vdd", "vdd", 0.42, 0.5),
    "XMDU2": (P, "db",   "hd",  "vdd", "vdd", 0.42, 0.5),
    # Schmitt inverter db -> de
    "XMRP1": (P, "rp",   "db",  "vdd", "vdd", 0.84, 0.5),
    "XMRP2": (P, "de",   "db",  "rp",  "vdd", 0.84, 0.5),
    "XMRFP": (P, "rp",   "de",  "vss", "vdd", 0.42, 0.5),
    "XMRN2": (N, "de",   "db",  "rn",  "vss", 0.42, 0.5),
    "XMRN1": (N, "rn",   "db",  "vss", "vss", 0.42, 0.5),
    "XMRFN": (N, "rn",   "de",  "vdd", "vss", 0.42, 0.5),
    # headroom replica and its comparator
    "XRH1":  (R35, "vdd", "hs", "vss", 88),
    "XMHP":  (P, "hp",   "hp",  "hs",  "vdd", 15, 3),
    "XRH2":  (R35, "vdd", "hq", "vss", 88),
    "XMHQ":  (P, "hd",   "hp",  "hq",  "vdd", 15, 3),
    "XMHIP": (P, "hdb",  "hd",  "vdd", "vdd", 0.84, 0.5),
    "XMHC":  (N, "hp",   "vnc", "hn",  "vss", 2, 1),
    "XMHM":  (N, "hn",   "vng", "vss", "vss", 4, 4),
    "XMHKC": (N, "hd",   "vnc", "hkc", "vss", 2, 1),
    "XMHK":  (N, "hkc",  "vng", "vss", "vss", 3.44, 4),
    "XMHS":  (N, "hk",   "vng", "vss", "vss", 0.5, 20),
    "XMHW":  (N, "hkc",  "hdb", "hk",  "vss", 0.42, 0.15),
    "XMHIN": (N, "hdb",  "hd",  "vss", "vss", 0.42, 0.5),
    "XMHPD": (N, "hd",   "pd",  "vss", "vss", 0.42, 0.5),
    # std = NAND(de, hd, pdl)
    "XMSP1": (P, "std",  "de",  "vdd", "vdd", 0.84, 0.5),
    "XMSP2": (P, "std",  "hd",  "vdd", "vdd", 0.84, 0.5),
    "XMSP3": (P, "std",  "pdl", "vdd", "vdd", 0.84, 0.5),
    "XMSN1": (N, "std",  "de",  "sn",  "vss", 0.42, 0.5),
    "XMSN2": (N, "sn",   "hd",  "sn2", "vss", 0.42, 0.5),
    "XMSN3": (N, "sn2",  "pdl", "vss", "vss", 0.42, 0.5),
}

# The rows, bottom to top, each left to right. The pd-pulse path to std
# (pd -> pdl -> st -> d -> db -> de -> std) lies in one row: a 20 ns pd
# pulse must set std before pd falls. It runs from pd's inverter at the
# right, by the channel with the pd, st and d trunks, to std at the left.
# XMHI, the icas hold, ends the top row, so that icas's bus (its port) is
# the block's top edge; XMHN, the vnc hold, ends the pd row instead, whose
# end has room before the channel and whose nets are all trunks: both in
# the top row would move the channel 1.8 um right (+169 um2, against +43
# for vnc's one bus in the pd row).
ROWS = [
    ["XRH1", "XRH2"],
    ["XMHS", "XMHW", "XMHK", "XMHKC", "XMHM", "XMHC",
     "XMHIN", "XMHIP", "XMHQ", "XMHP"],
    ["XMSN3", "XMSN2", "XMSN1", "XMSP3", "XMSP2", "XMSP1", "XMRFN", "XMRN1",
     "XMRN2", "XMRFP", "XMRP2", "XMRP1", "XMDU2", "XMDU1", "XMDLS", "XMDKP", "XMDK",
     "XMDN2", "XMDN", "XMTN1", "XMTN2", "XMTP2", "XMTP1", "XMHPD", "XMIN", "XMIP", "XMHN"],
    ["XMDS1", "XMDS2", "XMDS3", "XMDS4", "XMDS5", "XMDSC", "XMDM", "XMDC", "XMDL",
     "XMBN", "XMEN2", "XMEN1", "XMBP", "XMEP2", "XMEP1", "XMDP", "XMDP2"],
    ["XMS", "XMSC", "XML1", "XML2", "XMQP1", "XMQP2", "XMQFP", "XMQN2", "XMQN1", "XMQFN",
     "XMINJ", "XMHV", "XMHI"],
]
# the replica's two PMOS (W=15 L=3) and the delay's three (W=6 L=3) lie on
# their sides, each group alike, so that no row is taller than its W=4 L=4
# units
TURNED = {"XMHQ": 90, "XMHP": 90, "XMDM": 90, "XMDC": 90, "XMDL": 90}

# between device boxes: room for a join (a met2 stub) between two ring ties
# and source/drain strips; an nwell keeps its distance from the next NMOS's
# diffusion and tap. Two PMOS side by side share one nwell (a bridge across
# the gap): apart, their wells would need 1.27 um.
GAP_SAME = 400
GAP_MIXED = 800
# the trunks' order in the channel, left to right; vss and d under Cd's right
# edge (its bottom plate's strip, then past the plate for the top plate)
CHANNEL = ("vng", "vnc", "s1", "en", "enb", "pd", "st", "hdb", "hd", "vss", "hs", "hq", "d", "vdd")
# the pd-pulse path's nets get the buses nearest each row (the shortest stubs)
NEAR = ("db", "de", "std", "st", "pdl", "d", "pd", "hd")


def mos_row(row, names):
    """The MOS of one row, left to right, PMOS side by side in one nwell."""
    last = None
    for k, name in enumerate(names):
        kind, d, g, s, b, w, l = DEVICES[name]
        nxt = DEVICES[names[k + 1]][0] if k + 1 < len(names) else kind
        unit = row.block.unit(kind, w=w, l=l, topc=0)
        trans = row.mos(kind, d, g, s, b, w=w, l=l, gap=GAP_SAME if nxt == kind else GAP_MIXED,
                        rot=TURNED.get(name, 0))
        box = unit.bbox.transformed(trans)
        if kind == P and last is not None:
            row.block.rect("nwell", last.right, max(last.bottom, box.bottom),
                           box.left, min(last.top, box.top))
        last = box if kind == P else None


def res_row(row, names, right):
    """Rh's segments on their sides, one above the other from the bottom up,
    their right ends at x = right; each end gets its own stub up, at its own
    place along the pad."""
    blk = row.block
    y = 0
    slot = [0, 0]
    for name in names:
        kind, left_net, right_net, body, l = DEVICES[name]
        unit = blk.unit(kind, l=l)
        half = unit.bbox.height() // 2
        trans = blk.place(unit, right - unit.bbox.height() + half, y + unit.bbox.width() // 2, rot=270)
        box = unit.bbox.transformed(trans)
        row.extend(box)
        row.tie_ring(unit, trans, body)
        for side, (net, pad) in enumerate(zip((left_net, right_net), unit.terminals(trans, "ends"))):
            cy = pad.center().y
            if side == 0:
                x1 = pad.left + 100 + slot[0] * 500
            else:
                x1 = pad.right - 420 - slot[1] * 500
            slot[side] += 1
            m2 = blk.via("via1", x1, cy - 130, x1 + 320, cy + 130)
            row.pin(net, "up", m2.left, m2.right, cy)
        y += unit.bbox.width() + 1000
        row.x = max(row.x, box.right)


def draw(block):
    fold = Stack(block)
    rows = [fold.row() for _ in ROWS]
    for row, names in zip(rows[1:], ROWS[1:]):
        mos_row(row, names)
    # Rh's row ends right of the channel, so that its right ends' stubs
    # clear every trunk: its nets are claimed first, for the channel to
    # count them
    for net in ("vdd", "hs", "hq", "vss"):
        rows[0].claim(net, "up")
    trunks = fold.channel(first=CHANNEL, clear=rows[1:])
    res_row(rows[0], ROWS[0], max(trunks.values()) + STUB + 2200)
    boxes = fold.wire(labels=PORTS, near=NEAR)
    cd_over_trunks(block, boxes)


def cd_over_trunks(block, boxes):
    """Cd: one MIM unit over the rows' right ends, its bottom plate's bare
    met3 strip (right of the cap) over the vss trunk, dropping onto it by a
    via2; its top plate's met4 runs up past the bottom plate's met4 strip and
    right to the d trunk, and drops onto it."""
    cd = block.unit("cap_mim_m3_1", w=CD, l=CD)
    bb = cd.bbox
    capm = cd.cell.bbox_per_layer(block.layout.layer(*CAPM))
    vss, d = boxes["vss"], boxes["d"]
    # the bottom plate's met3 between the cap's edge and the plate's edge,
    # a via2's met3 enclosure (65 nm) inside both
    strip_lo, strip_hi = capm.right + 65, bb.right - 65
    cx = on_grid(vss.left + 130 - (strip_lo + strip_hi) // 2)
    # top edge level with the d trunk's top, less the top plate's drop
    cy = on_grid(d.top - 2500 - bb.top)
    trans = block.place(cd, cx, cy)
    box = bb.transformed(trans)
    top = cd.terminals(trans, "top")[0]
    if d.left < box.right + 300 + 100:
        raise RuntimeError("tahgm_startup: the d trunk is within 0.4 um of Cd's bottom plate")
    # bottom plate onto vss: one via2 in the bare strip
    block.via("via2", vss.left - 10, box.bottom + 2000, vss.right + 10, box.bottom + 2600)
    # top plate: met4 up past the plate's met3 (0.3 um), right to d, down to met2
    y1 = box.top + 400
    block.rect("met4", top.right - 1000, top.top - 500, top.right, y1 + 800)
    block.rect("met4", top.right - 1000, y1, d.right + 200, y1 + 800)
    stack(block, d.left - 40, y1, d.right + 40, y1 + 800)
