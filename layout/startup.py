"""tahgm_startup: sense, Schmitt triggers, logic, the delay and its detector, Rh, the replica and Cd."""

from wiring import Row, mim_on_buses

PORTS = ("vdd", "vss", "pd", "inj", "vpc", "vng", "vnc", "st", "std")

N, P = "nfet_01v8", "pfet_01v8"
R35 = "res_high_po_0p35"
CD = 20.5            # um, side of Cd's MIM unit (as in the schematic)

# MOS in one row, left to right in the schematic's order: drain, gate,
# source, body, W, L (um). Resistors, stacked on their sides: left end,
# right end, body, L.
DEVICES = [
    # current sense and threshold load
    ("XMS",   N, "sa",   "vng", "vss", "vss", 4, 4),
    ("XMSC",  N, "sns",  "vnc", "sa",  "vss", 2, 1),
    ("XML1",  P, "lm",   "vss", "vdd", "vdd", 0.5, 20),
    ("XML2",  P, "sns",  "vss", "lm",  "vdd", 0.5, 20),
    # Schmitt inverter sns -> s1
    ("XMQP1", P, "qp",   "sns", "vdd", "vdd", 0.84, 0.5),
    ("XMQP2", P, "s1",   "sns", "qp",  "vdd", 0.84, 0.5),
    ("XMQFP", P, "qp",   "s1",  "vss", "vdd", 0.42, 0.5),
    ("XMQN2", N, "s1",   "sns", "qn",  "vss", 0.42, 0.5),
    ("XMQN1", N, "qn",   "sns", "vss", "vss", 0.42, 0.5),
    ("XMQFN", N, "qn",   "s1",  "vdd", "vss", 0.42, 0.5),
    # pdl, en = NOR(s1, pd), enb
    ("XMIP",  P, "pdl",  "pd",  "vdd", "vdd", 0.84, 0.5),
    ("XMEP1", P, "ep",   "s1",  "vdd", "vdd", 0.84, 0.5),
    ("XMEP2", P, "en",   "pd",  "ep",  "vdd", 0.84, 0.5),
    ("XMBP",  P, "enb",  "en",  "vdd", "vdd", 0.84, 0.5),
    ("XMHN",  P, "vnc",  "enb", "vdd", "vdd", 0.42, 1),
    ("XMIN",  N, "pdl",  "pd",  "vss", "vss", 0.42, 0.5),
    ("XMEN1", N, "en",   "s1",  "vss", "vss", 0.42, 0.5),
    ("XMEN2", N, "en",   "pd",  "vss", "vss", 0.42, 0.5),
    ("XMBN",  N, "enb",  "en",  "vss", "vss", 0.42, 0.5),
    # injection and cascode hold
    ("XMINJ", N, "inj",  "en",  "vss", "vss", 1, 2),
    ("XMHV",  N, "vpc",  "en",  "vss", "vss", 0.42, 1),
    # st = NAND(s1, pdl)
    ("XMTP1", P, "st",   "s1",  "vdd", "vdd", 0.84, 0.5),
    ("XMTP2", P, "st",   "pdl", "vdd", "vdd", 0.84, 0.5),
    ("XMTN1", N, "st",   "s1",  "tn",  "vss", 0.42, 0.5),
    ("XMTN2", N, "tn",   "pdl", "vss", "vss", 0.42, 0.5),
    # delay: clear of Cd, the core-current copy and its mirror, the charge switches
    ("XMDN",  N, "d",    "st",  "vss", "vss", 2, 0.15),
    ("XMDN2", N, "d",    "hdb", "vss", "vss", 2, 0.15),
    ("XMDS1", N, "ds1",  "vng", "vss", "vss", 4, 4),
    ("XMDS2", N, "ds2",  "vng", "ds1", "vss", 4, 4),
    ("XMDS3", N, "ds3",  "vng", "ds2", "vss", 4, 4),
    ("XMDS4", N, "ds4",  "vng", "ds3", "vss", 4, 4),
    ("XMDS5", N, "ds",   "vng", "ds4", "vss", 4, 4),
    ("XMDSC", N, "dm",   "vnc", "ds",  "vss", 2, 1),
    ("XMDM",  P, "dm",   "dm",  "vdd", "vdd", 6, 3),
    ("XMDC",  P, "dq",   "dm",  "vdd", "vdd", 6, 3),
    ("XMDP",  P, "dr",   "st",  "dq",  "vdd", 0.84, 0.5),
    ("XMDP2", P, "d",    "hdb", "dr",  "vdd", 0.84, 0.5),
    # level detector d -> db, its load, keeper and pull-ups
    ("XMDK",  N, "db",   "d",   "vss", "vss", 2.5, 6),
    ("XMDL",  P, "dl",   "dm",  "vdd", "vdd", 6, 3),
    ("XMDLS", P, "db",   "de",  "dl",  "vdd", 0.84, 0.5),
    ("XMDKP", P, "d",    "db",  "vdd", "vdd", 1, 0.5),
    ("XMDU1", P, "db",   "enb", "vdd", "vdd", 0.42, 0.5),
    ("XMDU2", P, "db",   "hd",  "vdd", "vdd", 0.42, 0.5),
    # Schmitt inverter db -> de
    ("XMRP1", P, "rp",   "db",  "vdd", "vdd", 0.84, 0.5),
    ("XMRP2", P, "de",   "db",  "rp",  "vdd", 0.84, 0.5),
    ("XMRFP", P, "rp",   "de",  "vss", "vdd", 0.42, 0.5),
    ("XMRN2", N, "de",   "db",  "rn",  "vss", 0.42, 0.5),
    ("XMRN1", N, "rn",   "db",  "vss", "vss", 0.42, 0.5),
    ("XMRFN", N, "rn",   "de",  "vdd", "vss", 0.42, 0.5),
    # headroom replica and its comparator
    ("XRH1",  R35, "hs", "vdd", "vss", 88),
    ("XMHP",  P, "hp",   "hp",  "hs",  "vdd", 15, 3),
    ("XRH2",  R35, "hq", "vdd", "vss", 88),
    ("XMHQ",  P, "hd",   "hp",  "hq",  "vdd", 15, 3),
    ("XMHIP", P, "hdb",  "hd",  "vdd", "vdd", 0.84, 0.5),
    ("XMHC",  N, "hp",   "vnc", "hn",  "vss", 2, 1),
    ("XMHM",  N, "hn",   "vng", "vss", "vss", 4, 4),
    ("XMHKC", N, "hd",   "vnc", "hkc", "vss", 2, 1),
    ("XMHK",  N, "hkc",  "vng", "vss", "vss", 3.44, 4),
    ("XMHS",  N, "hk",   "vng", "vss", "vss", 0.5, 20),
    ("XMHW",  N, "hkc",  "hdb", "hk",  "vss", 0.42, 0.15),
    ("XMHIN", N, "hdb",  "hd",  "vss", "vss", 0.42, 0.5),
    ("XMHPD", N, "hd",   "pd",  "vss", "vss", 0.42, 0.5),
    # std = NAND(de, hd, pdl)
    ("XMSP1", P, "std",  "de",  "vdd", "vdd", 0.84, 0.5),
    ("XMSP2", P, "std",  "hd",  "vdd", "vdd", 0.84, 0.5),
    ("XMSP3", P, "std",  "pdl", "vdd", "vdd", 0.84, 0.5),
    ("XMSN1", N, "std",  "de",  "sn",  "vss", 0.42, 0.5),
    ("XMSN2", N, "sn",   "hd",  "sn2", "vss", 0.42, 0.5),
    ("XMSN3", N, "sn2",  "pdl", "vss", "vss", 0.42, 0.5),
]


