"""The target-law check (design review R8): the block's c0..c3 held to the whole law.

    python -m sprygm.law [--record FILE] [--runs DIR]     (make check-law)

The fit and coefficient rows see only c3 and the residual, so a sign error in the mapping passes
them. This check runs the dcgrid bench (benches/dcgrid.sp) on the block's schematic at tt, written
from the record as it stands, fits Ialpha6 = c0 + c1 Iin + c2 Io + c3 Iin Io over the grid, and holds
c3 within 15 % of 0.59264 /uA, c1 within 15 % of 0.074, and |c0| and |c2| x 2.5 uA within 2 % of
7.778 uA.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from . import chain, kit, mapping, measure, netlist, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "law"
CORNER = "tt"
IIN_STEPS, IO_STEPS = 11, 11
K_PRODUCT, K_IIN = mapping.K_PRODUCT, mapping.K_IIN
RELATIVE = 0.15               # c3 and c1, fraction of the law's
ZERO_PCT_FS = 2.0             # |c0| and |c2| x 2.5 uA, % of 7.778 uA
FULL_SCALE, IO_MAX = mapping.FULL_SCALE, mapping.IO_MAX
BENCH = ROOT / "benches" / "dcgrid.sp"
WHAT = "the block's schematic at tt, written from the sizing record, on the dcgrid bench"


class LawError(ValueError):
    """The grid cannot be read, or the law check cannot decide."""


def grid():
    """(Iin, Io) of the DC grid in the order of the sweep: Iin inner."""
    iin = np.linspace(0.0, mapping.IIN_MAX, IIN_STEPS)
    io = np.linspace(0.0, IO_MAX, IO_STEPS)
    return np.tile(iin, IO_STEPS), np.repeat(io, IIN_STEPS)


def fit_grid(iin, io, iout) -> dict:
    """Least-squares c0 + c1 Iin + c2 Io + c3 Iin Io over a whole DC grid; anything else fails."""
    arrays = [np.asarray(v, dtype=float).ravel() for v in (iin, io, iout)]
    if any(len(a) != IIN_STEPS * IO_STEPS for a in arrays):
        raise LawError(f"the DC grid needs {IIN_STEPS * IO_STEPS} points of Iin, Io and IOUT, "
                       f"got {[len(a) for a in arrays]}")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise LawError("the DC grid holds a value that is not finite")
    try:
        return chain.fit_bilinear(*arrays)
    except chain.ChainError as error:
        raise LawError(str(error)) from None


def judge(c: dict) -> list:
    """[(term, figure, limit, unit, passes)] of the whole law; the margin of each is limit - figure."""
    for key in ("c0", "c1", "c2", "c3"):
        if key not in c or not np.isfinite(c[key]):
            raise LawError(f"no finite {key} to judge")
    rows = [("c3", 100 * abs(c["c3"] / K_PRODUCT - 1), 100 * RELATIVE, "% of 0.59264 /uA"),
            ("c1", 100 * abs(c["c1"] / K_IIN - 1), 100 * RELATIVE, "% of 0.074"),
            ("c0", 100 * abs(c["c0"]) / FULL_SCALE, ZERO_PCT_FS, "% of 7.778 uA"),
            ("c2 x 2.5 uA", 100 * abs(c["c2"]) * IO_MAX / FULL_SCALE, ZERO_PCT_FS, "% of 7.778 uA")]
    return [(name, fig, lim, unit, fig <= lim) for name, fig, lim, unit in rows]


def worst(rows: list):
    """The row with the least margin (limit - figure) relative to its limit."""
    if not rows:
        raise LawError("nothing to judge")
    return min(rows, key=lambda r: (r[2] - r[1]) / r[2])


def verdict(c: dict) -> tuple:
    """(passes, lines to print)."""
    rows = judge(c)
    lines = [f"check-law: {WHAT}",
             f"  fit: c3 = {c['c3']:.5f} /uA, c1 = {c['c1']:.5f}, c2 = {c['c2']:.5f}, c0 = {c['c0']:.5f} uA, "
             f"residual {100 * c['residual'] / FULL_SCALE:.3f} % FS" if "residual" in c else
             f"  fit: c3 = {c['c3']:.5f} /uA, c1 = {c['c1']:.5f}, c2 = {c['c2']:.5f}, c0 = {c['c0']:.5f} uA"]
    for name, fig, lim, unit, ok in rows:
        lines.append(f"  {name:12} {fig:8.3f} {unit:18} limit {lim:g}  {'pass' if ok else 'FAIL'}")
    w = worst(rows)
    passes = all(r[4] for r in rows)
    lines.append(f"check-law: {'PASS' if passes else 'FAIL'} (least margin: {w[0]}, {w[1]:.3f} against {w[2]:g})")
    return passes, lines


def deck(bench: str, corner: str) -> str:
    """The bench with the kit's models, the corner's temperature and the block's cells, as signoff
    runs it."""
    process, temp = kit.SIGNOFF_CORNERS[corner]
    lines = bench.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise LawError("the bench has no title line")
    cells = [f".include {cell}.spice" for cell in sizing.LOOP_GROUPS + ("qsmult",)]
    text = "\n".join([lines[0], spice.lib_line(process), f".temp {temp}"] + cells + lines[1:]) + "\n"
    return text.replace("{vdd}", f"{kit.VDD:g}")


def simulate(rec: dict, runs: Path) -> dict:
    """The block's bilinear fit at tt over the DC grid, uA."""
    folder = Path(runs) / CORNER
    netlist.write_block(rec, folder)
    (folder / "dcgrid.txt").unlink(missing_ok=True)
    spice.run(deck(BENCH.read_text(), CORNER), folder, "law")
    iin, io, iout, _ = measure.read_grid(folder / "dcgrid.txt")
    return fit_grid(iin * 1e6, io * 1e6, iout * 1e6)


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m sprygm.law")
    p.add_argument("--record", type=Path, default=sizing.RECORD)
    p.add_argument("--runs", type=Path, default=RUNS)
    args = p.parse_args(argv)
    try:
        c = simulate(sizing.load(args.record), args.runs)
        passes, lines = verdict(c)
    except (LawError, mapping.MappingError, measure.MeasureError, spice.SpiceError, sizing.SizingError,
            kit.KitError, OSError) as error:
        print(f"check-law: FAIL: {error}")
        return 1
    print("\n".join(lines))
    return 0 if passes else 1


if __name__ == "__main__":
    sys.exit(main())
