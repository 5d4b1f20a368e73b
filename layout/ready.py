"""tahgm_ready: the core-current copies, the keeper, the window logic, the buffer and the pull-down."""

from wiring import GAP, STUB, Row

PORTS = ("vdd", "vss", "pd", "std", "vpg", "vpc", "isense1", "isense2", "ready")

N, P = "nfet_01v8", "pfet_01v8"
R35 = "res_high_po_0p35"

# MOS in one row, left to right in the schematic's order (the keeper in a
# line of its own, KEEPER below): drain, gate, source, body, W, L (um).
# Resistors, stacked on their sides: left end, right end, body, L.
DEVICES = [
    # copy A: 2 core units into isense1, each behind its cascode
    ("XMA1",  P, "aa1",     "vpg",     "vdd", "vdd", 6, 3),
    ("XMA2",  P, "aa2",     "vpg",     "vdd", "vdd", 6, 3),
    ("XMAC1", P, "isense1", "vpc",     "aa1", "vdd", 2, 1),
    ("XMAC2", P, "isense1", "vpc",     "aa2", "vdd", 2, 1),
    # keeper into isense1
    ("XMKA1", P, "isense1", "vss",     "k1",  "vdd", 0.5, 20),
    ("XMKA2", P, "k1",      "vss",     "k2",  "vdd", 0.5, 20),
    ("XMKA3", P, "k2",      "vss",     "k3",  "vdd", 0.5, 20),
    ("XMKA4", P, "k3",      "vss",     "k4",  "vdd", 0.5, 20),
    ("XMKA5", P, "k4",      "vss",     "k5",  "vdd", 0.5, 20),
    ("XMKA6", P, "k5",      "vss",     "vdd", "vdd", 0.5, 20),
    # copy B: 3 core units into isense2, each behind its cascode
    ("XMB1",  P, "bb1",     "vpg",     "vdd", "vdd", 6, 3),
    ("XMB2",  P, "bb2",     "vpg",     "vdd", "vdd", 6, 3),
    ("XMB3",  P, "bb3",     "vpg",     "vdd", "vdd", 6, 3),
    ("XMBC1", P, "isense2", "vpc",     "bb1", "vdd", 2, 1),
    ("XMBC2", P, "isense2", "vpc",     "bb2", "vdd", 2, 1),
    ("XMBC3", P, "isense2", "vpc",     "bb3", "vdd", 2, 1),
    # ok1 = NOT isense1
    ("XMO1P", P, "ok1",     "isense1", "vdd", "vdd", 0.84, 0.5),
    ("XMO1N", N, "ok1",     "isense1", "vss", "vss", 0.42, 0.5),
    # nok = NAND(ok1, isense2)
    ("XMNP1", P, "nok",     "ok1",     "vdd", "vdd", 0.84, 0.5),
    ("XMNP2", P, "nok",     "isense2", "vdd", "vdd", 0.84, 0.5),
    ("XMNN1", N, "nok",     "ok1",     "nn",  "vss", 0.42, 0.5),
    ("XMNN2", N, "nn",      "isense2", "vss", "vss", 0.42, 0.5),
    # r0 = NOR(nok, std, pd)
    ("XMRP1", P, "r1",      "nok",     "vdd", "vdd", 1.26, 0.5),
    ("XMRP2", P, "r2",      "std",     "r1",  "vdd", 1.26, 0.5),
    ("XMRP3", P, "r0",      "pd",      "r2",  "vdd", 1.26, 0.5),
    ("XMRN1", N, "r0",      "nok",     "vss", "vss", 0.42, 0.5),
    ("XMRN2", N, "r0",      "std",     "vss", "vss", 0.42, 0.5),
    ("XMRN3", N, "r0",      "pd",      "vss", "vss", 0.42, 0.5),
    # two-stage buffer to ready
    ("XMU1P", P, "rb",      "r0",      "vdd", "vdd", 0.84, 0.15),
    ("XMU1N", N, "rb",      "r0",      "vss", "vss", 0.42, 0.15),
    ("XMU2P", P, "ready",   "rb",      "vdd", "vdd", 2, 0.15),
    ("XMU2N", N, "ready",   "rb",      "vss", "vss", 1, 0.15),
    # pull-down on ready, 4 x 100 um in series
    ("XRPD1", R35, "ready", "rp1", "vss", 100),
    ("XRPD2", R35, "rp1",   "rp2", "vss", 100),
    ("XRPD3", R35, "rp2",   "rp3", "vss", 100),
    ("XRPD4", R35, "rp3",   "vss", "vss", 100),
]


