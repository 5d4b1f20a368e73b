"""Draw tahgm_core, tahgm_startup, tahgm_filter and tahgm_mirror with klayout.db.

    $PYTHON_EXE layout/tahgm_layout.py [--png] [CELL ...]     (default: all four)

writes build/gds/CELL.gds, and with --png the picture doc/CELL.png (800 x
600, the kit's layer colours) that the documents show. Unit devices come from the kit's own Magic
generator, run headless once per size (build/layout/units/); this script
places, orients and wires them with straight met1/met2 stripes and vias,
draws the substrate and well taps, and labels every port on metal in the
block's top cell. Each block's drawing is one function in layout/ (core.py,
mirror.py, filter.py, startup.py), built from the pieces here.

Units are nanometres (the database unit is 1 nm); sizes passed to the
generator are in um, as in the schematics.
"""

import hashlib
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
GDS_DIR = ROOT / "build" / "gds"
UNIT_DIR = ROOT / "build" / "layout" / "units"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# (layer, datatype) of the kit's GDS layers used here
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5),
    "met3_label": (70, 5), "met4_label": (71, 5),
}

# cut size, cut spacing, and the enclosure (nm) by the layer below and above:
# (on the array's short sides, on its long sides' ends); sky130 via.4a/5a,
# via2.4/5, via3.4/5, m1.4/5, m2.4/5, m3.4, m4.3
VIA = {
    "mcon": dict(size=170, space=190, below=("li", 0, 0), above=("met1", 30, 60)),
    "via1": dict(size=150, space=170, below=("met1", 55, 85), above=("met2", 55, 85)),
    "via2": dict(size=200, space=200, below=("met2", 40, 85), above=("met3", 65, 65)),
    "via3": dict(size=200, space=200, below=("met3", 60, 90), above=("met4", 65, 65)),
}


