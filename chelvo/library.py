# ======================================================================
# library.py   Cell list, pins and logic functions of chelvo_sc
# ======================================================================

import dataclasses

LIBRARY = "chelvo_sc"


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    direction: str          # input, output, inout
    use: str                # signal, power, ground


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    sites: int
    pins: tuple             # in LEF and schematic order
    functions: dict         # output pin: expression over input pins (! & | ^ and parentheses)
    kit_cell: str = ""
    lef_class: str = "CORE"
    empty: bool = False     # holds no device in layout or schematic

    @property
    def inputs(self):
        return [pin.name for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins if pin.direction == "output"]

    @property
    def supplies(self):
        return [pin.name for pin in self.pins if pin.use in ("power", "ground")]


VGND = Pin("VGND", "inout", "ground")
VNB = Pin("VNB", "inout", "ground")
VPB = Pin("VPB", "inout", "power")
VPWR = Pin("VPWR", "inout", "power")


def _in(name):
    return Pin(name, "input", "signal")


def _out(name):
    return Pin(name, "output", "signal")


CELLS = {cell.name: cell for cell in [
    Cell("chelvo_sc__inv_1", 3, (_in("A"), VGND, VNB, VPB, VPWR, _out("Y")),
         {"Y": "!A"}, "sky130_fd_sc_hd__inv_1"),
    Cell("chelvo_sc__maj3_1", 8, (_in("A"), _in("B"), _in("C"), VGND, VNB, VPB, VPWR, _out("X")),
         {"X": "(A & B) | (A & C) | (B & C)"}, "sky130_fd_sc_hd__maj3_1"),
    Cell("chelvo_sc__a21oi_1", 4, (_in("A1"), _in("A2"), _in("B1"), VGND, VNB, VPB, VPWR, _out("Y")),
         {"Y": "!((A1 & A2) | B1)"}, "sky130_fd_sc_hd__a21oi_1"),
    Cell("chelvo_sc__tap_1", 1, (VGND, VPWR), {}, "sky130_fd_sc_hd__tapvpwrvgnd_1", "CORE WELLTAP", empty=True),
    Cell("chelvo_sc__fill_1", 1, (VGND, VNB, VPB, VPWR), {}, "sky130_fd_sc_hd__fill_1", "CORE SPACER", empty=True),
    Cell("chelvo_sc__decap_4", 4, (VGND, VNB, VPB, VPWR), {}, "sky130_fd_sc_hd__decap_4", "CORE SPACER"),
]}


def cell(name):
    if name not in CELLS:
        raise KeyError(f"no cell '{name}' in {LIBRARY}")
    return CELLS[name]
