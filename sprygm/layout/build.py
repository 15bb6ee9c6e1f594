"""Layouts of the cells from the sizing record, written as GDS into build/gds/."""
from pathlib import Path

import klayout.db as db

from .. import netlist, sizing
from .cells import matched_group, write_gds

CELLS = netlist.CELLS


def build_cell(cell: str, rec: dict) -> tuple:
    """(layout, top cell); the caller keeps the layout, which owns the cell."""
    g = rec[cell]
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, matched_group(layout, cell, g["kind"], sizing.nm(g["w_finger_um"]), sizing.nm(g["l_um"]),
                                 g["pattern"], netlist.finger_nets(cell, rec), netlist.supply(cell, rec),
                                 netlist.ports(cell, rec))


def build_all(rec: dict, out: Path) -> list:
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        p = out / f"{cell}.gds"
        layout, top = build_cell(cell, rec)
        write_gds(top, p)
        written.append(p)
    return written
