"""The gain cell's product form over its I1, Ic range at the nine corners.

python -m sprygm.fit [--record FILE] [--runs DIR] [--out FILE] [-j WORKERS]

The grid covers the checked ranges (the mapping's ranges widened by the record's guard_ua). The
result, design/gaincell.fit.toml, is committed: the mapping solver reads it.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from . import chain, gaincell, kit, netlist, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "fit"
OUT = ROOT / "design" / "gaincell.fit.toml"
POINTS = 11
VOM = 0.9

# the law's Io Iin part and full scale, uA: a cell residual r reaches the block's output as bo r
PRODUCT_SPAN = 0.59264 * 5.0 * 2.5
FULL_SCALE = 7.778

DECK = """\
* gain cell over its I1, Ic range, {corner}
{lib}
.temp {temp}
.include qsq_loop.spice
.include qsq_bias.spice
.include gaincell.spice
VDD vdd 0 1.8
VSRC vsrc 0 1.8
II1 vsrc i1 {i1_lo}u
IIC vsrc ic {ic_lo}u
IBIAS vsrc ibias {ib}u
VOM om 0 {vom}
XG vdd 0 i1 ic ibias om gaincell
.control
dc II1 {i1_lo}u {i1_hi}u {i1_step}u IIC {ic_lo}u {ic_hi}u {ic_step}u
let iom = -i(vom)
let live = {live}
let idd = -i(vdd)
wrdata iom.txt iom live idd
.endc
.end
"""


class FitError(RuntimeError):
    """The cell left its live state, or its sweep cannot be read."""


def live_expression(prefix: str = "xg.") -> str:
    """1 where the loop is on, per sweep point; the loop also has a dead solution."""
    return " * ".join(f"(v({prefix}{net.lower()}) gt {v:g})" for net, v in gaincell.LIVE)


def dead_points(live) -> list:
    """Indices of the points off the live state; a value other than 0 or 1 fails."""
    values = np.asarray(live, dtype=float)
    if values.ndim != 1 or not len(values):
        raise FitError("no live-state values")
    if not np.all((values == 0) | (values == 1)):
        raise FitError("a live-state value is neither 0 nor 1")
    return [int(k) for k in np.flatnonzero(values == 0)]


def ranges(rec: dict) -> dict:
    """The ranges the grid covers: the checked ranges of the gain cell."""
    return gaincell.checked_ranges(gaincell.check(rec))


def spans(rec: dict) -> tuple:
    """I1 and Ic spans of the mapping (without the guard), uA."""
    g = gaincell.check(rec)
    return g["i1_span_ua"], g["ic_span_ua"]


def grid(r: dict, points: int = POINTS):
    """(I1, Ic) of every row of the deck's sweep: I1 inner, Ic outer."""
    i1 = np.linspace(*r["i1"], points)
    ic = np.linspace(*r["ic"], points)
    return np.tile(i1, points), np.repeat(ic, points)


def deck(corner: str, r: dict, points: int = POINTS, ib_ua: float = 1.0) -> str:
    process, temp = kit.SIGNOFF_CORNERS[corner]
    (i1_lo, i1_hi), (ic_lo, ic_hi) = r["i1"], r["ic"]
    i1_step, ic_step = (i1_hi - i1_lo) / (points - 1), (ic_hi - ic_lo) / (points - 1)
    # each sweep stops half a step past its last point, so that rounding neither drops nor adds one
    return DECK.format(corner=corner, lib=spice.lib_line(process), temp=temp, vom=VOM, ib=f"{ib_ua:g}",
                       live=live_expression(),
                       i1_lo=f"{i1_lo:.9g}", i1_hi=f"{i1_hi + i1_step / 2:.9g}", i1_step=f"{i1_step:.9g}",
                       ic_lo=f"{ic_lo:.9g}", ic_hi=f"{ic_hi + ic_step / 2:.9g}", ic_step=f"{ic_step:.9g}")


def scale(i1, ic, c3, span=None) -> float:
    """bo: the output mirror gain that takes c3 over the spans (default: the grid's) to the law's
    7.408 uA."""
    s1, sc = span or (np.max(i1) - np.min(i1), np.max(ic) - np.min(ic))
    return PRODUCT_SPAN / (c3 * s1 * sc)


def figures(i1, ic, iom, span=None) -> dict:
    """Product form and bilinear fit of one corner; residuals as % of the block's full scale.

    bo takes the cell's I1 Ic coefficient to the law's, so it comes from the bilinear c3: the
    product form's a is a compromise wherever c0 c3 differs from c1 c2.
    """
    prod = chain.fit_product(i1, ic, iom)
    bil = chain.fit_bilinear(i1, ic, iom)
    bo = scale(i1, ic, bil["c3"], span)
    return {"a": prod["a"], "x": prod["x"], "y": prod["y"], "bo": bo,
            "c0": bil["c0"], "c1": bil["c1"], "c2": bil["c2"], "c3": bil["c3"],
            "x_bilinear": bil["c2"] / bil["c3"], "y_bilinear": bil["c1"] / bil["c3"],
            "product_pct_fs": 100 * abs(bo) * prod["residual"] / FULL_SCALE,
            "bilinear_pct_fs": 100 * abs(bo) * bil["residual"] / FULL_SCALE}


