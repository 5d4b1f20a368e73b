"""tahgm_filter: Rf, the bypass gate with its inverter, the pd pull-down, Cf."""

from wiring import Row, mim_on_buses

PORTS = ("vdd", "vss", "pd", "in", "out", "std")


def draw(block):
    row = Row(block)
    # Rf: in -> f1 -> out, the two segments side by side
    row.res("res_high_po_0p69", "in", "f1", "vss", l=31, gap=1000)
    row.res("res_high_po_0p69", "out", "f1", "vss", l=31)
    # bypass gate, its std inverter, the pd pull-down
    row.mos("nfet_01v8", "in", "std", "out", "vss", w=4, l=0.15)
    row.mos("pfet_01v8", "in", "stdb", "out", "vdd", w=4, l=0.15)
    row.mos("pfet_01v8", "stdb", "std", "vdd", "vdd", w=0.84, l=0.5)
    row.mos("nfet_01v8", "stdb", "std", "vss", "vss", w=0.42, l=0.5)
    row.mos("nfet_01v8", "out", "pd", "vss", "vss", w=1, l=0.5)

    # Cf: 2 x 2 units right of the row's joins, its top edge just above the
    # upper buses, so the top plates' stack drops a short way to out's bus
    y_top_edge = row.top + 1200 + len(row.order["up"]) * 700
    x0 = row.joins_end(extra=("out", "vss")) + 4000
    y0 = y_top_edge - 2 * 30400 - 2000
    mim_on_buses(block, row, x0, y0, "out", "up")
    row.wire(labels=PORTS)