# the keeper's six L=20 units lie in one line under the pull-down's stack,
# beside the row: in the row they made 139 of its 254 um (14 191 um^2 in all,
# against 10 848 um^2 so)
KEEPER = ("XMKA1", "XMKA2", "XMKA3", "XMKA4", "XMKA5", "XMKA6")


def draw(block):
    row = Row(block)
    keeper, resistors = [], []
    for dev in DEVICES:
        if dev[1] == R35:
            resistors.append(dev)
        elif dev[0] in KEEPER:
            keeper.append(dev)
        else:
            _, kind, d, g, s, b, w, l = dev
            row.mos(kind, d, g, s, b, w=w, l=l)

    # the column right of the row's joins: the keeper line at the bottom,
    # every terminal down to the lower buses; the pull-down above it. The
    # line's centre is set so that the column (14.8 um) stands about as far
    # above the row's tallest device (7.8 um) as below it
    x0 = row.joins_end(extra=("vdd", "vss")) + 2000
    y = keeper_line(block, row, keeper, x0, -6200)

    # the pull-down lies on its side in a stack, in the table's order from the
    # bottom up; each end gets its own stub up, at its own place along the pad
    slot = [0, 0]
    for _, kind, left, right, body, l in resistors:
        unit = block.unit(kind, l=l)
        half = unit.bbox.height() // 2
        trans = block.place(unit, x0 + half, y + unit.bbox.width() // 2, rot=270)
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
    row.wire(labels=PORTS)


def keeper_line(block, row, devices, x, y):
    """The MOS `devices` left to right from x, centred at height y, every
    terminal (drain, source, gate at its middle, guard ring at its bottom
    strip's right end) on a stub down to the lower buses. Returns the height
    above the line's wells at which the next device may start."""
    top = y
    for _, kind, d, g, s, b, w, l in devices:
        unit = block.unit(kind, w=w, l=l, topc=0)
        cx = (x + unit.bbox.width() // 2 - unit.bbox.center().x) // 10 * 10
        trans = block.place(unit, cx, y)
        box = unit.bbox.transformed(trans)
        row.extend(box)
        left, right = unit.terminals(trans, "sd")
        for strip, net in ((left, d), (right, s)):
            cy = strip.center().y
            m2 = block.via("via1", strip.left, cy - 160, strip.right, cy + 160)
            row.pin(net, "down", m2.left, m2.right, cy)
        gate = unit.terminals(trans, "g")[0]
        gx = gate.center().x
        m2 = block.via("via1", gx - STUB // 2, gate.bottom, gx + STUB // 2, gate.top)
        row.pin(g, "down", gx - STUB // 2, gx + STUB // 2, m2.center().y)
        li = [sh.box.transformed(trans) for sh in unit.cell.shapes(block.layer("li")).each()]
        ring = min((r for r in li if r.width() > r.height()), key=lambda r: r.bottom)
        m1 = block.via("mcon", ring.right - 300, ring.bottom, ring.right, ring.top)
        m2 = block.via("via1", m1.left, m1.bottom, m1.right, m1.top)
        row.pin(b, "down", m2.left, m2.right, m2.center().y)
        x = box.right + GAP
        top = max(top, box.top)
    return top + GAP
