"""The gain cell's product form over its I1, Ic range at the nine corners.

python -m sprygm.fit [--record FILE] [--runs DIR] [--out FILE] [-j WORKERS]

The grid covers the checked ranges (the mapping's ranges widened by the record's guard_ua). OM is
loaded as in the block: the output mirror's input device (the record's output mirror unit, drain
on OM, gate on OG) with the standing leg Ik sunk from OG, and Iom is the current into the cell's OM.
Each corner is then fitted again with OM held at the lowest and at the highest voltage it took, so
that a read-out that depends on V(OM) shows as a change of c3 and of the residual. The result,
design/gaincell.fit.toml, is committed: the mapping solver reads it.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from . import chain, gaincell, kit, mapping, netlist, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "fit"
OUT = ROOT / "design" / "gaincell.fit.toml"
POINTS = 11

# the law's Io Iin part and full scale, uA: a cell residual r reaches the block's output as bo r
PRODUCT_SPAN = 0.59264 * 5.0 * 2.5
FULL_SCALE = 7.778

DECK = """\
* gain cell over its I1, Ic range, {corner}
{lib}
.temp {temp}
.include qsq_loop.spice
.include qsq_bias.spice
.include qsq_read.spice
.include qsq_reg.spice
.include gaincell.spice
VDD vdd 0 1.8
VSRC vsrc 0 1.8
II1 vsrc i1 {i1_lo}u
IIC pc 0 {ic_lo}u
IBIAS vsrc ibias {ib}u
XG vdd 0 i1 pc ibias om og gaincell
{load}
.control
dc II1 {i1_lo}u {i1_hi}u {i1_step}u IIC {ic_lo}u {ic_hi}u {ic_step}u
let iom = {iom}
let live = {live}
let idd = -i(vdd)
let vom = v(om)
wrdata iom.txt iom live idd vom
.endc
.end
"""
VECTORS = 4

# OM on the output mirror's input device (own rail, so that idd is the cell's), Ik sunk from OG;
# Ik enters at OM and leaves at OG, so Iom is the current into OM less Ik
MIRROR_LOAD = """\
VDDO vddo 0 1.8
VIOM omx om 0
{devices}
IK og 0 {ik}u"""
MIRROR_IOM = "i(viom) - {ik}u"

# OM held by a source and OG tied to it, so that the regulator carries nothing
FIXED_LOAD = """\
VOM om 0 {vom}
VOG og om 0"""
FIXED_IOM = "-i(vom)"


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


def load(rec: dict) -> dict:
    """The block's load on OM: the output mirror's unit and the standing leg, from the record's
    mapping (the mapping solver sizes both from an earlier fit, as y_ua is carried)."""
    try:
        unit = rec["mapping"]["output_mirror"]
        ik = mapping.solved(rec)["ik"]
        return {"kind": unit["kind"], "w_finger_um": unit["w_finger_um"], "fingers": unit["fingers"],
                "l_um": unit["l_um"], "ik_ua": ik}
    except (KeyError, TypeError, mapping.MappingError) as error:
        raise FitError(f"the record has no output mirror or standing leg to load OM with: {error}") from None


def mirror_input(m: dict, drain: str = "omx") -> str:
    """The output mirror's input device: one unit, source and body on their own rail."""
    return (f"XPO0 {drain} og vddo vddo {kit.device(m['kind'])} W={m['w_finger_um']:g} L={m['l_um']:g} nf=1 "
            f"{kit.multiplier(m['fingers'])}")


