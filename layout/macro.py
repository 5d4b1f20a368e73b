"""tahgm: the whole IP as one macro of the five drawn blocks.

The blocks' GDS (build/gds/CELL.gds, drawn first) are placed as subcells in
rows (FLOORPLAN, bottom row first). Between the rows, and below and above
them, run horizontal channels; left of every row runs the spine. There is no
router: each net that joins blocks is drawn the same way.

- At each block port (its label, on met1 or met2 in the block's top cell) a
  via stack goes up to met3, and a straight met3 lane runs up or down out of
  the block to the channel beside it, in a column where the block has no
  met3 (checked against the block's own shapes, with the kit's spacings),
  over the block or in the gap beside it to the next block of its row.
  A net's ports take the ways out that cost least lane length, a second
  channel (and with it the spine) counted as SPINE_COST; of the free
  columns a lane takes the one whose extension of the port and whose
  block metal under the lane (met1, met2: what it couples to) cost least.
- In the channel the net has one met4 track; the lane ends on it with a via3.
- A net in two or more channels, or a port of the macro, has a met3 spine
  track left of the blocks, joined to each of its channel tracks by a via3;
  the macro's ports are labelled at the spine tracks' ends at its top edge.
  A port of the macro on one block of the bottom (top) row leaves instead
  by its lane straight down (up) to the macro's edge, labelled there: the
  outputs at the bottom edge, ready at the top.
- The ratio code pins (SIDE) leave on the left edge: each on its met4
  channel track, run on over the spine to the edge, labelled there.
- isense1 and isense2 (RIGHT) have their spine at the right edge, so that
  their tracks below the mirror run right, away from the outputs' lanes.
- Track order, in every channel and in the spine: vss, vdd, vpg, vpc (LEAD)
  and a gap, the other analog lines, then, behind a gap and a vss guard
  track, the lines that swing rail to rail (LOGIC, the code pins last),
  whose lanes keep LOGIC_GAP from the analog lines' lanes. vngf's lanes
  keep LOGIC_GAP from every other lane but vss's.
- vpg and vpc run over a vdd shield (R21 of the design review): a met2 strip
  under their channel tracks and spine tracks, joined to vdd's spine, so
  that their route capacitance is to vdd, not to ground.

Which block port joins which net is read from the top's netlist,
ip/tahgm.spice (`+` continuation lines joined), and each block's port order
from its own ip/CELL.spice; a net on one block only (pdb, st) is not routed.
"""

import itertools

import klayout.db as db

from tahgm_layout import GDS_DIR, L, ROOT, on_grid

# rows of blocks, bottom first; the blocks of a row side by side, left first
FLOORPLAN = [["tahgm_mirror", "tahgm_filter"],
             ["tahgm_core", "tahgm_startup"],
             ["tahgm_ready"]]
GAP_X = 3000              # between blocks of a row
EDGE = 2000               # block edge to the channel's first track
SPINE_X0 = 2000           # macro's left edge to the first spine track
WIDE = ("vdd", "vss")     # supply tracks, wider
SHIELDED = ("vpg", "vpc")  # over a vdd shield on met2
# the first tracks of every channel and of the spine, in this order: the PMOS
# gate lines between vdd and a wide gap, so that what they couple to moves
# with the supply, as they do
LEAD = ("vss", "vdd", "vpg", "vpc")
SHIELD_GAP = 2000
# the ratio code pins: rail to rail, and at the supply's own level in the
# psrr bench, where 1 fF from such a line into an output costs the 20 dB of
# the 100 MHz row (design review R33): they leave on the left edge, on their
# channel's tracks, never beside the outputs on the bottom edge (note 52)
SIDE = tuple(f"c{k}_{j}" for k in (1, 2, 3, 4) for j in (0, 1, 2))
# the lines that swing rail to rail last, behind a wide gap: a 1.8 V step on
# std, next to vngf and iref, moved the outputs by 1.5 % when the filter's
# bypass opened; isense1 and isense2 are the ready comparator's nodes
LOGIC = ("isense1", "isense2", "pd", "std", "ready") + SIDE
# the outputs' shared gate line: its lanes take their columns first (after
# the code pins'), and every other lane but vss's keeps LOGIC_GAP from them,
# since what moves with the supply reaches every output through it (R33:
# below about 3 fF; its first lane in the mirror ran up through the code
# logic, note 52)
SHY = ("vngf",)
# the comparator nodes leave the mirror's bottom edge right of the outputs:
# their spine runs up the macro's right edge, so that no track of theirs
# crosses an output's lane; their tracks keep LOGIC_GAP from each other
# everywhere (as neighbours they coupled 53.7 fF, note 52)
RIGHT = ("isense1", "isense2")
# the lines whose routes may cross no lane to the macro's edge (the outputs')
CLEAR = SIDE + ("isense1", "isense2")
LOGIC_GAP = 3000
SPINE_COST = 50000        # nm of lane that a net's second channel (and spine) is worth
GUARD = "vss guard"       # a vss track between the analog and the logic lines
W_TRACK, W_WIDE, SPACE = 400, 1000, 400
LANE_W = 400
M3_SPACE = 300
SPACE_LOW = 140           # met1 and met2 spacing, and a little more
PAD, PAD_ACROSS = 370, 280  # met2 under a port's via2 (and via1): the via2's 200 nm cut
                            # with 85 nm at its ends and 40 nm at its sides
