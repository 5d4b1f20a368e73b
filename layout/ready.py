"""tahgm_ready: the core-current copies, the keeper, the window logic, the buffer and the pull-down.

Folded into two rows of a Stack (wiring.py), bottom to top: the buffer
and the pull-down; the window logic, the copies and the keeper. The nets
of both rows (vdd, vss, r0) are joined by met2 trunks right of the rows.
A net between two terminals only (a copy's unit and its cascode, the
keeper's and the pull-down's series nodes, the NAND's and the NOR's stack
nodes) gets no bus: its two terminals face each other across the gap
between two devices, or stand one above the other, and a bar joins them.
"""

from tahgm_layout import on_grid
from wiring import STUB, Stack

PORTS = ("vdd", "vss", "pd", "std", "vpg", "vpc", "isense1", "isense2", "ready")

N, P = "nfet_01v8", "pfet_01v8"
R35 = "res_high_po_0p35"

# MOS: drain, gate, source, body, W, L (um), as in the schematic.
# Resistors, on their sides: two ends, body, L.
DEVICES = {
    # copy A: 2 core units into isense1, each behind its cascode
    "XMA1":  (P, "aa1",     "vpg",     "vdd", "vdd", 6, 3),
    "XMA2":  (P, "aa2",     "vpg",     "vdd", "vdd", 6, 3),
    "XMAC1": (P, "isense1", "vpc",     "aa1", "vdd", 2, 1),
    "XMAC2": (P, "isense1", "vpc",     "aa2", "vdd", 2, 1),
    # keeper into isense1
    "XMKA1": (P, "isense1", "vss",     "k1",  "vdd", 0.5, 20),
    "XMKA2": (P, "k1",      "vss",     "k2",  "vdd", 0.5, 20),
    "XMKA3": (P, "k2",      "vss",     "k3",  "vdd", 0.5, 20),
    "XMKA4": (P, "k3",      "vss",     "k4",  "vdd", 0.5, 20),
    "XMKA5": (P, "k4",      "vss",     "k5",  "vdd", 0.5, 20),
    "XMKA6": (P, "k5",      "vss",     "vdd", "vdd", 0.5, 20),
    # copy B: 3 core units into isense2, each behind its cascode
    "XMB1":  (P, "bb1",     "vpg",     "vdd", "vdd", 6, 3),
    "XMB2":  (P, "bb2",     "vpg",     "vdd", "vdd", 6, 3),
    "XMB3":  (P, "bb3",     "vpg",     "vdd", "vdd", 6, 3),
    "XMBC1": (P, "isense2", "vpc",     "bb1", "vdd", 2, 1),
    "XMBC2": (P, "isense2", "vpc",     "bb2", "vdd", 2, 1),
    "XMBC3": (P, "isense2", "vpc",     "bb3", "vdd", 2, 1),
    # ok1 = NOT isense1
    "XMO1P": (P, "ok1",     "isense1", "vdd", "vdd", 0.84, 0.5),
    "XMO1N": (N, "ok1",     "isense1", "vss", "vss", 0.42, 0.5),
    # nok = NAND(ok1, isense2)
    "XMNP1": (P, "nok",     "ok1",     "vdd", "vdd", 0.84, 0.5),
    "XMNP2": (P, "nok",     "isense2", "vdd", "vdd", 0.84, 0.5),
    "XMNN1": (N, "nok",     "ok1",     "nn",  "vss", 0.42, 0.5),
    "XMNN2": (N, "nn",      "isense2", "vss", "vss", 0.42, 0.5),
    # r0 = NOR(nok, std, pd)
    "XMRP1": (P, "r1",      "nok",     "vdd", "vdd", 1.26, 0.5),
    "XMRP2": (P, "r2",      "std",     "r1",  "vdd", 1.26, 0.5),
    "XMRP3": (P, "r0",      "pd",      "r2",  "vdd", 1.26, 0.5),
    "XMRN1": (N, "r0",      "nok",     "vss", "vss", 0.42, 0.5),
    "XMRN2": (N, "r0",      "std",     "vss", "vss", 0.42, 0.5),
    "XMRN3": (N, "r0",      "pd",      "vss", "vss", 0.42, 0.5),
    # two-stage buffer to ready
    "XMU1P": (P, "rb",      "r0",      "vdd", "vdd", 0.84, 0.15),
    "XMU1N": (N, "rb",      "r0",      "vss", "vss", 0.42, 0.15),
    "XMU2P": (P, "ready",   "rb",      "vdd", "vdd", 2, 0.15),
    "XMU2N": (N, "ready",   "rb",      "vss", "vss", 1, 0.15),
    # pull-down on ready, 4 x 100 um in series
    "XRPD1": (R35, "ready", "rp1", "vss", 100),
    "XRPD2": (R35, "rp1",   "rp2", "vss", 100),
    "XRPD3": (R35, "rp2",   "rp3", "vss", 100),
    "XRPD4": (R35, "rp3",   "vss", "vss", 100),
}