def deck(corner: str, r: dict, points: int = POINTS, ib_ua: float = 1.0, om: dict = None, vom: float = None) -> str:
    """The grid's sweep with OM on the output mirror's input (om, from load()), or held at vom."""
    if om is None and vom is None:
        raise FitError("the deck needs the output mirror's load or a voltage for OM")
    process, temp = kit.SIGNOFF_CORNERS[corner]
    (i1_lo, i1_hi), (ic_lo, ic_hi) = r["i1"], r["ic"]
    i1_step, ic_step = (i1_hi - i1_lo) / (points - 1), (ic_hi - ic_lo) / (points - 1)
    if vom is None:
        ik = f"{om['ik_ua']:.9g}"
        text, iom = MIRROR_LOAD.format(devices=mirror_input(om), ik=ik), MIRROR_IOM.format(ik=ik)
    else:
        text, iom = FIXED_LOAD.format(vom=f"{vom:.6g}"), FIXED_IOM
    # each sweep stops half a step past its last point, so that rounding neither drops nor adds one
    return DECK.format(corner=corner, lib=spice.lib_line(process), temp=temp, ib=f"{ib_ua:g}",
                       load=text, iom=iom, live=live_expression(),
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
    for cell in sizing.LOOP_GROUPS[1:]:
        (folder / f"{cell}.spice").write_text(netlist.cell_spice(cell, rec))
    (folder / "gaincell.spice").write_text(gaincell.spice(rec))


def sweep_all(rec: dict, corner: str, folder: Path, points: int = POINTS, loop: str = None, vom: float = None,
              r: dict = None):
    """(Iom in uA, live state, current into VDD in uA, V(OM)) over the grid, I1 inner; OM on the
    output mirror's input, or held at vom."""
    folder = Path(folder)
    write_cells(rec, folder, loop)
    g = gaincell.check(rec)
    spice.run(deck(corner, r or ranges(rec), points, g["ib_ua"], om=load(rec), vom=vom), folder, "fit")
    got = spice.wrdata(folder / "iom.txt", VECTORS, points * points)
    (folder / "iom.txt").unlink()
    return got[:, 0] * 1e6, got[:, 1], got[:, 2] * 1e6, got[:, 3]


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
    """Figures of every corner, with the cell's largest supply current over the grid (idd_max), the
    range of V(OM) (vom_lo, vom_hi) and the bilinear c3 and residual with OM held at either end."""
    r = ranges(rec)
    i1, ic = grid(r)

    def loaded(c):
        iom, live, idd, vom = sweep_all(rec, c, Path(runs) / c)
        return live_only(c, iom, live), idd, vom

    got = spice.run_all({c: (lambda c=c: loaded(c)) for c in corners}, workers)
    ends = {(c, end): float(f(got[c][2])) for c in corners for end, f in (("lo", np.min), ("hi", np.max))}

    def held(c, end):
        iom, live, _, _ = sweep_all(rec, c, Path(runs) / f"{c}_om_{end}", vom=ends[(c, end)])
        return live_only(f"{c} with OM at {ends[(c, end)]:.4f} V", iom, live)

    fixed = spice.run_all({key: (lambda key=key: held(*key)) for key in ends}, workers)
    out = {}
    for c in corners:
        out[c] = figures(i1, ic, got[c][0], spans(rec))
        out[c]["idd_max"] = float(np.max(got[c][1]))
        for end in ("lo", "hi"):
            b = figures(i1, ic, fixed[(c, end)], spans(rec))
            out[c][f"vom_{end}"] = ends[(c, end)]
            out[c][f"c3_om_{end}"] = b["c3"]
            out[c][f"bilinear_pct_fs_om_{end}"] = b["bilinear_pct_fs"]
        out[c]["c3_om_change_pct"] = 100 * (out[c]["c3_om_hi"] / out[c]["c3_om_lo"] - 1)
        out[c]["residual_om_change_pct_fs"] = out[c]["bilinear_pct_fs_om_hi"] - out[c]["bilinear_pct_fs_om_lo"]
    return out


def table(results: dict) -> str:
    lines = ["product form a (I1 + x)(Ic + y) | bilinear c0 + c1 I1 + c2 Ic + c3 I1 Ic, x = c2/c3, y = c1/c3",
             f"{'corner':9} {'a (1/uA)':>9} {'x (uA)':>8} {'y (uA)':>8} {'% FS':>6} | {'c3 (1/uA)':>9} "
             f"{'x (uA)':>8} {'y (uA)':>8} {'c0 (uA)':>8} {'% FS':>6} {'bo':>6}"]
    for c, f in results.items():
        lines.append(f"{c:9} {f['a']:9.4f} {f['x']:8.4f} {f['y']:8.4f} {f['product_pct_fs']:6.2f} | {f['c3']:9.4f} "
                     f"{f['x_bilinear']:8.4f} {f['y_bilinear']:8.4f} {f['c0']:8.4f} {f['bilinear_pct_fs']:6.2f} {f['bo']:6.2f}")
    lines += ["", "OM held at the lowest and highest voltage it takes on the output mirror's input",
              f"{'corner':9} {'OM low':>7} {'OM high':>7} {'c3 low':>8} {'c3 high':>8} {'change':>7} "
              f"{'% FS low':>8} {'% FS high':>9}"]
    for c, f in results.items():
        if "vom_lo" in f:
            lines.append(f"{c:9} {f['vom_lo']:7.4f} {f['vom_hi']:7.4f} {f['c3_om_lo']:8.5f} {f['c3_om_hi']:8.5f} "
                         f"{f['c3_om_change_pct']:+6.3f}% {f['bilinear_pct_fs_om_lo']:8.3f} {f['bilinear_pct_fs_om_hi']:9.3f}")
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
    except (FitError, spice.SpiceError, sizing.SizingError, chain.ChainError, mapping.MappingError) as error:
        print(f"fit: FAIL: {error}", file=sys.stderr)
        return 1
    print(table(results))
    write(results, args.out, args.record, rec)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
