"""The capacitance of the routes between the blocks, from the extracted macro.

    python3 tools/route_caps.py write [OUT]     OUT defaults to benches/route_caps.inc
    python3 tools/route_caps.py check [OUT]     exit 1 if OUT differs from a fresh one
    python3 tools/route_caps.py coupling        the outputs' and vngf's coupling (below)

Reads Magic's flat extraction of the macro (build/extracted/tahgm.spice) and
of each block alone (build/extracted/CELL.spice), and the top's netlist
(ip/tahgm.spice) for which block port lies on which top net. A block's net
is named as in the flat macro: a port by the top net it lies on, an inner
net as INSTANCE_NET (xsu_pdl). For every top net n on two or more block
ports or on a port of the macro (vdd and vss excepted: the benches drive
them), the route's capacitance is what the macro's extraction puts on n
less what the blocks' own extractions put on their ports that lie on n:

    C_route(n, vdd) = C_macro(n, vdd) - sum over blocks C_block(n, vdd)
    C_route(n, vss) = C_macro(n, *) - sum over blocks C_block(n, *) - C_route(n, vdd)

where C(n, *) sums every capacitor with one end on n (coupling to other
signal nets is counted to vss). A difference below zero (the macro's
routes shield some of a block's own fringe) is written as 0 with the
computed value in a comment. The result is the subcircuit tahgm_routes,
with ports ROUTE_PORTS, which the benches that wire the blocks themselves
instantiate in place of the routes.

check compares the values with OUT's to 0.1 fF. A missing file, a
capacitor line that does not parse, a port order that differs from the
top's, or a top net missing from the macro's extraction is an error (exit 2).

coupling prints, for each output (iout1..iout4) and vngf, its capacitance
to what moves with the supply in the psrr bench or swings rail to rail:
vdd, the code lines (their sum, and the largest), the other rail-to-rail
nets of the top, and the mirror's code logic (each bit's inverted code and
switch gate, and vsw); each as the macro's total and as the routes' part
(the macro less the blocks, as above). The n-wells are on vdd through their
taps, and Magic's extraction writes a well's capacitance to the net it is
tied to, so they are inside the vdd figure.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CODES = tuple(f"c{k}_{j}" for k in (1, 2, 3, 4) for j in (0, 1, 2))
ROUTE_PORTS = ("vdd", "vss", "pd", "vpg", "vpc", "vng", "vnc", "iref", "icas", "vngf",
               "std", "isense1", "isense2", "ready", "iout1", "iout2", "iout3", "iout4") + CODES
# coupling: the nets read, and what they are read against (a label, its nets)
VICTIMS = ("iout1", "iout2", "iout3", "iout4", "vngf")
AGGRESSORS = (("vdd", ("vdd",)),
              ("codes", CODES),
              ("isense1", ("isense1",)), ("isense2", ("isense2",)),
              ("pd", ("pd",)), ("pdb", ("pdb",)), ("st", ("st",)), ("std", ("std",)),
              ("ready", ("ready",)),
              ("mirror logic", tuple(f"xmir_c{k}_{j}b" for k in (1, 2, 3, 4) for j in (0, 1, 2))
               + tuple(f"xmir_s{k}_{j}" for k in (1, 2, 3, 4) for j in (0, 1, 2)) + ("xmir_vsw",)))
SUPPLIES = ("vdd", "vss")
TOL_F = 0.1e-15          # F, check's tolerance
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class RouteError(Exception):
    pass


def value(text):
    """A SPICE number (1e-15, 2.5f, 3p)."""
    m = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not m:
        raise RouteError(f"not a number: {text!r}")
    unit = m.group(2).lower()
    scale = 1.0
    if unit:
        if unit.startswith("meg"):
            scale = 1e6
        elif unit[0] in SUFFIX:
            scale = SUFFIX[unit[0]]
        else:
            raise RouteError(f"not a number: {text!r}")
    return float(m.group(1)) * scale


def lines(path):
    """The netlist's lines, continuations joined, comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"missing file {path}")
    out = []
    for raw in path.read_text().splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckt(path, name):
    """(ports, capacitors [(a, b, farad)]) of subcircuit `name` in a netlist."""
    ports, caps, inside = None, [], False
    for s in lines(path):
        tok = s.split()
        head = tok[0].lower()
        if head == ".subckt" and len(tok) > 1 and tok[1] == name:
            ports, inside = [t.lower() for t in tok[2:]], True
        elif head.startswith(".ends"):
            inside = False
        elif inside and head.startswith("c"):
            if len(tok) < 4:
                raise RouteError(f"{path}: capacitor line does not parse: {s!r}")
            caps.append((tok[1].lower(), tok[2].lower(), value(tok[3])))
    if ports is None:
        raise RouteError(f"{path}: no .subckt {name}")
    return ports, caps


