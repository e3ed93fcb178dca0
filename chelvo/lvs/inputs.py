# ======================================================================
# inputs.py   Everything the LVS audit reads, read once
# ======================================================================

import collections
import dataclasses
import os
import pathlib

from chelvo import gds, library
from chelvo.lvs.files import LvsError
from chelvo.lvs.netgen import Log, read_json, read_log
from chelvo.lvs.netlists import Module, read_netlists, read_spice, read_verilog
from chelvo.lvs.setup import read_setup


@dataclasses.dataclass
class Inputs:
    layout: dict            # hierarchical extraction, by subcircuit
    alone: dict             # device-less cells extracted alone
    source: Module
    schematics: dict
    placements: collections.Counter
    setup: list
    netgen: list
    log: Log
    comparison: Log
    files: dict             # input kind: paths as given
    netgen_folder: str = "."    # where netgen ran, for the paths that its log names

    @property
    def top(self):
        return self.source.name

    @property
    def cells(self):
        """Names that are subcircuits, not devices."""
        return (set(self.layout) | set(self.alone) | set(self.schematics) | set(library.CELLS)
                | {instance.master for instance in self.source.instances})

    def is_library(self, name):
        return name != self.top and (name in self.cells or name.startswith(library.LIBRARY + "__"))

    def is_empty(self, name):
        """Declared by the library to hold no device."""
        return name in library.CELLS and library.CELLS[name].empty


def read_inputs(layout, alone, source, schematics, gds_path, setup, netgen, log, comparison, netgen_folder="."):
    if not pathlib.Path(alone).is_dir():
        raise LvsError(f"{alone}: no such folder of alone extractions")
    alone_files = sorted(pathlib.Path(alone).glob("*.spice"))
    if not alone_files:
        raise LvsError(f"{alone}: no alone extraction (CELL.spice) in the folder")
    module = read_verilog(source)
    extracted = read_spice(layout, "layout netlist")
    if module.name not in extracted:
        raise LvsError(f"{layout}: no subcircuit for the top {module.name}")
    try:
        placed = gds.placements(gds_path, module.name)
    except gds.GdsError as error:
        raise LvsError(str(error)) from None
    return Inputs(
        layout=extracted,
        alone=read_netlists(alone_files, "alone extraction"),
        source=module,
        schematics=read_netlists(schematics, "schematic"),
        placements=placed,
        setup=read_setup(setup),
        netgen=read_json(netgen, module.name),
        log=read_log(log),
        comparison=read_log(comparison, "netgen comparison output"),
        files={"Layout netlist": [str(layout)],
               "Alone extractions": [os.path.join(str(alone), path.name) for path in alone_files],
               "Source netlist": [str(source)],
               "Schematics": [str(path) for path in schematics],
               "GDS": [str(gds_path)],
               "netgen setup": [str(setup)],
               "netgen JSON": [str(netgen)],
               "netgen log": [str(log)],
               "netgen comparison": [str(comparison)]},
        netgen_folder=str(netgen_folder))