class Block:
    """A block's top cell in a fresh layout, with the drawing helpers."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self._units = {}

    # ---- layers and shapes ----
    def layer(self, key):
        return self.layout.layer(*L[key])

    def rect(self, key, x1, y1, x2, y2):
        """A rectangle on layer `key` (nm), corners in any order."""
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(key)).insert(box)
        return box

    def label(self, key, x, y, text):
        """A port label: text on the metal's label layer at (x, y), over that metal."""
        self.top.shapes(self.layer(key + "_label")).insert(db.Text(text, db.Trans(x, y)))

    def via(self, cut, x1, y1, x2, y2):
        """An array of `cut` vias centred in the box (as many as fit with the
        tighter enclosure on the box's narrow sides), each metal enclosing it
        by the kit's rule: the larger enclosure at the ends of the box's long
        axis. Returns the union of the two metals' boxes."""
        rule = VIA[cut]
        size, space = rule["size"], rule["space"]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        wide = (x2 - x1) >= (y2 - y1)
        side = max(rule["below"][1], rule["above"][1])
        end = max(rule["below"][2], rule["above"][2])
        ex, ey = (end, side) if wide else (side, end)
        nx = max(1, (x2 - x1 - 2 * ex + space) // (size + space))
        ny = max(1, (y2 - y1 - 2 * ey + space) // (size + space))
        span_x = nx * size + (nx - 1) * space
        span_y = ny * size + (ny - 1) * space
        cx0 = on_grid((x1 + x2 - span_x) // 2)
        cy0 = on_grid((y1 + y2 - span_y) // 2)
        for i in range(nx):
            for j in range(ny):
                x = cx0 + i * (size + space)
                y = cy0 + j * (size + space)
                self.rect(cut, x, y, x + size, y + size)
        out = db.Box()
        for key, s_enc, e_enc in (rule["below"], rule["above"]):
            ax, ay = (e_enc, s_enc) if wide else (s_enc, e_enc)
            box = db.Box(min(x1, cx0 - ax), min(y1, cy0 - ay),
                         max(x2, cx0 + span_x + ax), max(y2, cy0 + span_y + ay))
            self.top.shapes(self.layer(key)).insert(box)
            out += box
        return out

    def tap(self, kind, x1, y1, x2, y2, well_margin=180):
        """A substrate tap ("p", under psdm) or well tap ("n", in nwell, under
        nsdm) strip, contacted through licon, li1 and mcon to met1 along its
        length. The strip must be at least 410 nm across."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.rect("tap", x1, y1, x2, y2)
        self.rect("psdm" if kind == "p" else "nsdm", x1 - 125, y1 - 125, x2 + 125, y2 + 125)
        if kind == "n":
            mx = max(well_margin, (840 - (x2 - x1) + 1) // 2)
            my = max(well_margin, (840 - (y2 - y1) + 1) // 2)
            self.rect("nwell", x1 - mx, y1 - my, x2 + mx, y2 + my)
        # licon cuts 170 nm, 170 nm apart, 120 nm inside the tap
        inner = (x1 + 120, y1 + 120, x2 - 120, y2 - 120)
        self._cuts("licon", inner, 170, 170)
        self.rect("li", x1 + 40, y1 + 40, x2 - 40, y2 - 40)
        self._cuts("mcon", inner, 170, 190)
        self.rect("met1", x1 + 60, y1 + 60, x2 - 60, y2 - 60)
        return db.Box(x1, y1, x2, y2)

    def _cuts(self, key, box, size, space):
        x1, y1, x2, y2 = box
        nx = max(1, (x2 - x1 + space) // (size + space))
        ny = max(1, (y2 - y1 + space) // (size + space))
        sx = inside_on_grid(x1, x2, nx * size + (nx - 1) * space)
        sy = inside_on_grid(y1, y2, ny * size + (ny - 1) * space)
        for i in range(nx):
            for j in range(ny):
                self.rect(key, sx + i * (size + space), sy + j * (size + space),
                          sx + i * (size + space) + size, sy + j * (size + space) + size)

    # ---- unit devices from the kit's generator ----
    def unit(self, device, **params):
        """The device cell that the kit's Magic generator draws for `device`
        (e.g. "nfet_01v8", "res_high_po_0p35", "cap_mim_m3_1") with these
        generator parameters (w, l, guard, topc, botc, nf, ...), copied into
        this layout once. Returns a Unit."""
        key = (device, tuple(sorted(params.items())))
        if key not in self._units:
            path = generate(device, params)
            src = db.Layout()
            src.read(str(path))
            dev = [c for c in src.each_cell() if c.name.startswith("sky130_fd_pr__")]
            if len(dev) != 1:
                raise RuntimeError(f"{path}: expected one device cell, found {len(dev)}")
            cell = self.layout.create_cell(dev[0].name)
            cell.copy_tree(dev[0])
            self._units[key] = Unit(self, cell, device)
        return self._units[key]

    def place(self, unit, x, y, rot=0, mirror=False):
        """An instance of `unit` with its centre at (x, y); rot in degrees
        (0, 90, 180, 270), mirror about the x axis first. Returns the
        placement's Trans, for Unit.terminals."""
        trans = db.Trans(rot // 90, mirror, x, y)
        self.top.insert(db.CellInstArray(unit.cell.cell_index(), trans))
        return trans

    # ---- output ----
    def write(self):
        GDS_DIR.mkdir(parents=True, exist_ok=True)
        path = GDS_DIR / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


GRID = 5   # nm, the kit's manufacturing grid


def on_grid(v):
    """v rounded to the manufacturing grid."""
    return int(round(v / GRID)) * GRID


def inside_on_grid(lo, hi, span):
    """Start of a run of cuts `span` long, centred between lo and hi, on the
    grid and never outside [lo, hi] where the room allows it."""
    start = on_grid((lo + hi - span) / 2)
    if start < lo:
        start += GRID
    elif start + span > hi:
        start -= GRID
    return start


class Unit:
    """A generated device cell and its terminals' metal, in the cell's own frame.

    MOS: "g" the gate's met1 strips (top and bottom, or as drawn), "sd" the
    source/drain met1 strips in x order. Resistor: "ends", its two met1 end
    pads in y order. MIM: "top" (met4 over the plate), "bot" (met4 strip
    joined to the met3 bottom plate)."""

    def __init__(self, block, cell, device):
        self.block, self.cell, self.device = block, cell, device
        self.bbox = cell.bbox()
        met = lambda key: sorted((s.box for s in cell.shapes(block.layer(key)).each() if s.is_box()),
                                 key=lambda b: (b.left, b.bottom))
        self.term = {}
        if "fet" in device:
            boxes = met("met1")
            self.term["g"] = [b for b in boxes if b.width() > b.height()]
            self.term["sd"] = [b for b in boxes if b.width() <= b.height()]
        elif device.startswith("res_"):
            self.term["ends"] = sorted(met("met1"), key=lambda b: b.bottom)
        elif device.startswith("cap_mim"):
            boxes = sorted(met("met4"), key=lambda b: b.area())
            self.term["bot"], self.term["top"] = [boxes[0]], [boxes[-1]]

    def terminals(self, trans, name):
        """The terminal `name`'s boxes for an instance placed with `trans`."""
        return [b.transformed(trans) for b in self.term[name]]


def generate(device, params):
    """Run the kit's Magic generator headless for one device size; cached."""
    UNIT_DIR.mkdir(parents=True, exist_ok=True)
    text = device + repr(sorted(params.items()))
    tag = hashlib.sha1(text.encode()).hexdigest()[:10]
    gds = UNIT_DIR / f"{device}_{tag}.gds"
    if gds.exists():
        return gds
    full = f"sky130_fd_pr__{device}"
    sets = "\n".join(f"dict set p {k} {v}" for k, v in params.items())
    tcl = UNIT_DIR / f"{device}_{tag}.tcl"
    tcl.write_text(f"""load u_{tag} -silent
box 0 0 0 0
set p [sky130::{full}_defaults]
{sets}
magic::gencell sky130::{full} u_{tag}_dev {{*}}$p
gds write {gds}
quit -noprompt
""")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
                         cwd=UNIT_DIR, capture_output=True, text=True, timeout=120)
    if run.returncode != 0 or not gds.exists():
        raise RuntimeError(f"magic failed for {text}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return gds


def render(gds, png, width=800, height=600):
    """A PNG of the layout, drawn with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def drawers():
    """CELL -> the function that draws it (layout/CELL_SHORT.py: draw(Block))."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    found = {}
    for cell, module in (("tahgm_core", "core"), ("tahgm_mirror", "mirror"),
                         ("tahgm_filter", "filter"), ("tahgm_startup", "startup"),
                         ("tahgm_ready", "ready"), ("tahgm", "macro")):
        if (Path(__file__).resolve().parent / f"{module}.py").exists():
            found[cell] = __import__(module).draw
    return found


def main(argv):
    found = drawers()
    png = "--png" in argv
    cells = [a for a in argv if a != "--png"] or list(found)
    for cell in cells:
        if cell not in found:
            print(f"tahgm_layout: no drawing for {cell}", file=sys.stderr)
            return 1
        block = Block(cell)
        found[cell](block)
        gds = block.write()
        print(f"tahgm_layout: wrote {gds.relative_to(ROOT)}")
        if png:
            render(gds, ROOT / "doc" / f"{cell}.png")
            print(f"tahgm_layout: wrote doc/{cell}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
