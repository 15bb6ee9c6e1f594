"""Layouts of the drawn cells, written as GDS into build/gds/.

qsq_pair and pmirror (Release 1) are channel-routed rows (cells.matched_group); the block's groups
are dense (dense.dense_group): qsq_loop, qsq_bias and qsq_read from the sizing record's patterns,
the others from design/groups.toml and the block's netlist (sprygm.groups).
"""
from pathlib import Path

import klayout.db as db

from .. import groups, netlist, sizing
from .cells import matched_group, write_gds
from .dense import Row, dense_group

CHANNEL = ("qsq_pair", "pmirror")
RECORD = groups.RECORD_GROUPS
# qsq_loop's segments stand on one pitch: its centroids follow from the pattern's columns alone.
UNIFORM = ("qsq_loop",)


def group_names() -> tuple:
    return tuple(g.name for g in groups.load())


def cells() -> tuple:
    return CHANNEL + RECORD + group_names()


CELLS = cells()


def record_rows(cell: str, rec: dict) -> list:
    g = rec[cell]
    pattern = g["pattern"] if isinstance(g["pattern"], list) else [g["pattern"]]
    w, l = sizing.nm(g["w_finger_um"]), sizing.nm(g["l_um"])
    return [Row(w, l, nets, letters) for nets, letters in zip(netlist.finger_nets(cell, rec), pattern)]


def build_cell(cell: str, rec: dict, bound=None) -> tuple:
    """(layout, top cell); the caller keeps the layout, which owns the cell. bound: the groups bound
    to the block (sprygm.groups.bound), read once by build_all."""
    layout = db.Layout()
    layout.dbu = 0.001
    if cell in CHANNEL:
        g = rec[cell]
        return layout, matched_group(layout, cell, g["kind"], sizing.nm(g["w_finger_um"]), sizing.nm(g["l_um"]),
                                     g["pattern"], netlist.finger_nets(cell, rec), netlist.supply(cell, rec),
                                     netlist.ports(cell, rec))
    if cell in RECORD:
        top, _ = dense_group(layout, cell, rec[cell]["kind"], record_rows(cell, rec), netlist.supply(cell, rec),
                             netlist.ports(cell, rec), uniform=cell in UNIFORM)
        return layout, top
    gs, devices = bound if bound is not None else groups.bound()
    g = next((g for g in gs if g.name == cell), None)
    if g is None:
        raise KeyError(cell)
    rows, _ = groups.rows(g)
    top, _ = dense_group(layout, cell, g.kind, rows, groups.SUPPLY[g.kind], groups.group_ports(g, devices))
    return layout, top


def build_all(rec: dict, out: Path) -> list:
    out.mkdir(parents=True, exist_ok=True)
    bound = groups.bound()
    written = []
    for cell in CHANNEL + RECORD + tuple(g.name for g in bound[0]):
        p = out / f"{cell}.gds"
        layout, top = build_cell(cell, rec, bound)
        write_gds(top, p)
        written.append(p)
    return written