EXT = 20000               # how far a port's shape may be extended to reach a free column
STUB_W = 400              # a stub of the port's metal across its shape (at most as wide as the shape is long)
# a lane's cost counts the block's met1 and met2 under it, which it couples
# to: this many nm of lane length per um2 of metal under the lane
OVER_COST = 20000
ROOM = GAP_X - 1000       # how far a lane may stand in the gap beside its block, 1 um from the next
SHIELD_MARGIN = 300       # shield beyond its track on each side


# ---- netlists ----
def logical_lines(path):
    """The SPICE file's lines with each `+` continuation joined to the line
    before it; comment lines dropped."""
    out = []
    for raw in path.read_text().splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise RuntimeError(f"{path}: a continuation line with no line before it")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckt_ports(path, name):
    """The port names of subcircuit `name` in a SPICE file."""
    for line in logical_lines(path):
        tok = line.split()
        if len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1] == name:
            return tok[2:]
    raise RuntimeError(f"{path}: no .subckt {name}")


def connections():
    """(macro ports, {instance: (cell, {block port: macro net})}) from ip/tahgm.spice."""
    top = ROOT / "ip" / "tahgm.spice"
    ports = subckt_ports(top, "tahgm")
    inst = {}
    inside = False
    for line in logical_lines(top):
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and tok[1] == "tahgm":
            inside = True
        elif tok[0].lower().startswith(".ends"):
            inside = False
        elif inside and tok[0][0] in "xX":
            cell = tok[-1]
            pins = subckt_ports(ROOT / "ip" / f"{cell}.spice", cell)
            if len(pins) != len(tok) - 2:
                raise RuntimeError(f"ip/tahgm.spice: {tok[0]} has {len(tok) - 2} nets, {cell} has {len(pins)} ports")
            inst[tok[0]] = (cell, dict(zip(pins, tok[1:-1])))
    return ports, inst


