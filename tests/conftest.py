"""Shared fixtures: the record, the cells built from it once per session, and a synthetic device table."""
import copy
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from sprygm import sizing, tables
from sprygm.layout.build import build_all, build_cell
from sprygm.layout.cells import write_gds


@pytest.fixture(scope="session")
def rec():
    return sizing.load()


@pytest.fixture(scope="session")
def gds(rec, tmp_path_factory):
    """{cell: path} of the clean cells built from the record."""
    return {p.stem: p for p in build_all(rec, tmp_path_factory.mktemp("gds"))}


@pytest.fixture
def build(rec, tmp_path):
    """build(cell, **changes) -> GDS path of `cell` drawn from a copy of the record with `changes`."""
    def _build(cell, **changes):
        r = copy.deepcopy(rec)
        r[cell].update(changes)
        layout, top = build_cell(cell, r)
        p = tmp_path / f"{cell}_{len(list(tmp_path.iterdir()))}.gds"
        write_gds(top, p)
        return p
    return _build


ROOT = Path(__file__).resolve().parent.parent


def checks_cli(*args):
    """python -m sprygm.layout.checks with `args`, from the project's root."""
    return subprocess.run([sys.executable, "-m", "sprygm.layout.checks", *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def edited_copy(src, dst, edit):
    """Read `src`, let edit(layout, top) change it, write `dst`."""
    layout = db.Layout()
    layout.read(str(src))
    edit(layout, layout.top_cell())
    layout.write(str(dst))
    return dst


UT = 0.05   # V, slope of the synthetic exponential device


def synthetic(kind="nfet", process="tt", temp=27, width=None):
    """A device whose logarithms are linear in log L, VGS, VDS and VSB, so interpolation is exact.

    id = 1 uA (1 / L) exp((VGS - 0.5 - 0.1 VSB) / UT) exp(VDS / 10)
    """
    axes = {"l_um": np.array([0.5, 1.0, 4.0]), "vgs": np.linspace(0, 1.0, 11),
            "vds": np.array([0.1, 0.5, 1.0]), "vsb": np.array([0.0, 0.5, 1.0])}
    grid = np.meshgrid(*(axes[a] for a in tables.AXES), indexing="ij")
    l_um, vgs, vds, vsb = grid
    current = 1e-6 / l_um * np.exp((vgs - 0.5 - 0.1 * vsb) / UT) * np.exp(vds / 10)
    data = {"id": current, "gm": current / UT, "gds": current / 10, "gmbs": 0.1 * current / UT,
            "vth": 0.5 + 0.1 * vsb, "vdsat": 0.05 + 0 * vgs, "cgg": 1e-15 * l_um}
    width = tables.WIDTHS_UM[kind][1 if kind == "pfet" else 0] if width is None else width
    return tables.Table(kind, process, temp, width, axes, data, "synthetic test table")