def instances(top):
    """[(instance, cell, {block port: top net})] of .subckt tahgm in `top`."""
    out, inside = [], False
    for s in lines(top):
        tok = s.split()
        head = tok[0].lower()
        if head == ".subckt" and len(tok) > 1 and tok[1] == "tahgm":
            inside = True
        elif head.startswith(".ends"):
            inside = False
        elif inside and head.startswith("x"):
            out.append((tok[0].lower(), tok[-1], tok[1:-1]))
    if not out:
        raise RouteError(f"{top}: no block instances in .subckt tahgm")
    return out


def totals(caps, rename=lambda n: n):
    """{(net, other): farad}, both orders, nets renamed."""
    c = {}
    for a, b, f in caps:
        a, b = rename(a), rename(b)
        if a == b:
            continue
        c[(a, b)] = c.get((a, b), 0.0) + f
        c[(b, a)] = c.get((b, a), 0.0) + f
    return c


def extracted(top, macro, blocks):
    """(top's ports, {net: block ports on it}, macro's {(a, b): F}, the
    blocks' {(a, b): F} with their nets named as in the flat macro)."""
    top_ports, _ = subckt(top, "tahgm")
    m_ports, m_caps = subckt(macro, "tahgm")
    if m_ports != top_ports:
        raise RouteError(f"{macro}: ports {m_ports} differ from the top's {top_ports}")
    on = {}
    block_c = {}
    for inst, cell, wired in instances(top):
        ports, caps = subckt(blocks[cell], cell)
        if len(ports) != len(wired):
            raise RouteError(f"{blocks[cell]}: {len(ports)} ports, the top gives {cell} {len(wired)} nets")
        pmap = dict(zip(ports, [n.lower() for n in wired]))
        for net in pmap.values():
            on[net] = on.get(net, 0) + 1
        for key, f in totals(caps, lambda n: pmap.get(n, f"{inst}_{n}")).items():
            block_c[key] = block_c.get(key, 0.0) + f
    return top_ports, on, totals(m_caps), block_c


def route_caps(top, macro, blocks, nets=ROUTE_PORTS):
    """{net: (C to vdd, C to vss, raw to vdd, raw to vss)} for the route nets
    among `nets`. `blocks` maps a cell to its extracted netlist."""
    top_ports, on, macro_c, block_c = extracted(top, macro, blocks)
    seen = {a for a, _ in macro_c}
    out = {}
    for net in nets:
        if net in SUPPLIES:
            continue
        if on.get(net, 0) < 2 and net not in top_ports:
            raise RouteError(f"{net} is no route of {top}")
        if net not in seen:
            raise RouteError(f"{macro}: no capacitor on {net}")
        all_m = sum(f for (a, _), f in macro_c.items() if a == net)
        all_b = sum(f for (a, _), f in block_c.items() if a == net)
        to_vdd = macro_c.get((net, "vdd"), 0.0) - block_c.get((net, "vdd"), 0.0)
        to_vss = (all_m - all_b) - to_vdd
        out[net] = (max(to_vdd, 0.0), max(to_vss, 0.0), to_vdd, to_vss)
    return out


def coupling(top, macro, blocks, victims=VICTIMS, aggressors=AGGRESSORS):
    """{victim: [(label, macro F, routes' F, largest single net, its macro F)]}:
    each victim's capacitance to each group of aggressor nets, in the macro
    and in its routes (the macro less the blocks); the largest single net
    only for a group of several with any capacitance, else ("", 0)."""
    _, _, macro_c, block_c = extracted(top, macro, blocks)
    seen = {a for a, _ in macro_c}
    out = {}
    for v in victims:
        if v not in seen:
            raise RouteError(f"{macro}: no capacitor on {v}")
        rows = []
        for label, nets in aggressors:
            each = [(macro_c.get((v, n), 0.0), n) for n in nets if n != v]
            m = sum(f for f, _ in each)
            b = sum(block_c.get((v, n), 0.0) for n in nets if n != v)
            worst_f, worst_n = max(each) if len(each) > 1 else (0.0, "")
            if worst_f <= 0:
                worst_f, worst_n = 0.0, ""
            rows.append((label, m, m - b, worst_n, worst_f))
        out[v] = rows
    return out