# ---- a block's ports and free met3 columns ----
class Leaf:
    """A block's GDS read into the macro's layout, with its labelled ports."""

    def __init__(self, layout, cell_name):
        opts = db.LoadLayoutOptions()
        opts.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.SkipNewCell
        layout.read(str(GDS_DIR / f"{cell_name}.gds"), opts)
        self.cell = layout.cell(cell_name)
        if self.cell is None:
            raise RuntimeError(f"build/gds/{cell_name}.gds has no cell {cell_name}")
        self.name = cell_name
        self.bbox = self.cell.bbox()
        lay = lambda key: layout.layer(*L[key])
        self.region = {k: db.Region(self.cell.begin_shapes_rec(lay(k))) for k in ("met1", "met2", "met3")}
        self.merged = {k: self.region[k].merged() for k in ("met1", "met2")}
        self.ports = {}
        for metal in ("met1", "met2"):
            for s in self.cell.shapes(lay(metal + "_label")).each():
                if not s.is_text():
                    continue
                p = db.Point(s.text.x, s.text.y)
                under = [x.bbox() for x in self.cell.shapes(lay(metal)).each_touching(db.Box(p, p))]
                if not under:
                    raise RuntimeError(f"{cell_name}: label {s.text.string} has no {metal} under it")
                box = max(under, key=lambda b: b.area())
                self.ports.setdefault(s.text.string, (metal, box))

    def candidates(self, net):
        """Via stack centres for port `net`, on grid, as (x, y, horizontal,
        long axis): along the labelled shape's long axis, centred across
        it, and on past its ends by up to EXT, where the top cell extends
        the shape on its own metal; then across it, through its centre,
        where the top cell adds a stub of its metal from the shape to the
        stack."""
        metal, box = self.ports[net]
        pts = []
        horizontal = box.width() >= box.height()
        for long_axis in (True, False):
            if horizontal == long_axis:
                y = on_grid(box.center().y)
                pts += [(on_grid(x), y, True, long_axis) for x in range(box.left - EXT, box.right + EXT + 1, 100)]
            else:
                x = on_grid(box.center().x)
                pts += [(x, on_grid(y), False, long_axis) for y in range(box.bottom - EXT, box.top + EXT + 1, 100)]
        return metal, box, pts

    def over(self, lane):
        """um2 of the block's met1 and met2 under a lane."""
        return sum((self.merged[k] & db.Region(lane)).area() for k in ("met1", "met2")) / 1e6

    def access(self, net, up, avoid=(), reach=None, room=(0, 0)):
        """A free via stack and lane for port `net`, going up (True) or down
        out of the block, in the block's frame: (x, y, ext, pad), with the
        shapes that the top cell adds on the port's metal (ext, or None)
        and on met2 (pad), or None. The lane runs to the block's edge, or
        to y = `reach` beyond it; `avoid` holds lanes already drawn (boxes
        in the block's frame), which it keeps its spacing from. Its column
        lies over the block, or up to `room` (left, right) beside it, in the
        gap to the next block of the row; of the free columns it takes the
        one whose extension and metal under the lane cost least."""
        metal, box, pts = self.candidates(net)
        own = db.Region(box)
        other = self.region[metal].not_interacting(own)
        other_m2 = self.region["met2"] if metal == "met1" else other
        best = None
        for x, y, along, long_axis in pts:
            if not self.bbox.left - room[0] <= x <= self.bbox.right + room[1]:
                continue
            # the met2 under the stack: PAD along the shape, PAD_ACROSS across it
            hx, hy = (PAD // 2, PAD_ACROSS // 2) if along else (PAD_ACROSS // 2, PAD // 2)
            pad = db.Box(x - hx, y - hy, x + hx, y + hy)
            if long_axis and along:
                ext = db.Box(min(box.left, x - hx), box.bottom, max(box.right, x + hx), box.top)
            elif long_axis:
                ext = db.Box(box.left, min(box.bottom, y - hy), box.right, max(box.top, y + hy))
            elif along:
                w = min(STUB_W, box.height())
                ext = db.Box(min(box.left, x - hx), y - w // 2, max(box.right, x + hx), y + w // 2)
            else:
                w = min(STUB_W, box.width())
                ext = db.Box(x - w // 2, min(box.bottom, y - hy), x + w // 2, max(box.top, y + hy))
            inside = box.contains(pad.p1) and box.contains(pad.p2)
            grown = 0 if inside else (max(ext.width(), ext.height()) - max(box.width(), box.height())
                                      if long_axis else max(ext.width(), ext.height()))
            added = db.Region(ext) - own
            if metal == "met2":
                added += db.Region(pad) - own
            if not added.is_empty() and other.interacting(added.sized(SPACE_LOW - 1)).count():
                continue
            if metal == "met1" and other_m2.interacting(db.Region(pad.enlarged(SPACE_LOW - 1, SPACE_LOW - 1))).count():
                continue
            y_end = self.bbox.top + 1 if up else self.bbox.bottom - 1
            lane = db.Box(x - LANE_W // 2, min(y, y_end) - LANE_W // 2, x + LANE_W // 2, max(y, y_end) + LANE_W // 2)
            keep = lane.enlarged(M3_SPACE - 1, M3_SPACE - 1)
            if self.region["met3"].interacting(db.Region(keep)).count():
                continue
            if reach is not None:
                keep = db.Box(keep.left, min(keep.bottom, reach - 500), keep.right, max(keep.top, reach + 500))
            if any(keep.overlaps(a) for a in avoid):
                continue
            cost = 4 * grown + abs(y_end - y) + OVER_COST * self.over(lane)
            if best is None or cost < best[0]:
                best = (cost, x, y, ext if grown > 0 else None, pad)
        return None if best is None else best[1:]


# ---- the macro ----
class Macro:
    def __init__(self, block):
        self.b = block
        self.layout = block.layout
        self.top = block.top
        self.ports, self.inst = connections()
        self.leaves = {}
        self.shields = []
        self.routes = []              # (net, kind, box) of every route shape, for reports
        for cell, _ in self.inst.values():
            if cell not in self.leaves:
                self.leaves[cell] = Leaf(self.layout, cell)
        placed = [c for row in FLOORPLAN for c in row]
        # a lane may stand in the gap to a neighbour in the row, not beyond the row's ends
        self.room = {c: (ROOM if i > 0 else 0, ROOM if i < len(row) - 1 else 0)
                     for row in FLOORPLAN for i, c in enumerate(row)}
        missing = set(self.leaves) - set(placed)
        if missing or len(placed) != len(set(placed)):
            raise RuntimeError(f"FLOORPLAN must hold each block once; missing {sorted(missing)}")

    def nets(self):
        """{net: [(cell, block port)]} for nets on two or more block ports, or on a macro port."""
        on = {}
        for cell, conn in self.inst.values():
            for port, net in conn.items():
                on.setdefault(net, []).append((cell, port))
        return {n: p for n, p in on.items() if len(p) > 1 or n in self.ports}

    @staticmethod
    def rank(n):
        """Track order: LEAD first, then the analog lines, the guard, LOGIC last."""
        if n in LEAD:
            return (0, LEAD.index(n), n)
        if n == GUARD:
            return (2, 0, n)
        return (3, LOGIC.index(n), n) if n in LOGIC else (1, 0, n)

    @staticmethod
    def apart(a, b):
        """Extra room between the lanes of nets a and b: a logic line and an
        analog line keep LOGIC_GAP apart, and vngf and any line but vss."""
        quiet = lambda n: n not in LOGIC and n not in WIDE
        if (a in SHY and b != "vss") or (b in SHY and a != "vss"):
            return LOGIC_GAP
        return LOGIC_GAP if (a in LOGIC and quiet(b)) or (b in LOGIC and quiet(a)) else 0

    def lane_length(self, cell, up, got):
        """A lane's length inside its block, from the port's stack to the edge."""
        bb = self.leaves[cell].bbox
        return abs((bb.top if up else bb.bottom) - got[1])

    @staticmethod
    def with_guard(ns):
        """The nets in track order, with the vss guard between the analog
        lines and the logic lines when both are there."""
        ns = sorted(ns, key=Macro.rank)
        analog = [n for n in ns if n not in LEAD and n not in LOGIC]
        if analog and any(n in LOGIC for n in ns):
            ns = sorted(ns + [GUARD], key=Macro.rank)
        return ns

    def draw(self):
        nets = self.nets()
        order = sorted(nets, key=self.rank)
        top_row = len(FLOORPLAN) - 1
        row_of = {c: i for i, row in enumerate(FLOORPLAN) for c in row}
        # 1. each port's way out of its block. A port of the macro on one
        # block of the bottom (top) row goes straight down (up) to the
        # macro's edge. Every other net's ports go up or down to the one
        # channel that most of them can reach, the rest to their nearer
        # edge; a port's lane must be free in its block
        want = {}                       # (cell, port) -> (net, up, to the macro's edge)
        taken = {}

        def take(cell, up, got):
            x, y, _, _ = got
            leaf = self.leaves[cell]
            y_end = leaf.bbox.top if up else leaf.bbox.bottom
            taken.setdefault(cell, []).append(db.Box(x - LANE_W // 2, min(y, y_end), x + LANE_W // 2, max(y, y_end)))

        for net in order:
            pins = nets[net]
            if net in self.ports and net not in SIDE and len(pins) == 1 and row_of[pins[0][0]] in (0, top_row):
                cell, port = pins[0]
                up = row_of[cell] == top_row and top_row > 0
                got = self.leaves[cell].access(port, up, taken.get(cell, []), room=self.room[cell])
                if not got:
                    raise RuntimeError(f"{cell}: no free met3 lane from port {port} to the macro's edge")
                want[(cell, port)] = (net, up, True)
                take(cell, up, got)
                continue
            can = {}
            for cell, port in pins:
                leaf = self.leaves[cell]
                if port not in leaf.ports:
                    raise RuntimeError(f"{cell}: port {port} is not labelled in its layout")
                _, box = leaf.ports[port]
                mid = (leaf.bbox.top + leaf.bbox.bottom) / 2
                first_up = box.center().y > mid
                can[(cell, port)] = [(up, leaf.access(port, up, taken.get(cell, []), room=self.room[cell]))
                                     for up in (first_up, not first_up)]
                can[(cell, port)] = [(up, got) for up, got in can[(cell, port)] if got]
                if not can[(cell, port)]:
                    raise RuntimeError(f"{cell}: no free met3 lane from port {port}, up or down")
            # the ways that cost least: the lanes' length in the blocks, and
            # SPINE_COST once if the net needs more than one channel
            keys = list(can)
            best = None
            for pick in itertools.product(*(can[k] for k in keys)):
                chans = {row_of[c] + (1 if up else 0) for (c, _), (up, _) in zip(keys, pick)}
                cost = sum(self.lane_length(c, up, got) for (c, _), (up, got) in zip(keys, pick))
                cost += SPINE_COST if len(chans) > 1 else 0
                if best is None or cost < best[0]:
                    best = (cost, pick)
            for (cell, port), (up, got) in zip(keys, best[1]):
                want[(cell, port)] = (net, up, False)
                take(cell, up, got)
        # 2. channels: channel k lies below row k (k = len(FLOORPLAN): above the top row)
        chan_nets = {}
        for (cell, port), (net, up, edge) in want.items():
            if edge:
                continue
            k = row_of[cell] + (1 if up else 0)
            chan_nets.setdefault(k, [])
            if net not in chan_nets[k]:
                chan_nets[k].append(net)
        for k in chan_nets:
            chan_nets[k] = self.with_guard(chan_nets[k])
        width = lambda n: W_WIDE if n in WIDE else W_TRACK
        # SHIELD_GAP after the last of LEAD in a channel or the spine, so that
        # the other lines keep it from vdd's track (and vpg's and vpc's)
        gap = lambda n, ns: (SHIELD_GAP if n in LEAD and n == [m for m in ns if m in LEAD][-1]
                             else (LOGIC_GAP if n == GUARD else SPACE))
        # LOGIC_GAP before the guard, and between isense1 and isense2
        before = lambda n: LOGIC_GAP - SPACE if n in (GUARD, RIGHT[1]) else 0
        chan_h = {k: 2 * EDGE + sum(before(n) + width(n) + gap(n, ns) for n in ns) for k, ns in chan_nets.items()}
        # 3. spine: nets in two channels or more, and the macro's ports that
        # do not leave at the bottom or top edge; vdd and vss always
        in_chan = {}
        for k, ns in chan_nets.items():
            for n in ns:
                in_chan.setdefault(n, []).append(k)
        edge_nets = {net for net, _, edge in want.values() if edge}
        for n in SIDE:
            if n in nets and len(in_chan.get(n, [])) != 1:
                raise RuntimeError(f"{n} leaves on the left edge from one channel, not from {in_chan.get(n)}")
        spine = [n for n in order if (len(in_chan.get(n, [])) > 1 or n in self.ports or n in WIDE)
                 and n not in edge_nets and n not in SIDE]
        right = [n for n in spine if n in RIGHT]
        spine = self.with_guard([n for n in spine if n not in RIGHT])
        spine_x, x = {}, SPINE_X0
        for n in spine:
            x += before(n)
            spine_x[n] = x + width(n) // 2
            x += width(n) + gap(n, spine)
        x_blocks = x + 2 * EDGE
        # 4. rows and channels, bottom up
        y = EDGE
        track_y, row_y = {}, {}
        for k in range(len(FLOORPLAN) + 1):
            if k in chan_nets:
                yt = y + EDGE
                for n in chan_nets[k]:
                    yt += before(n)
                    track_y[(k, n)] = (yt, yt + width(n))
                    yt += width(n) + gap(n, chan_nets[k])
                y += chan_h[k]
            else:
                y += EDGE
            if k < len(FLOORPLAN):
                row_y[k] = y
                y += max(self.leaves[c].bbox.height() for c in FLOORPLAN[k])
        y_edge = y + EDGE
        # 5. place the blocks
        origin = {}
        for k, row in enumerate(FLOORPLAN):
            x = x_blocks
            for cell in row:
                bb = self.leaves[cell].bbox
                dx, dy = x - bb.left, row_y[k] - bb.bottom
                self.top.insert(db.CellInstArray(self.leaves[cell].cell.cell_index(), db.Trans(dx, dy)))
                origin[cell] = (dx, dy)
                x += bb.width() + GAP_X
        x_right = max(origin[c][0] + self.leaves[c].bbox.right for c in origin) + EDGE
        # the right spine, beyond the channels' guard tracks
        x = x_right
        for n in right:
            spine_x[n] = x + width(n) // 2
            x += width(n) + LOGIC_GAP
        # 6. via stacks, lanes and channel tracks
        reach = {}                    # (k, net) -> (lo x, hi x) of the track
        lanes = []                    # (net, box) of every lane, to check their spacing
        # the edge lanes first, then the code pins' (pinned to their short
        # stubs), vngf's, then the rest, each keeping its spacing from those drawn
        first = lambda w: (not w[1][2], w[1][0] not in SIDE, w[1][0] not in SHY)
        for (cell, port), (net, up, edge) in sorted(want.items(), key=first):
            dx, dy = origin[cell]
            leaf = self.leaves[cell]
            metal, _ = leaf.ports[port]
            k = row_of[cell] + (1 if up else 0)
            if edge:
                t1 = t2 = y_far = y_edge if up else 0
            else:
                t1, t2 = track_y[(k, net)]
                y_far = t2 if up else t1
            avoid = [box.moved(-dx, -dy).enlarged(self.apart(net, other), 0)
                     for other, box in lanes if other != net]
            got = leaf.access(port, up, avoid, reach=y_far - dy, room=self.room[cell])
            if not got:
                raise RuntimeError(f"{cell}: no met3 lane from port {port} clear of the other lanes")
            x, y, ext, pad = got
            X, Y = x + dx, y + dy
            if ext is not None:
                self.b.rect(metal, ext.left + dx, ext.bottom + dy, ext.right + dx, ext.top + dy)
            self.b.rect("met2", pad.left + dx, pad.bottom + dy, pad.right + dx, pad.top + dy)
            if metal == "met1":
                _, pbox = leaf.ports[port]
                if pbox.width() >= pbox.height():
                    self.b.via("via1", X - 130, Y - 100, X + 130, Y + 100)
                else:
                    self.b.via("via1", X - 100, Y - 130, X + 100, Y + 130)
            self.b.via("via2", X - 140, Y - 140, X + 140, Y + 140)
            if edge:
                lane = self.b.rect("met3", X - LANE_W // 2, min(Y, y_far), X + LANE_W // 2, max(Y, y_far))
                self.b.label("met3", X, y_far - 500 if up else y_far + 500, net)
            else:
                lane = self.b.rect("met3", X - LANE_W // 2, min(Y, y_far) - 200, X + LANE_W // 2, max(Y, y_far) + 200)
                self.b.via("via3", X - LANE_W // 2, t1, X + LANE_W // 2, t2)
                lo, hi = reach.get((k, net), (X, X))
                reach[(k, net)] = (min(lo, X - LANE_W // 2 - 300), max(hi, X + LANE_W // 2 + 300))
            for other, box in lanes:
                if other != net and lane.enlarged(M3_SPACE, M3_SPACE).overlaps(box):
                    raise RuntimeError(f"lanes of {net} and {other} too close at x = {X}")
            lanes.append((net, lane))
            self.routes.append((net, "lane", lane))
        xg = spine_x.get(GUARD)
        for k, ns in chan_nets.items():
            if GUARD in ns:
                reach[(k, GUARD)] = (spine_x["vss"], x_right)
        for (k, net), (lo, hi) in reach.items():
            t1, t2 = track_y[(k, net)]
            drawn = "vss" if net == GUARD else net
            if drawn in spine_x:
                xs = spine_x[drawn]
                lo = min(lo, xs - width(drawn) // 2 - 300)
                hi = max(hi, xs + width(drawn) // 2 + 300)
                self.b.via("via3", xs - width(drawn) // 2, t1, xs + width(drawn) // 2, t2)
            if net in SIDE:
                # out to the macro's left edge, over the spine, labelled there
                lo = 0
                self.b.label("met4", 250, (t1 + t2) // 2, net)
            if drawn == "vss" and xg is not None:
                self.b.via("via3", xg - W_TRACK // 2, t1, xg + W_TRACK // 2, t2)
            self.routes.append((drawn, "track", self.b.rect("met4", lo, t1, hi, t2)))
            if net in SHIELDED:
                self._shield(lo, t1 - SHIELD_MARGIN, hi, t2 + SHIELD_MARGIN, spine_x["vdd"])
        # 7. spine tracks, the macro's other ports at the top edge; the
        # supplies' and the guard's run the macro's whole height
        for net in right:
            ys = [track_y[(k, net)] for k in in_chan[net]]
            box = self.b.rect("met3", spine_x[net] - width(net) // 2, min(t[0] for t in ys) - 200,
                              spine_x[net] + width(net) // 2, max(t[1] for t in ys) + 200)
            self.routes.append((net, "spine", box))
        for net in spine:
            ys = [track_y[(k, net)] for k in in_chan.get(net, [])]
            if net in WIDE or net == GUARD:
                lo = 0
            else:
                lo = min(t[0] for t in ys) - 200 if ys else y_edge - 2000
            hi = y_edge if (net in self.ports or net == GUARD) else max(t[1] for t in ys) + 200
            w = width(net)
            box = self.b.rect("met3", spine_x[net] - w // 2, lo, spine_x[net] + w // 2, hi)
            self.routes.append(("vss" if net == GUARD else net, "spine", box))
            if net in SHIELDED:
                # under the spine track; joined to vdd through the channel shields it crosses
                self.b.rect("met2", box.left - SHIELD_MARGIN, lo, box.right + SHIELD_MARGIN, hi)
            if net in self.ports:
                self.b.label("met3", spine_x[net], hi - 500, net)
        self.shields_done()
        # no code pin's or comparator node's route crosses a lane to the macro's edge
        edge_lanes = [(n, box) for n, kind, box in self.routes if kind == "lane" and n in edge_nets]
        for net, kind, box in self.routes:
            for other, lane in edge_lanes:
                if net in CLEAR and box.overlaps(lane):
                    raise RuntimeError(f"the {kind} of {net} crosses the lane of {other}")
        # the macro's lower left corner at the origin
        bb = self.top.bbox()
        self.top.transform(db.Trans(-bb.left, -bb.bottom))
        return self

    def _shield(self, x1, y1, x2, y2, xv):
        """A met2 strip under a channel track of vpg or vpc, run left to vdd's
        spine track (at xv); joined to it by shields_done()."""
        self.shields.append(db.Box(min(x1, xv - W_WIDE // 2), y1, x2, y2))
        self.xv = xv

    def shields_done(self):
        """The channel shields, merged, each joined to vdd's spine track by one via2 array."""
        merged = db.Region(self.shields).merged()
        for poly in merged.each():
            bb = poly.bbox()
            self.b.rect("met2", bb.left, bb.bottom, bb.right, bb.top)
            self.b.via("via2", self.xv - W_WIDE // 2, bb.bottom, self.xv + W_WIDE // 2, bb.top)


def draw(block):
    return Macro(block).draw()