def write_cells(rec: dict, folder: Path, loop: str = None):
    """The gain cell and its drawn groups into a run folder; `loop` replaces qsq_loop's netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "qsq_loop.spice").write_text(loop or netlist.cell_spice("qsq_loop", rec))
    (folder / "qsq_bias.spice").write_text(netlist.cell_spice("qsq_bias", rec))
    (folder / "gaincell.spice").write_text(gaincell.spice(rec))


def sweep_all(rec: dict, corner: str, folder: Path, points: int = POINTS, loop: str = None):
    """(Iom in uA, live state, current into VDD in uA) over the grid, I1 inner."""
    folder = Path(folder)
    write_cells(rec, folder, loop)
    g = gaincell.check(rec)
    spice.run(deck(corner, ranges(rec), points, g["ib_ua"]), folder, "fit")
    got = spice.wrdata(folder / "iom.txt", 3, points * points)
    (folder / "iom.txt").unlink()
    return got[:, 0] * 1e6, got[:, 1], got[:, 2] * 1e6


def sweep(rec: dict, corner: str, folder: Path, points: int = POINTS, loop: str = None):
    """(Iom in uA, live state) over the grid, I1 inner."""
    return sweep_all(rec, corner, folder, points, loop)[:2]


def live_only(corner: str, iom, live, points: int = POINTS):
    dead = dead_points(live)
    if dead:
        raise FitError(f"{corner}: {len(dead)} of {points * points} points settled with the loop off, "
                       f"the first at row {dead[0]}")
    return iom


def simulate(rec: dict, corner: str, folder: Path, points: int = POINTS, loop: str = None) -> np.ndarray:
    """Iom in uA over the grid; every point must be in the live state."""
    iom, live = sweep(rec, corner, folder, points, loop)
    return live_only(corner, iom, live, points)


def fit_all(rec: dict, runs: Path, workers: int, corners=tuple(kit.SIGNOFF_CORNERS)) -> dict:
    """Figures of every corner, with the cell's largest supply current over the grid (idd_max)."""
    r = ranges(rec)
    i1, ic = grid(r)

    def one(c):
        iom, live, idd = sweep_all(rec, c, Path(runs) / c)
        return live_only(c, iom, live), idd

    got = spice.run_all({c: (lambda c=c: one(c)) for c in corners}, workers)
    out = {}
    for c in corners:
        out[c] = figures(i1, ic, got[c][0], spans(rec))
        out[c]["idd_max"] = float(np.max(got[c][1]))
    return out


def table(results: dict) -> str:
    lines = ["product form a (I1 + x)(Ic + y) | bilinear c0 + c1 I1 + c2 Ic + c3 I1 Ic, x = c2/c3, y = c1/c3",
             f"{'corner':9} {'a (1/uA)':>9} {'x (uA)':>8} {'y (uA)':>8} {'% FS':>6} | {'c3 (1/uA)':>9} "
             f"{'x (uA)':>8} {'y (uA)':>8} {'c0 (uA)':>8} {'% FS':>6} {'bo':>6}"]
    for c, f in results.items():
        lines.append(f"{c:9} {f['a']:9.4f} {f['x']:8.4f} {f['y']:8.4f} {f['product_pct_fs']:6.2f} | {f['c3']:9.4f} "
                     f"{f['x_bilinear']:8.4f} {f['y_bilinear']:8.4f} {f['c0']:8.4f} {f['bilinear_pct_fs']:6.2f} {f['bo']:6.2f}")
    return "\n".join(lines)


def write(results: dict, path: Path, record: Path, rec: dict):
    """The fit's figures, with the record's settings it was made at, so that a reader can refuse a
    fit made over other ranges."""
    g = gaincell.check(rec)
    r = ranges(rec)
    lines = [f"# generated by `python -m sprygm.fit` from design/{record.name}; do not edit",
             "# Iom = a (I1 + x)(Ic + y), a in 1/uA, x and y in uA, residuals in % of 7.778 uA through bo;",
             "# c0..c3 the bilinear fit; idd_max the cell's largest current into VDD over the grid, uA",
             "", "[made_at]"]
    lines += [f"{k} = {g[k]:.6g}" for k in gaincell.SETTINGS + (gaincell.OFFSET_KEY, gaincell.GUARD_KEY)]
    lines += [f"i1_checked = [{r['i1'][0]:.6g}, {r['i1'][1]:.6g}]", f"ic_checked = [{r['ic'][0]:.6g}, {r['ic'][1]:.6g}]"]
    for c, f in results.items():
        lines.append(f"\n[{c}]")
        lines += [f"{k} = {v:.6g}" for k, v in f.items()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m sprygm.fit")
    p.add_argument("--record", type=Path, default=sizing.RECORD)
    p.add_argument("--runs", type=Path, default=RUNS)
    p.add_argument("--out", type=Path, default=OUT)
    p.add_argument("-j", type=int)
    args = p.parse_args(argv)
    try:
        rec = sizing.load(args.record)
        results = fit_all(rec, args.runs, spice.workers(args.j))
    except (FitError, spice.SpiceError, sizing.SizingError, chain.ChainError) as error:
        print(f"fit: FAIL: {error}", file=sys.stderr)
        return 1
    print(table(results))
    write(results, args.out, args.record, rec)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