def coupling_text(table):
    rows = ["coupling in the extracted macro (build/extracted/tahgm.spice), fF: the macro's",
            "total, then the routes' part (the macro less the five blocks alone); the",
            "n-wells are inside vdd (tied to it through their taps)"]
    for v, groups in table.items():
        rows.append(f"{v}:")
        for label, m, r, worst_n, worst_f in groups:
            line = f"  {label:13s} {m * 1e15:8.3f}  routes {r * 1e15:8.3f}"
            if worst_n:
                line += f"  (largest: {worst_n} {worst_f * 1e15:.3f})"
            rows.append(line)
    return "\n".join(rows) + "\n"


def include_text(caps, ports=ROUTE_PORTS):
    rows = ["* tahgm: the routes between the blocks, as capacitance from the extracted macro",
            "* Generated by tools/route_caps.py (make route-caps) from Magic's extraction of the",
            "* macro (build/extracted/tahgm.spice) less those of the five blocks alone; do not edit.",
            "* Each route's capacitance to vdd, and to vss with its coupling to other signal nets.",
            f".subckt tahgm_routes {' '.join(ports)}"]
    for net, (vdd, vss, raw_vdd, raw_vss) in caps.items():
        for other, f, raw in (("vdd", vdd, raw_vdd), ("vss", vss, raw_vss)):
            if raw < 0:
                rows.append(f"* {net} to {other}: computed {raw * 1e15:.2f} fF, written as 0")
            rows.append(f"cr_{net}_{other} {net} {other} {f * 1e15:.2f}f")
    rows.append(".ends tahgm_routes")
    return "\n".join(rows) + "\n"


def read_include(path):
    _, caps = subckt(path, "tahgm_routes")
    return {(a, b): f for a, b, f in caps}


def sources(root=ROOT):
    """(top, macro, blocks): the netlists that `make route-caps` reads."""
    ext = root / "build" / "extracted"
    cells = ("tahgm_core", "tahgm_startup", "tahgm_filter", "tahgm_mirror", "tahgm_ready")
    return root / "ip" / "tahgm.spice", ext / "tahgm.spice", {c: ext / f"{c}.spice" for c in cells}


def fresh(root=ROOT):
    return route_caps(*sources(root))


def main(argv):
    if not argv or argv[0] not in ("write", "check", "coupling"):
        print(__doc__, file=sys.stderr)
        return 2
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "benches" / "route_caps.inc"
    try:
        if argv[0] == "coupling":
            print(coupling_text(coupling(*sources())), end="")
            return 0
        caps = fresh()
        if argv[0] == "write":
            out.write_text(include_text(caps))
            print(f"route_caps: wrote {out}")
            return 0
        old = read_include(out)
        new = {}
        for net, (vdd, vss, _, _) in caps.items():
            new[(net, "vdd")], new[(net, "vss")] = vdd, vss
        bad = stale(old, new)
        for k in bad:
            print(f"route_caps: {k[0]} to {k[1]}: {old.get(k, 0) * 1e15:.2f} fF in {out}, "
                  f"{new.get(k, 0) * 1e15:.2f} fF extracted now", file=sys.stderr)
        if bad:
            print(f"route_caps: {out} is stale; run `make route-caps`", file=sys.stderr)
            return 1
        print(f"route_caps: {out} agrees with the extraction")
        return 0
    except RouteError as err:
        print(f"route_caps: {err}", file=sys.stderr)
        return 2


def stale(old, new):
    """The (net, other) pairs whose capacitance differs by more than TOL_F,
    or that only one of the two holds."""
    return sorted(k for k in set(old) | set(new) if abs(old.get(k, -1.0) - new.get(k, -1.0)) > TOL_F)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
