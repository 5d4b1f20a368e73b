"""Row placement and two-layer stripe wiring for the small drawn blocks.

A Row places unit devices left to right at one height and wires them with
horizontal met1 buses, one a net, above and below the row, reached by
vertical met2 stubs: source/drain strips, substrate and well rings go up,
gates and resistor bottom ends go down. A net with terminals on both
sides gets a vertical met2 join through a free gap between two devices. Mim() builds a
capacitor from the kit generator's 30 x 30 um units.

All coordinates in nm, as in tahgm_layout.
"""

from tahgm_layout import on_grid

GAP = 1500          # between device boxes: an nwell to the next device or well
BUS_W = 400         # met1 bus: a via1 with its 85 nm end enclosure fits across it
BUS_PITCH = 700
STUB = 260          # met2 stub: a via1 cut with 55 nm enclosure on both sides
JOIN_PITCH = 800


class Row:
    def __init__(self, block, x0=0, y0=0):
        self.block = block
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

    def _put(self, unit, gap=GAP):
        w = unit.bbox.width()
        cx = (self.x + w // 2 - unit.bbox.center().x) // 10 * 10
        trans = self.block.place(unit, cx, self.y0)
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

    def mos(self, kind, d, g, s, b, gap=GAP, **params):
        """One MOS (kind "nfet_01v8" or "pfet_01v8"); returns its Trans."""
        params.setdefault("topc", 0)   # only the bottom gate contact is wired
        unit = self.block.unit(kind, **params)
        trans, _ = self._put(unit, gap)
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

    def joins_end(self, extra=()):
        """The x just past the joins that wire() draws beyond the row's end,
        counting nets in `extra` as joined too (pins still to be added on
        the other side). Joins go between devices while gaps are free."""
        spill = max(0, len(self._both(extra)) - len(self.gaps))
        return self.x + 500 + spill * JOIN_PITCH

    def wire(self, labels=(), margin=1200, near=()):
        """Draw the buses, stubs and joins; label the nets in `labels` on
        their buses; the nets in `near` get the buses nearest the row (the
        shortest stubs)."""
        blk = self.block
        for side in ("up", "down"):
            first = [n for n in near if n in self.order[side]]
            self.order[side] = first + [n for n in self.order[side] if n not in first]
        ybus = {}
        for k, net in enumerate(self.order["up"]):
            ybus[(net, "up")] = self.top + margin + k * BUS_PITCH
        for k, net in enumerate(self.order["down"]):
            ybus[(net, "down")] = self.bottom - margin - k * BUS_PITCH - BUS_W
        both = self._both()
        span = {}
        for net, side, x1, x2, y in self.pins:
            yb = ybus[(net, side)]
            if side == "up":
                blk.rect("met2", x1, y, x2, yb + BUS_W)
            else:
                blk.rect("met2", x1, yb, x2, y)
            blk.via("via1", x1, yb, x2, yb + BUS_W)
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
            y2 = ybus[(net, "up")] + BUS_W
            blk.rect("met2", x1, y1, x2, y2)
            for side in ("up", "down"):
                yb = ybus[(net, side)]
                blk.via("via1", x1, yb, x2, yb + BUS_W)
                lo, hi = span[(net, side)]
                span[(net, side)] = (min(lo, x1), max(hi, x2))
        buses = {}
        for (net, side), (lo, hi) in span.items():
            yb = ybus[(net, side)]
            buses[(net, side)] = blk.rect("met1", lo - 200, yb, hi + 200, yb + BUS_W)
        for net in labels:
            key = (net, "up") if (net, "up") in buses else (net, "down")
            box = buses[key]
            blk.label("met1", box.left + 150, box.center().y, net)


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
