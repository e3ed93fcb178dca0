# ======================================================================
# stream_gds.py   Routed block streamed to GDS with the cells' layouts
# ======================================================================

import argparse
import dataclasses
import os
import pathlib
import re
import sys

import klayout.db as db

PROGRAM    = "flow/stream_gds.py"
MAP        = "sky130A/libs.tech/klayout/tech/sky130A.map"
VIA_PREFIX = "VIA_"
PIN_NAME   = "pin"

# Purposes that the map must place for each kind of technology layer.
# KLayout drops the shapes of a purpose that the map leaves out, with
# only a warning, so a routed net would be open in the GDS.
NEEDED = {
    "ROUTING": ("NET", "SPNET", "PIN", "VIA"),
    "CUT":     ("VIA",),
}


class StreamError(Exception):
    """The routed block cannot be streamed to GDS."""


# ======================================================================
# Layer map
# ======================================================================

@dataclasses.dataclass(frozen=True)
class MapEntry:
    name: str
    purposes: tuple
    layer: int
    datatype: int


class LayerMap:
    def __init__(self, path):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise StreamError(f"{self.path}: no such layer map")
        self.entries = []
        for number, line in enumerate(self.path.read_text(errors="replace").splitlines(), 1):
            line = line.split("#")[0].strip()
            if not line:
                continue
            fields = line.split()
            if len(fields) != 4 or not fields[2].isdigit() or not fields[3].isdigit():
                raise StreamError(f"{self.path}:{number}: not a map line (name purposes layer datatype): {line}")
            self.entries.append(MapEntry(fields[0], tuple(fields[1].split(",")), int(fields[2]), int(fields[3])))
        if not self.entries:
            raise StreamError(f"{self.path}: holds no layer")

    def wiring(self, layer):
        """GDS layers of the wires of one routing layer."""
        return {(entry.layer, entry.datatype) for entry in self.entries
                if entry.name == layer and {"NET", "SPNET"} & set(entry.purposes)}

    def pin_layers(self):
        """GDS layer of each pin shape: metal name."""
        return {(entry.layer, entry.datatype): entry.name for entry in self.entries
                if entry.name != "NAME" and "PIN" in entry.purposes}

    def missing(self, layer, purposes):
        placed = {purpose for entry in self.entries if entry.name == layer for purpose in entry.purposes}
        return [purpose for purpose in purposes if purpose not in placed]

    def label_layer(self, metal):
        for entry in self.entries:
            if entry.name == "NAME" and f"{metal}/LABEL" in entry.purposes:
                return entry.layer, entry.datatype
        raise StreamError(f"{self.path}: names no label layer for {metal}")


# ======================================================================
# Reading
# ======================================================================

def existing(paths, kind):
    found = []
    for path in map(pathlib.Path, paths):
        if not path.is_file():
            raise StreamError(f"{path}: no such {kind}")
        found.append(str(path.resolve()))
    return found


def gds_cells(paths):
    """Top cell of each cell GDS."""
    names = set()
    for path in paths:
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            raise StreamError(f"{path}: cannot read GDS ({str(error).splitlines()[0]})") from None
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise StreamError(f"{path}: holds {len(tops)} top cells, not one")
        names.add(tops[0])
    return names


