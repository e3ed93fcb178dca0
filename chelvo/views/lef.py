# ======================================================================
# lef.py   LEF abstracts of chelvo_sc cells from their GDS
# ======================================================================

import argparse
import pathlib
import sys

import klayout.db as db

from chelvo import library
from chelvo import rules as rule_table

GENERATOR = "chelvo.views.lef"
SITE_FILE = f"{library.LIBRARY}__site.lef"
HEADER    = ("VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;')

# Body pins: name -> (label layer, LEF layer)
BODY = {
    "VPB": ("nwell_label", "nwell"),
    "VNB": ("pwell_label", "pwell"),
}

METAL_LABEL = "met1_label"

# Antenna conductors: cut -> (layers it joins)
CUTS = {
    "licon1": ("li1", "poly", "source_drain"),
    "mcon":   ("li1", "met1"),
}


class LefError(Exception):
    """A cell layout cannot be turned into a LEF abstract."""


# ======================================================================
# Layout reading
# ======================================================================

class Layout:
    def __init__(self, cell, path, rules):
        self.cell = cell
        self.path = pathlib.Path(path)
        self.rules = rules
        if not self.path.is_file():
            raise LefError(f"{self.path}: no such GDS file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            reason = str(error).splitlines()[0] if str(error) else "unreadable"
            raise LefError(f"{self.path}: cannot read GDS ({reason})") from None
        if abs(self.layout.dbu - rules.dbu) > 1e-9:
            raise LefError(f"{self.path}: database unit is {self.layout.dbu} um, "
                           f"expected {rules.dbu} um")
        tops = sorted(top.name for top in self.layout.top_cells())
        if tops != [cell.name]:
            found = ", ".join(tops) or "none"
            raise LefError(f"{self.path}: top cell must be {cell.name} alone, found {found}")
        self.top = self.layout.cell(cell.name)

    def fail(self, message):
        raise LefError(f"{self.path}: {message}")

    def _index(self, name):
        layer, datatype = self.rules.layer(name)
        return self.layout.find_layer(layer, datatype)

    def region(self, name):
        index = self._index(name)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def texts(self, name):
        index = self._index(name)
        if index is None:
            return []
        return list(db.Texts(self.top.begin_shapes_rec(index)).each())

    def um(self, value):
        return value * self.layout.dbu

    def where(self, point):
        return f"({self.um(point.x):.3f}, {self.um(point.y):.3f})"


# ======================================================================
# Abstract extraction
# ======================================================================

class Port:
    def __init__(self, pin, layer, region):
        self.pin = pin
        self.layer = layer
        self.region = region


def _outline(layout):
    rules = layout.rules
    outline = layout.region("prboundary")
    if outline.is_empty():
        layout.fail("no cell outline on prboundary")
    if outline.count() != 1 or not outline.is_box():
        layout.fail("cell outline on prboundary is not one rectangle")
    box = outline.bbox()
    if box.left != 0 or box.bottom != 0:
        layout.fail(f"cell outline starts at {layout.where(box.p1)}, not at the origin")
    site = rules.nm(rules.row.site_width)
    if box.width() % site:
        layout.fail(f"cell width {layout.um(box.width()):.3f} um is not a whole number "
                    f"of {rules.row.site_width:.3f} um sites")
    if box.height() != rules.nm(rules.row.height):
        layout.fail(f"cell height {layout.um(box.height()):.3f} um is not the row height "
                    f"{rules.row.height:.3f} um")
    sites = box.width() // site
    if sites != layout.cell.sites:
        layout.fail(f"cell is {sites} sites wide, the cell list gives {layout.cell.sites}")
    return box


def _labels(layout):
    pins = {pin.name: pin for pin in layout.cell.pins}
    labels = []
    for label_layer in [METAL_LABEL] + [label for label, _ in BODY.values()]:
        for text in layout.texts(label_layer):
            name = text.string
            if name not in pins:
                layout.fail(f"label '{name}' on {label_layer} at {layout.where(text.position())} "
                            f"names no pin of {layout.cell.name}")
            expected = BODY.get(name, (METAL_LABEL, "met1"))[0]
            if expected != label_layer:
                layout.fail(f"label '{name}' is on {label_layer}, it belongs on {expected}")
            labels.append((name, text.position()))
    return pins, labels


def _metal_pins(layout, pins, labels):
    shapes = list(layout.region("met1").each())
    owners = {}
    for name, point in labels:
        if name in BODY:
            continue
        hits = [index for index, shape in enumerate(shapes) if shape.inside(point)]
        if not hits:
            layout.fail(f"pin {name}: no met1 under its label at {layout.where(point)}")
        for index in hits:
            other = owners.setdefault(index, name)
            if other != name:
                layout.fail(f"pins {other} and {name} are labelled on the same met1 shape")
    found = {}
    for index, name in sorted(owners.items()):
        found.setdefault(name, db.Region()).insert(shapes[index])
    ports = {name: Port(pins[name], "met1", region) for name, region in found.items()}
    free = db.Region([shape for index, shape in enumerate(shapes) if index not in owners])
    return ports, free


def _body_pins(layout, pins, labels, outline):
    nwell = layout.region("nwell")
    substrate = (db.Region(outline) - nwell).merged()
    wells = {"nwell": list(nwell.each()), "pwell": list(substrate.each())}
    ports = {}
    for name, point in labels:
        if name not in BODY:
            continue
        layer = BODY[name][1]
        hits = [shape for shape in wells[layer] if shape.inside(point)]
        if not hits:
            layout.fail(f"pin {name}: no {layer} under its label at {layout.where(point)}")
        if layer == "pwell":
            hits = wells["pwell"]
        region = ports[name].region if name in ports else db.Region()
        region.insert(hits)
        ports[name] = Port(pins[name], layer, region.merged())
    return ports


def _rectangles(layout, region):
    boxes = []
    for polygon in region.merged().each():
        pieces = polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)
        for piece in pieces:
            if not piece.is_box():
                layout.fail(f"shape at {layout.where(polygon.bbox().p1)} is not Manhattan")
            boxes.append(piece.bbox())

    # Tiling check
    tiles = db.Region(boxes)
    if sum(box.area() for box in boxes) != region.merged().area() or not (tiles ^ region).is_empty():
        layout.fail("rectangles do not cover the shapes exactly")

    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


# ======================================================================
# Antenna figures
# ======================================================================

class Antenna:
    def __init__(self, gate_area, diff_area):
        self.gate_area = gate_area
        self.diff_area = diff_area


def _conductors(layout):
    poly = layout.region("poly")
    diff = layout.region("diff")

    # KLayout joins shapes that only touch. Cuts are shrunk by one database
    # unit, so a cut that abuts a shape without overlapping it makes no contact.
    layers = {
        "poly":         poly,
        "source_drain": (diff - poly).merged(),
        "li1":          layout.region("li1"),
        "met1":         layout.region("met1"),
        "licon1":       layout.region("licon1").sized(-1).merged(),
        "mcon":         layout.region("mcon").sized(-1).merged(),
    }

    extractor = db.LayoutToNetlist(layout.cell.name, layout.layout.dbu)
    for name, region in layers.items():
        extractor.register(region, name)
        extractor.connect(region)
    for cut, joined in CUTS.items():
        for name in joined:
            extractor.connect(layers[cut], layers[name])
    try:
        extractor.extract_netlist()
        extractor.check_extraction_errors()
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown error"
        layout.fail(f"connectivity extraction failed ({reason})")
    return extractor, layers, diff


def _antennas(layout, pins, labels):
    signals = [(name, point) for name, point in labels if pins[name].use == "signal"]
    if not signals:
        return {}
    extractor, layers, diff = _conductors(layout)

    # Nets under each pin
    nets = {}
    for name, point in signals:
        net = extractor.probe_net(layers["met1"], point)
        if net is None:
            layout.fail(f"pin {name}: no net on met1 under its label at {layout.where(point)}")
        nets.setdefault(name, {})[net.cluster_id] = net

    # Areas on those nets
    square = layout.layout.dbu ** 2
    antennas = {}
    for name, found in nets.items():
        gate, source_drain = 0, 0
        for net in found.values():
            poly = extractor.shapes_of_net(net, layers["poly"], True)
            gate += (poly & diff).merged().area()
            source_drain += extractor.shapes_of_net(net, layers["source_drain"], True).merged().area()
        direction = pins[name].direction
        if direction == "input" and not gate:
            layout.fail(f"input pin {name} reaches no gate (poly over diff)")
        if direction == "output" and not source_drain:
            layout.fail(f"output pin {name} reaches no source or drain diffusion")
        antennas[name] = Antenna(gate * square, source_drain * square)
    return antennas


# ======================================================================
# Text
# ======================================================================

def _number(value):
    return f"{value:.3f}"


def _rect_lines(layout, region, indent):
    lines = []
    for box in _rectangles(layout, region):
        corners = " ".join(_number(layout.um(v)) for v in (box.left, box.bottom, box.right, box.top))
        lines.append(f"{indent}RECT {corners} ;")
    return lines


def _area(value):
    return f"{value:.6f}"


def _pin_lines(layout, port, antenna=None):
    pin = port.pin
    lines = [f"  PIN {pin.name}",
             f"    DIRECTION {pin.direction.upper()} ;",
             f"    USE {pin.use.upper()} ;"]
    if antenna is not None and antenna.gate_area:
        lines.append(f"    ANTENNAGATEAREA {_area(antenna.gate_area)} ;")
    if antenna is not None and antenna.diff_area:
        lines.append(f"    ANTENNADIFFAREA {_area(antenna.diff_area)} ;")
    if pin.use in ("power", "ground") and port.layer == "met1":
        lines.append("    SHAPE ABUTMENT ;")
    lines += ["    PORT", f"      LAYER {port.layer} ;"]
    lines += _rect_lines(layout, port.region, "        ")
    lines += ["    END", f"  END {pin.name}"]
    return lines


def lef_text(cell_name, gds_path, rules):
    if cell_name not in library.CELLS:
        raise LefError(f"no cell '{cell_name}' in {library.LIBRARY}")
    cell = library.CELLS[cell_name]
    layout = Layout(cell, gds_path, rules)

    # Geometry
    outline = _outline(layout)
    pins, labels = _labels(layout)
    ports, free_metal = _metal_pins(layout, pins, labels)
    ports.update(_body_pins(layout, pins, labels, outline))
    for pin in cell.pins:
        if pin.name not in ports:
            layout.fail(f"pin {pin.name} of {cell.name} has no label")
    obstructions = [("li1", layout.region("li1")), ("met1", free_metal)]
    antennas = _antennas(layout, pins, labels)

    # Macro
    lines = [f"# Generated by {GENERATOR} from {layout.path.name}; do not edit",
             *HEADER,
             "",
             f"MACRO {cell.name}",
             f"  CLASS {cell.lef_class} ;",
             f"  FOREIGN {cell.name} ;",
             f"  ORIGIN {_number(0)} {_number(0)} ;",
             f"  SIZE {_number(layout.um(outline.width()))} BY {_number(layout.um(outline.height()))} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {rules.row.site_name} ;"]
    for pin in cell.pins:
        lines += _pin_lines(layout, ports[pin.name], antennas.get(pin.name))
    if any(not region.is_empty() for _, region in obstructions):
        lines.append("  OBS")
        for layer, region in obstructions:
            if not region.is_empty():
                lines.append(f"    LAYER {layer} ;")
                lines += _rect_lines(layout, region, "      ")
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site_text(rules):
    row = rules.row
    source = pathlib.Path(rules.source).name
    lines = [f"# Generated by {GENERATOR} from {source}; do not edit",
             *HEADER,
             "",
             f"SITE {row.site_name}",
             "  CLASS CORE ;",
             "  SYMMETRY Y ;",
             f"  SIZE {_number(row.site_width)} BY {_number(row.height)} ;",
             f"END {row.site_name}",
             "",
             "END LIBRARY",
             ""]
    return "\n".join(lines)


# ======================================================================
# Files
# ======================================================================

def _write(path, text):
    path = pathlib.Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(text.encode())
    except OSError as error:
        raise LefError(f"{path}: cannot write ({error.strerror})") from None
    return path


def write_lef(cell_name, gds_path, out_path, rules):
    return _write(out_path, lef_text(cell_name, gds_path, rules))


def write_site(out_path, rules):
    return _write(out_path, site_text(rules))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chelvo.views.lef",
                                     description="Write LEF abstracts of chelvo_sc cells.")
    parser.add_argument("--gds", type=pathlib.Path, default=pathlib.Path("build/gds"),
                        help="directory of cell GDS files (default build/gds)")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/lef"),
                        help="directory for LEF files (default build/lef)")
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help="cells to write (default every cell of the library)")
    args = parser.parse_args(argv)

    try:
        rules = rule_table.load()
        write_site(args.out / SITE_FILE, rules)
    except (LefError, rule_table.RuleError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1

    # Carry on past a failing cell, so that one run reports every fault.
    failed = 0
    for name in args.cells or list(library.CELLS):
        try:
            write_lef(name, args.gds / f"{name}.gds", args.out / f"{name}.lef", rules)
        except LefError as error:
            print(f"{GENERATOR}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
