"""Row placement and two-layer stripe wiring for the small drawn blocks.

A Row places unit devices left to right at one height and wires them with
horizontal met1 buses, one a net, above and below the row, reached by
vertical met2 stubs: source/drain strips, substrate and well rings go up,
gates and resistor bottom ends go down. A net with terminals on both
sides gets a vertical met2 join through a free gap between two devices. Mim() builds a
capacitor from the kit generator's 30 x 30 um units. A Stack folds a block
into several such rows, one above the other, and joins each net that is in
two or more of them by a vertical met2 trunk beyond the rows' right ends.

All coordinates in nm, as in tahgm_layout.
"""

import copy

import klayout.db as db

from tahgm_layout import on_grid

GAP = 1500          # between device boxes: an nwell to the next device or well
BUS_W = 400         # met1 bus: a via1 with its 85 nm end enclosure fits across it
BUS_PITCH = 700
STUB = 260          # met2 stub: a via1 cut with 55 nm enclosure on both sides
JOIN_PITCH = 800


class Row:
    def __init__(self, block, x0=0, y0=0, bus_w=BUS_W, bus_pitch=BUS_PITCH):
        self.block = block
        self.bus_w = bus_w
        self.bus_pitch = bus_pitch
        self.x = x0
        self.y0 = y0
        self.top = y0
        self.bottom = y0
        self.pins = []          # (net, side, x1, x2, y) met2 pads to be wired
        self.order = {"up": [], "down": []}
        self.gaps = []          # (x1, x2) free columns between device boxes
        self._last = None

    def _claim(self, net, side):
        if net not in self.order[side]:
            self.order[side].append(net)

    def claim(self, net, side):
        """A bus for net on `side` ("up" or "down"), before its pins are drawn."""
        self._claim(net, side)

    def _put(self, unit, gap=GAP, rot=0):
        bbox = unit.bbox.transformed(db.Trans(rot // 90, False, 0, 0))
        w = bbox.width()
        cx = (self.x + w // 2 - bbox.center().x) // 10 * 10
        trans = self.block.place(unit, cx, self.y0, rot)
        box = unit.bbox.transformed(trans)
        if self._last is not None:
            self.gaps.append((self._last, box.left))
        self._last = box.right
        self.x = box.right + gap
        self.top = max(self.top, box.top)
        self.bottom = min(self.bottom, box.bottom)
        return trans, box

    def pin(self, net, side, x1, x2, y):
        """A met2 pad (x1..x2 at height y) to be joined to net's bus on `side`."""
        self._claim(net, side)
        self.pins.append((net, side, x1, x2, y))

    def tie_ring(self, unit, trans, net):
        """Tie the generator's guard ring (tap on li) of a placed unit to net:
        an mcon and a via1 at the right end of the ring's top strip."""
        li = [s.box.transformed(trans) for s in unit.cell.shapes(self.block.layer("li")).each()]
        ring = max((b for b in li if b.width() > b.height()), key=lambda b: b.top)
        m1 = self.block.via("mcon", ring.right - 300, ring.bottom, ring.right, ring.top)
        m2 = self.block.via("via1", m1.left, m1.bottom, m1.right, m1.top)
        self.pin(net, "up", m2.left, m2.right, m2.center().y)

    def mos(self, kind, d, g, s, b, gap=GAP, rot=0, **params):
        """One MOS (kind "nfet_01v8" or "pfet_01v8"); returns its Trans.
        rot=90 or 270 lays it on its side (see _mos_turned)."""
        params.setdefault("topc", 0)   # only the bottom gate contact is wired
        unit = self.block.unit(kind, **params)
        trans, _ = self._put(unit, gap, rot)
        if rot in (90, 270):
            return self._mos_turned(unit, trans, d, g, s, b)
        left, right = unit.terminals(trans, "sd")
        for strip, net in ((left, d), (right, s)):
            cy = strip.center().y
            m2 = self.block.via("via1", strip.left, cy - 160, strip.right, cy + 160)
            self.pin(net, "up", m2.left, m2.right, cy)
        gate = min(unit.terminals(trans, "g"), key=lambda b: b.bottom)
        m2 = self.block.via("via1", gate.left, gate.bottom, gate.right, gate.top)
        cx = gate.center().x
        self.pin(g, "down", cx - STUB // 2, cx + STUB // 2, m2.center().y)
        self.tie_ring(unit, trans, b)
        return trans

    def _mos_turned(self, unit, trans, d, g, s, b):
        """A MOS on its side: its source/drain strips lie along the row, the
        upper one reached from the buses above and the lower one from those
        below, each by a via1 at the strip's middle; the gate strip stands
        at one end, reached from below past the lower strip's end."""
        for strip, net in zip(unit.terminals(trans, "sd"), (d, s)):
            cx = strip.center().x
            m2 = self.block.via("via1", cx - 160, strip.bottom, cx + 160, strip.top)
            side = "up" if strip.center().y > self.y0 else "down"
            self.pin(net, side, m2.left, m2.right, m2.center().y)
        gate = unit.terminals(trans, "g")[0]
        m2 = self.block.via("via1", gate.left, gate.bottom, gate.right, gate.top)
        cx = gate.center().x
        self.pin(g, "down", cx - STUB // 2, cx + STUB // 2, m2.center().y)
        self.tie_ring(unit, trans, b)
        return trans

    def res(self, kind, bottom, top, body, gap=GAP, **params):
        """One resistor standing upright: bottom end down, top end up."""
        unit = self.block.unit(kind, **params)
        trans, _ = self._put(unit, gap)
        lo, hi = unit.terminals(trans, "ends")
        for end, net, side in ((lo, bottom, "down"), (hi, top, "up")):
            cy = on_grid(end.center().y)
            self.block.via("via1", end.left, cy - 400, end.right, cy + 400)
            cx = end.center().x
            self.pin(net, side, cx - STUB // 2, cx + STUB // 2, cy)
        self.tie_ring(unit, trans, body)
        return trans

    def extend(self, box):
        """Count `box` (drawn beside the row) in the row's height."""
        self.top = max(self.top, box.top)
        self.bottom = min(self.bottom, box.bottom)

    def _both(self, extra=()):
        return [n for n in self.order["up"] if n in self.order["down"] or n in extra] + \
            [n for n in extra if n not in self.order["up"]]

    def joins_end(self, extra=(), trunked=()):
        """The x just past the joins that wire() draws beyond the row's end,
        counting nets in `extra` as joined too (pins still to be added on
        the other side), and not the nets in `trunked` (joined by a trunk).
        Joins go between devices while gaps are free."""
        both = [n for n in self._both(extra) if n not in trunked]
        spill = max(0, len(both) - len(self.gaps))
        return self.x + 500 + spill * JOIN_PITCH

    def nets(self):
        """Every net with a pin in the row."""
        return set(self.order["up"]) | set(self.order["down"])

    def wire(self, labels=(), margin=1200, near=(), trunks=None):
        """Draw the buses, stubs and joins; label the nets in `labels` on
        their buses; the nets in `near` get the buses nearest the row (the
        shortest stubs). `trunks` maps a net to the left x of a vertical met2
        trunk (STUB wide, drawn by the caller) beyond the row's end: the
        net's buses run on to it and drop onto it with a via1, and it gets
        no join across the row. Returns {(net, side): bus box}."""
        trunks = trunks or {}
        bus_w, bus_pitch = self.bus_w, self.bus_pitch
        blk = self.block
        for side in ("up", "down"):
            first = [n for n in near if n in self.order[side]]
            self.order[side] = first + [n for n in self.order[side] if n not in first]
        ybus = {}
        for k, net in enumerate(self.order["up"]):
            ybus[(net, "up")] = self.top + margin + k * bus_pitch
        for k, net in enumerate(self.order["down"]):
            ybus[(net, "down")] = self.bottom - margin - k * bus_pitch - bus_w
        both = [n for n in self._both() if n not in trunks]
        span = {}
        for net, side, x1, x2, y in self.pins:
            yb = ybus[(net, side)]
            if side == "up":
                blk.rect("met2", x1, y, x2, yb + bus_w)
            else:
                blk.rect("met2", x1, yb, x2, y)
            blk.via("via1", x1, yb, x2, yb + bus_w)
            lo, hi = span.get((net, side), (x1, x2))
            span[(net, side)] = (min(lo, x1), max(hi, x2))
        # each join crosses the row in the free gap between two devices
        # nearest the middle of its net's pins, so the buses stay short
        free = list(self.gaps)
        spill = self.x + 500
        centre = {}
        for net in both:
            xs = [(p[2] + p[3]) / 2 for p in self.pins if p[0] == net]
            centre[net] = sum(xs) / len(xs)
        for net in sorted(both, key=lambda n: centre[n]):
            if free:
                g = min(free, key=lambda g: abs((g[0] + g[1]) / 2 - centre[net]))
                free.remove(g)
                x1 = ((g[0] + g[1]) // 2 - STUB // 2) // 10 * 10
            else:
                x1 = spill
                spill += JOIN_PITCH
            x2 = x1 + STUB
            y1 = ybus[(net, "down")]
            y2 = ybus[(net, "up")] + bus_w
            blk.rect("met2", x1, y1, x2, y2)
            for side in ("up", "down"):
                yb = ybus[(net, side)]
                blk.via("via1", x1, yb, x2, yb + bus_w)
                lo, hi = span[(net, side)]
                span[(net, side)] = (min(lo, x1), max(hi, x2))
        for net, x1 in trunks.items():
            for side in ("up", "down"):
                if (net, side) in ybus:
                    yb = ybus[(net, side)]
                    blk.via("via1", x1, yb, x1 + STUB, yb + bus_w)
                    lo, hi = span[(net, side)]
                    span[(net, side)] = (min(lo, x1), max(hi, x1 + STUB))
        buses = {}
        for (net, side), (lo, hi) in span.items():
            yb = ybus[(net, side)]
            buses[(net, side)] = blk.rect("met1", lo - 200, yb, hi + 200, yb + bus_w)
        for net in labels:
            key = (net, "up") if (net, "up") in buses else (net, "down")
            box = buses[key]
            blk.label("met1", box.left + 150, box.center().y, net)
        return buses


class Stack:
    """Rows stacked bottom to top, their left ends at x = 0, each a Row drawn
    in a cell of its own (row() hands them out), then wired and set in
    place by wire(). Each row keeps its own buses; a net with pins in two
    or more rows gets a vertical met2 trunk in a channel right of the rows'
    ends, from its lowest bus to its highest, and each of its buses runs on
    to the trunk and drops onto it. Buses are narrower and closer than a
    lone Row's: a folded block is mostly buses."""

    def __init__(self, block, space=200, bus_w=320, bus_pitch=460, trunk_pitch=540):
        self.block = block
        self.space = space                # between one row's outermost bus and the next's
        # a via1 cut (150 nm) with its 85 nm end enclosure across the bus;
        # buses 140 nm apart (m1.2)
        self.bus_w, self.bus_pitch = bus_w, bus_pitch
        # STUB wide, 280 nm apart: room for a via2's pad on one trunk
        self.trunk_pitch = trunk_pitch
        self.rows = []
        self.trunks = {}                  # net -> left x of its trunk
        self.trunk_boxes = {}             # net -> its met2 box

    def row(self):
        """A new row on top of the others, drawn in its own cell until wire()."""
        sub = copy.copy(self.block)
        sub.top = self.block.layout.create_cell(f"{self.block.name}_row{len(self.rows)}")
        row = Row(sub, bus_w=self.bus_w, bus_pitch=self.bus_pitch)
        self.rows.append(row)
        return row

    def shared(self):
        """Nets with pins in two or more rows, in the order of the rows."""
        seen, out = {}, []
        for row in self.rows:
            for net in row.order["up"] + row.order["down"]:
                seen.setdefault(net, set()).add(id(row))
        for row in self.rows:
            for net in row.order["up"] + row.order["down"]:
                if len(seen[net]) > 1 and net not in out:
                    out.append(net)
        return out

    def channel(self, first=(), clear=None):
        """Place the trunks: the nets in `first` leftmost, in that order,
        then the others; the channel starts past the joins of the rows in
        `clear` (default: every row). Returns {net: left x}."""
        shared = self.shared()
        order = [n for n in first if n in shared] + [n for n in shared if n not in first]
        x0 = on_grid(max(r.joins_end(trunked=shared) for r in (clear or self.rows)))
        self.trunks = {net: x0 + k * self.trunk_pitch for k, net in enumerate(order)}
        return self.trunks

    def wire(self, labels=(), margin=300, near=(), first=()):
        """Wire every row (its buses, stubs and joins, its shared nets run
        on to their trunks), stack the rows `space` apart from the bottom up,
        draw the trunks, and flatten the rows into the block's top cell.
        `margin` is from a row's device boxes to its first bus (the units'
        own met1 stays inside their boxes).
        Each net in `labels` is labelled once, on its bus in the lowest row
        that holds it. Returns the trunks' met2 boxes, by net."""
        if not self.trunks:
            self.channel(first)
        blk = self.block
        done = set()
        buses = []
        for row in self.rows:
            mine = [n for n in labels if n in row.nets() and n not in done]
            done.update(mine)
            trunks = {n: x for n, x in self.trunks.items() if n in row.nets()}
            buses.append(row.wire(labels=mine, margin=margin, near=near, trunks=trunks))
        y = 0
        span = {}
        for row, bus in zip(self.rows, buses):
            cell = row.block.top
            box = cell.bbox()
            dy = on_grid(y - box.bottom)
            inst = blk.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, dy)))
            inst.flatten(1)
            blk.layout.delete_cell(cell.cell_index())
            y = box.top + dy + self.space
            for (net, _), b in bus.items():
                if net in self.trunks:
                    lo, hi = span.get(net, (b.bottom + dy, b.top + dy))
                    span[net] = (min(lo, b.bottom + dy), max(hi, b.top + dy))
            row.dy = dy
        for net, x in self.trunks.items():
            lo, hi = span[net]
            self.trunk_boxes[net] = blk.rect("met2", x, lo, x + STUB, hi)
        return self.trunk_boxes


# ---- MIM capacitor from generator units ----
def stack(block, x1, y1, x2, y2):
    """met4 down to met2 at one box (via3 and via2); returns the met2 box."""
    block.via("via3", x1, y1, x2, y2)
    m = block.via("via2", x1, y1, x2, y2)
    return block.rect("met2", m.left, m.bottom, m.right, m.top)


def mim(block, x0, y0, cols, rows, w=30, l=30, gap=2000):
    """cols x rows MIM units, lower-left corner at (x0, y0), top plates joined
    along the top edge, bottom plates along the bottom edge, both on met4.
    Returns (top, bot): the two met4 join strips."""
    unit = block.unit("cap_mim_m3_1", w=w, l=l)
    bb = unit.bbox
    px, py = bb.width() + gap, bb.height() + gap
    tops, bots = {}, {}
    for i in range(cols):
        for j in range(rows):
            cx = x0 + i * px - bb.left
            cy = y0 + j * py - bb.bottom
            trans = block.place(unit, cx, cy)
            tops[(i, j)] = unit.terminals(trans, "top")[0]
            bots[(i, j)] = unit.terminals(trans, "bot")[0]
    y_top = y0 + rows * py - gap + 1500
    y_bot = y0 - 2500
    for i in range(cols):
        for j in range(rows - 1):
            a, b = tops[(i, j)], tops[(i, j + 1)]
            block.rect("met4", a.left + 1000, a.top, a.right - 1000, b.bottom)
            a, b = bots[(i, j)], bots[(i, j + 1)]
            block.rect("met4", a.left, a.top, a.right, b.bottom)
        t = tops[(i, rows - 1)]
        block.rect("met4", t.left + 1000, t.top, t.left + 4000, y_top)
        bt = bots[(i, 0)]
        block.rect("met4", bt.left, y_bot, bt.right, bt.bottom)
    top = block.rect("met4", x0, y_top, tops[(cols - 1, rows - 1)].left + 4000, y_top + 1000)
    bot = block.rect("met4", x0, y_bot, bots[(cols - 1, 0)].right, y_bot + 1000)
    return top, bot


def mim_on_buses(block, row, x0, y0, top_net, top_side, cols=2, rows=2, w=30, l=30):
    """A cols x rows MIM array of w x l um units at (x0, y0) whose plates'
    met4 strips run on to the left of the array, past its edge, and drop
    there to met2: the top plates to top_net's bus on top_side, the bottom
    plates to vss below."""
    top, bot = mim(block, x0, y0, cols, rows, w=w, l=l)
    block.rect("met4", x0 - 3000, top.bottom, top.left, top.top)
    block.rect("met4", x0 - 1500, bot.bottom, bot.left, bot.top)
    t = stack(block, x0 - 3000, top.bottom, x0 - 2000, top.top)
    b = stack(block, x0 - 1500, bot.bottom, x0 - 500, bot.top)
    row.pin(top_net, top_side, t.left, t.left + 260, t.center().y)
    row.pin("vss", "down", b.left, b.left + 260, b.center().y)