def read_def(def_path, lefs, gds, layer_map):
    """The routed block, with the cells' GDS in place of their LEF abstracts."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map.path.resolve())
    config.lef_files = lefs
    config.read_lef_with_def = False
    config.macro_layout_files = gds
    config.macro_resolution_mode = 2
    config.via_cellname_prefix = VIA_PREFIX
    config.pin_property_name = PIN_NAME

    layout = db.Layout()
    try:
        layout.read(str(def_path.resolve()), options)
    except RuntimeError as error:
        raise StreamError(f"{def_path}: cannot read DEF ({str(error).splitlines()[0]})") from None
    return layout


# ======================================================================
# Checks and labels
# ======================================================================

def top_cell(layout, def_path):
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StreamError(f"{def_path}: read as {len(tops)} top cells, not one")
    return tops[0]


def technology_layers(path):
    """Routing and cut layers of a technology LEF: name -> type."""
    text = pathlib.Path(path).read_text(errors="replace")
    layers = {}
    for name, body in re.findall(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S):
        kind = re.search(r"^\s*TYPE\s+(\w+)", body, re.M)
        if kind and kind[1] in NEEDED:
            layers[name] = kind[1]
    if not layers:
        raise StreamError(f"{path}: defines no routing or cut layer; the technology LEF comes first")
    return layers


def check_map(layer_map, tech_lef):
    gaps = []
    for name, kind in technology_layers(tech_lef).items():
        if missing := layer_map.missing(name, NEEDED[kind]):
            gaps.append(f"{name} ({', '.join(missing)})")
    if gaps:
        raise StreamError(f"{layer_map.path} places no shapes of {'; '.join(gaps)}")


def check_masters(layout, top, cells):
    """Every placed cell is the layout of a given GDS, not a LEF abstract or an empty stand-in."""
    masters = {layout.cell(index) for index in top.each_child_cell()}
    for cell in sorted(masters, key=lambda cell: cell.name):
        if cell.name.startswith(VIA_PREFIX):
            continue
        if cell.name not in cells or cell.is_ghost_cell():
            raise StreamError(f"{cell.name} is placed but no cell GDS holds it")


def check_routing(layout, top, def_path, layer_map):
    """Each layer that the DEF routes on holds wires of the block on its mapped GDS layer."""
    used = sorted(set(re.findall(r"\b(?:ROUTED|NEW)\s+(\S+)", pathlib.Path(def_path).read_text(errors="replace"))))
    if not used:
        raise StreamError(f"{def_path}: holds no routing")
    routed = [top] + [layout.cell(index) for index in top.each_child_cell()
                      if layout.cell(index).name.startswith(VIA_PREFIX)]
    for name in used:
        targets = layer_map.wiring(name)
        if not targets:
            raise StreamError(f"{def_path}: routes on {name}, which {layer_map.path} does not name")
        indexes = [index for index in (layout.find_layer(*target) for target in targets) if index is not None]
        if all(cell.shapes(index).is_empty() for cell in routed for index in indexes):
            found = ", ".join(f"{layer}/{datatype}" for layer, datatype in sorted(targets))
            raise StreamError(f"{def_path}: the wires on {name} did not land on {found}")


def label_pins(layout, top, layer_map):
    """A label on each pin shape of the block, on the label layer of its metal."""
    pins = layer_map.pin_layers()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        metal = pins.get((info.layer, info.datatype))
        named = [shape for shape in top.shapes(index).each() if shape.property(PIN_NAME) is not None]
        if metal is None or not named:
            continue
        label_index = layout.layer(*layer_map.label_layer(metal))
        labels = [shape.text for shape in top.shapes(label_index).each(db.Shapes.STexts)]
        for shape in named:
            name = shape.property(PIN_NAME)
            box = shape.bbox()
            if any(text.string == name and box.contains(db.Point(text.x, text.y)) for text in labels):
                continue
            text = db.Text(str(name), db.Trans(box.center().x, box.center().y))
            top.shapes(label_index).insert(text)
            labels.append(text)


def stream(def_path, lef_paths, gds_paths, map_path, out):
    def_path = pathlib.Path(def_path)
    if not def_path.is_file():
        raise StreamError(f"{def_path}: no such DEF")
    lefs = existing(lef_paths, "LEF")
    if not lefs:
        raise StreamError("no LEF given; the technology LEF comes first")
    gds = existing(gds_paths, "cell GDS")
    layer_map = LayerMap(map_path)
    check_map(layer_map, lefs[0])

    cells = gds_cells(gds)
    layout = read_def(def_path, lefs, gds, layer_map)
    top = top_cell(layout, def_path)
    check_masters(layout, top, cells)
    check_routing(layout, top, def_path, layer_map)
    label_pins(layout, top, layer_map)

    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return top.name


def default_map():
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise StreamError("PDK_ROOT is not set; give the layer map with --map")
    return pathlib.Path(pdk_root) / MAP


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 {PROGRAM}",
                                     description="Stream the routed block to GDS with the cells' own layouts.")
    parser.add_argument("--def", dest="def_path", type=pathlib.Path, required=True,
                        help="routed DEF")
    parser.add_argument("--lef", nargs="+", type=pathlib.Path, required=True,
                        help="technology LEF, then the cell LEFs")
    parser.add_argument("--gds", nargs="*", type=pathlib.Path, default=[],
                        help="GDS of every placed cell")
    parser.add_argument("--map", type=pathlib.Path,
                        help=f"LEF/DEF layer map (default $PDK_ROOT/{MAP})")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/block/final.gds"),
                        help="GDS to write (default build/block/final.gds)")
    args = parser.parse_args(argv)

    try:
        top = stream(args.def_path, args.lef, args.gds, args.map or default_map(), args.out)
    except StreamError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    print(f"{PROGRAM}: wrote {top} to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
