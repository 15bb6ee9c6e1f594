"""The target-law check (design review R8): the block's c0..c3 held to the whole law.

    python -m sprygm.law [--record FILE] [--runs DIR]     (make check-law)

The fit and coefficient rows see only c3 and the residual, so a sign error in the mapping passes
them. This check fits Ialpha6 = c0 + c1 Iin + c2 Io + c3 Iin Io over the DC grid (Iin 0..5 uA in
0.5 uA steps, Io 0..2.5 uA in 0.25 uA steps) at tt and holds c3 within 15 % of 0.59264 /uA, c1
within 15 % of 0.074, and |c0| and |c2| x 2.5 uA within 2 % of 7.778 uA.

Until the block's schematic exists it runs on the gain cell with ideal bench mappings: the bench
feeds the cell I1 = b1 Iin + I01 and Ic = bc Io + I0c from ideal sources, and
Ialpha6 = bo (Iom + Ik) - I0o - b11 Io is formed from the simulated Iom with the record's
[mapping.solved]. It says so in its output.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from . import chain, fit, gaincell, mapping, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "law"
CORNER = "tt"
IIN_STEPS, IO_STEPS = 11, 11
K_PRODUCT, K_IIN = mapping.K_PRODUCT, mapping.K_IIN
RELATIVE = 0.15               # c3 and c1, fraction of the law's
ZERO_PCT_FS = 2.0             # |c0| and |c2| x 2.5 uA, % of 7.778 uA
FULL_SCALE, IO_MAX = mapping.FULL_SCALE, mapping.IO_MAX
WHAT = "the gain cell at tt with ideal bench mappings (I1, Ic fed by ideal sources, OM on the output mirror's " \
       "input device; the output mappings formed from the simulated Iom): the block has no schematic yet"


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


def iout(iom, iin, io, m: dict):
    """The ideal output mappings: Ialpha6 = bo (Iom + Ik) - I0o - b11 Io."""
    return m["bo"] * (np.asarray(iom) + m["ik"]) - m["i0o"] - m["b11"] * np.asarray(io)


def simulate(rec: dict, runs: Path) -> dict:
    """The block's fit at tt: the gain cell over the DC grid with the mapped I1 and Ic."""
    m = mapping.solved(rec)
    g = gaincell.check(rec)
    r = {"i1": (m["i01"], m["i01"] + m["b1"] * mapping.IIN_MAX), "ic": (m["i0c"], m["i0c"] + m["bc"] * IO_MAX)}
    folder = Path(runs) / CORNER
    fit.write_cells(rec, folder)
    spice.run(fit.deck(CORNER, r, IIN_STEPS, g["ib_ua"], om=fit.load(rec)), folder, "law")
    got = spice.wrdata(folder / "iom.txt", fit.VECTORS, IIN_STEPS * IO_STEPS)
    iom = fit.live_only(CORNER, got[:, 0] * 1e6, got[:, 1], IIN_STEPS)
    iin, io = grid()
    return fit_grid(iin, io, iout(iom, iin, io, m))


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m sprygm.law")
    p.add_argument("--record", type=Path, default=sizing.RECORD)
    p.add_argument("--runs", type=Path, default=RUNS)
    args = p.parse_args(argv)
    try:
        c = simulate(sizing.load(args.record), args.runs)
        passes, lines = verdict(c)
    except (LawError, mapping.MappingError, fit.FitError, spice.SpiceError, sizing.SizingError) as error:
        print(f"check-law: FAIL: {error}")
        return 1
    print("\n".join(lines))
    return 0 if passes else 1


if __name__ == "__main__":
    sys.exit(main())