def draw(block):
    row = Row(block)
    resistors = []
    for dev in DEVICES:
        if dev[1] == R35:
            resistors.append(dev)
        else:
            _, kind, d, g, s, b, w, l = dev
            row.mos(kind, d, g, s, b, w=w, l=l)

    # Rh (two segments) lies on its side in a stack right of the row's
    # joins, in the table's order from the bottom up; each end gets its own
    # stub up, at its own place along the pad
    x = row.joins_end(extra=("d", "vss")) + 2000
    y = -8000
    slot = [0, 0]
    for name, kind, left, right, body, l in resistors:
        unit = block.unit(kind, l=l)
        half = unit.bbox.height() // 2
        trans = block.place(unit, x + half, y + unit.bbox.width() // 2, rot=270)
        box = unit.bbox.transformed(trans)
        row.extend(box)
        row.tie_ring(unit, trans, body)
        for side, (net, pad) in enumerate(zip((left, right), unit.terminals(trans, "ends"))):
            cy = pad.center().y
            if side == 0:
                x1 = pad.left + 100 + slot[0] * 500
            else:
                x1 = pad.right - 420 - slot[1] * 500
            slot[side] += 1
            m2 = block.via("via1", x1, cy - 130, x1 + 320, cy + 130)
            row.pin(net, "up", m2.left, m2.right, cy)
        y += unit.bbox.width() + 1000

    # Cd: one MIM unit (met3 and met4) over the stack's left end, its top under
    # the top of the upper buses, clear of the resistor ends' stubs; both
    # plates drop to the lower buses along its left side
    cd = block.unit("cap_mim_m3_1", w=CD, l=CD)
    x0 = x + 6000
    y_up = row.top + 1200 + len(row.order["up"]) * 700
    y0 = (y_up - cd.bbox.height() - 2500) // 10 * 10
    mim_on_buses(block, row, x0, y0, "d", "down", cols=1, rows=1, w=CD, l=CD)
    # the pd-pulse path to std (pdl, st, d, db, de) gets the shortest stubs:
    # a 20 ns pd pulse must set std before pd falls
    row.wire(labels=PORTS, near=("db", "de", "std", "st", "pdl", "d", "pd", "hd"))