# The rows' MOS, left to right; a name ending in "'" is drawn with its drain
# on the right (source and drain are alike), so that the series nodes meet.
# Bottom row: the buffer, then the pull-down, whose ready end faces it.
BOTTOM = ["XMU1P", "XMU2P", "XMU1N", "XMU2N"]
# Top row: the NOR's and the window's NMOS, their PMOS, copy B, copy A (each
# unit beside its cascode), then the keeper.
TOP = ["XMRN3", "XMRN2", "XMRN1", "XMO1N", "XMNN1", "XMNN2",
        "XMRP1'", "XMRP2'", "XMRP3'", "XMNP1", "XMNP2", "XMO1P",
        "XMB3'", "XMBC3'", "XMBC2", "XMB2", "XMB1'", "XMBC1'",
        "XMAC1", "XMA1", "XMA2'", "XMAC2'"]
# The keeper's six L=20 units in three lines of two, bottom line first, each
# left to right: a series chain from isense1 (the bottom line's left end),
# back along the middle line and out along the top line to vdd (its right
# end). Three lines are as tall as copy A's units; one line of six would make
# the row 89 um longer, two lines of three 22 um.
KEEPER = (("XMKA1", "XMKA2"), ("XMKA4'", "XMKA3'"), ("XMKA5", "XMKA6"))
# The pull-down's segments on their sides, one above the other from the top
# down, in the schematic's order: a serpentine, ready at the upper left end
# and vss at the lower left end.
PULLDOWN = ("XRPD1", "XRPD2", "XRPD3", "XRPD4")

# between device boxes: room for a join (a met2 stub) between two ring ties
# and source/drain strips; an nwell keeps its distance from the next NMOS's
# diffusion and tap. Two PMOS side by side share one nwell (a bridge across
# the gap), as in the start-up.
GAP_SAME = 400
GAP_MIXED = 800
GAP_RES = 1500       # the last MOS to the pull-down's rings
LINE_GAP = 400       # between the keeper's lines, in one nwell
RES_GAP = 250        # between the pull-down's segments, one psdm over them (rpm.2: 0.84 um)
BAR = 300            # a met1 bar joining two terminals
MARGIN = 100         # device boxes to the first bus: the units' met1 and ring ties stay 80 nm inside


def terminals():
    """{net: number of device terminals on it}, over the whole block."""
    count = {}
    for dev in DEVICES.values():
        nets = dev[1:4] if dev[0] == R35 else dev[1:5]
        for net in nets:
            count[net] = count.get(net, 0) + 1
    return count


def named(name):
    """(device tuple, left net, right net) for a row entry: the drain on the
    left, or on the right for a name ending in "'"."""
    dev = DEVICES[name.rstrip("'")]
    d, s = dev[1], dev[3]
    return dev, (s, d) if name.endswith("'") else (d, s)


def strip_pin(row, strip, net, side):
    """A via1 at the middle of a source/drain strip, on a stub to net's bus on `side`."""
    cy = strip.center().y
    m2 = row.block.via("via1", strip.left, cy - 160, strip.right, cy + 160)
    row.pin(net, side, m2.left, m2.right, cy)


def bar(block, a, b):
    """A met1 bar from strip a's right edge to strip b's left edge, across
    the height both strips share."""
    lo, hi = max(a.bottom, b.bottom), min(a.top, b.top)
    cy = on_grid((lo + hi) // 2)
    block.rect("met1", a.left, cy - BAR // 2, b.right, cy + BAR // 2)


def mos_row(row, names, count):
    """The MOS of one row, left to right, PMOS side by side in one nwell.
    Source/drain strips go up to their buses and gates down, as Row.mos
    draws them, but two facing strips of a net with no other terminal are
    joined by a met1 bar instead. Returns the last device's box."""
    blk = row.block
    last = None
    prev = None            # (right strip, its net) of the device before
    for k, name in enumerate(names):
        dev, (left_net, right_net) = named(name)
        kind, _, g, _, b, w, l = dev
        nxt = DEVICES[names[k + 1].rstrip("'")][0] if k + 1 < len(names) else kind
        unit = blk.unit(kind, w=w, l=l, topc=0)
        trans, box = row._put(unit, GAP_SAME if nxt == kind else GAP_MIXED)
        left, right = unit.terminals(trans, "sd")
        if prev is not None and prev[1] == left_net and count[left_net] == 2:
            bar(blk, prev[0], left)
        else:
            strip_pin(row, left, left_net, "up")
        if count[right_net] != 2 or k + 1 == len(names) or named(names[k + 1])[1][0] != right_net:
            strip_pin(row, right, right_net, "up")
        prev = (right, right_net)
        gate = min(unit.terminals(trans, "g"), key=lambda box_: box_.bottom)
        m2 = blk.via("via1", gate.left, gate.bottom, gate.right, gate.top)
        cx = gate.center().x
        row.pin(g, "down", cx - STUB // 2, cx + STUB // 2, m2.center().y)
        row.tie_ring(unit, trans, b)
        if kind == P and last is not None:
            blk.rect("nwell", last.right, max(last.bottom, box.bottom),
                     box.left, min(last.top, box.top))
        last = box if kind == P else None
    return box


def keeper(row, x, lines, count):
    """The keeper's L=20 units in lines from x, the lines one above the
    other around the row's centre line, bottom first, each left to right.
    Along a line the series nodes are met1 bars across the gaps; from one
    line to the next, at the end where the chain turns, a met2 link between
    the two strips. The chain's outer ends go to the lower buses from the
    bottom line, to the upper ones from the top line. Each column's gates
    are joined by a met2 link at the gates' middle, up to the upper buses;
    the rings of a column by li bars across the gaps between the lines,
    and tied to vdd at the top line. Returns the keeper's box (one nwell)."""
    blk = row.block
    units = [[blk.unit(dev[0], w=dev[5], l=dev[6], topc=0)
              for dev in (named(n)[0] for n in names)] for names in lines]
    height = sum(max(u.bbox.height() for u in us) for us in units) + LINE_GAP * (len(lines) - 1)
    y = -height // 2
    out = None
    placed = []            # per line: [(trans, unit, box, device, left net, right net)]
    for j, (names, us) in enumerate(zip(lines, units)):
        h = max(u.bbox.height() for u in us)
        xx = x
        line = []
        for name, unit in zip(names, us):
            dev, (left_net, right_net) = named(name)
            cx = (xx + unit.bbox.width() // 2 - unit.bbox.center().x) // 10 * 10
            trans = blk.place(unit, cx, on_grid(y + h // 2))
            box = unit.bbox.transformed(trans)
            row.extend(box)
            out = box if out is None else out + box
            line.append((trans, unit, box, dev, left_net, right_net))
            xx = box.right + GAP_SAME
        y += h + LINE_GAP
        placed.append(line)
    top = len(placed) - 1
    for j, line in enumerate(placed):
        for k, (trans, unit, box, dev, left_net, right_net) in enumerate(line):
            left, right = unit.terminals(trans, "sd")
            if k > 0:
                p_trans, p_unit, _, _, _, p_net = line[k - 1]
                if p_net != left_net:
                    raise RuntimeError(f"tahgm_ready: keeper line {j} does not run in series at {left_net}")
                bar(blk, p_unit.terminals(p_trans, "sd")[1], left)
            for strip, net, end in ((left, left_net, 0), (right, right_net, len(line) - 1)):
                if k != end:
                    continue
                if count[net] == 2:
                    # the chain turns here: a met2 link to the same end of the
                    # line above, or none if it came from the line below
                    if j == top:
                        continue
                    t2, u2, _, _, l2, r2 = placed[j + 1][k]
                    if (l2 if end == 0 else r2) == net:
                        a = via_on(blk, strip)
                        b = via_on(blk, u2.terminals(t2, "sd")[0 if end == 0 else 1])
                        blk.rect("met2", a.left, a.bottom, a.right, b.top)
                elif j in (0, top):
                    strip_pin(row, strip, net, "down" if j == 0 else "up")
            # gates: a met2 link up the column, the top one to the upper buses
            gate = unit.terminals(trans, "g")[0]
            gx = gate.center().x
            m2 = blk.via("via1", gx - STUB // 2, gate.bottom, gx + STUB // 2, gate.top)
            if j < top:
                t2, u2, _, _, _, _ = placed[j + 1][k]
                g2 = u2.terminals(t2, "g")[0]
                blk.rect("met2", gx - STUB // 2, m2.bottom, gx + STUB // 2, g2.top)
            else:
                row.pin(dev[2], "up", gx - STUB // 2, gx + STUB // 2, m2.center().y)
            # rings: an li bar to the ring above, the top ring tied to vdd
            if j < top:
                above = placed[j + 1][k][2]
                blk.rect("li", box.left + 500, box.top - 300, box.left + 800, above.bottom + 300)
            else:
                row.tie_ring(unit, trans, dev[4])
    blk.rect("nwell", out.left, out.bottom, out.right, out.top)
    return out


def via_on(blk, strip):
    """A via1 at the middle of a source/drain strip; returns its metals' box."""
    cy = strip.center().y
    return blk.via("via1", strip.left, cy - 160, strip.right, cy + 160)


def pulldown(row, x, names, count):
    """The pull-down's segments on their sides from x, one above the other
    from the top down, centred on the row's line; each segment's ends
    alternate, so that the series nodes stand one above the other at the
    same end and a met1 bar joins them. The two outer ends (ready, vss) and
    the ring ties go up, each end's stub at its own place along the pad.
    Returns the stack's box."""
    blk = row.block
    units = [blk.unit(DEVICES[n][0], l=DEVICES[n][4]) for n in names]
    height = sum(u.bbox.width() for u in units) + RES_GAP * (len(units) - 1)
    y = height // 2
    prev = {}              # side -> (pad, net) of the segment above
    out = None
    slot = 0
    for k, (name, unit) in enumerate(zip(names, units)):
        kind, a, c, body, l = DEVICES[name]
        # the upper segment has its first end on the left; the next one, on
        # the right, and so on
        nets = (a, c) if k % 2 == 0 else (c, a)
        half = unit.bbox.height() // 2
        trans = blk.place(unit, x + half, y - unit.bbox.width() // 2, rot=270)
        box = unit.bbox.transformed(trans)
        row.extend(box)
        out = box if out is None else out + box
        row.tie_ring(unit, trans, body)
        if k > 0:
            # one psdm over the gap to the segment above (psdm spacing 0.38 um)
            blk.rect("psdm", box.left, box.top, box.right, y + RES_GAP)
        for side, (net, pad) in enumerate(zip(nets, unit.terminals(trans, "ends"))):
            if side in prev and prev[side][1] == net:
                up = prev[side][0]
                cx = on_grid(pad.left + 300) if side == 1 else on_grid(pad.right - 300 - BAR)
                blk.rect("met1", cx, pad.bottom, cx + BAR, up.top)
            elif count[net] != 2:
                cy = pad.center().y
                x1 = pad.left + 100 + slot * 500 if side == 0 else pad.right - 420 - slot * 500
                slot += 1
                m2 = blk.via("via1", x1, cy - 130, x1 + 320, cy + 130)
                row.pin(net, "up", m2.left, m2.right, cy)
            prev[side] = (pad, net)
        y -= unit.bbox.width() + RES_GAP
    return out


def block_nwell(blk, a, b):
    """An nwell bridge across the gap between PMOS boxes a (left) and b."""
    blk.rect("nwell", a.right, max(a.bottom, b.bottom), b.left, min(a.top, b.top))


def draw(block):
    count = terminals()
    fold = Stack(block)
    bottom, top = fold.row(), fold.row()
    box = mos_row(bottom, BOTTOM, count)
    bottom.x = pulldown(bottom, box.right + GAP_RES, PULLDOWN, count).right
    box = mos_row(top, TOP, count)
    kept = keeper(top, box.right + GAP_SAME, KEEPER, count)
    # copy A's last cascode and the keeper share the nwell
    block_nwell(top.block, box, kept)
    top.x = kept.right
    fold.wire(labels=PORTS, margin=MARGIN)
