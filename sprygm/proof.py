"""The tables against direct ngspice at random bias points: ID, gm and Vdsat within 10 %.

python -m sprygm.proof [--tables build/tables] [--runs build/proof] [-j N] [--points N] [--seed S]
"""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

from . import kit, spice, tables
from .characterise import BIN_EDGES_UM, CORNERS

ROOT = Path(__file__).resolve().parent.parent

POINTS = 20               # per device, corner and width
SEED = 20261222
TOLERANCE = 0.10
DRAWS = 100               # candidates per point at most
COMPARED = ("id", "gm", "vdsat")

# the box that sizing uses, L drawn evenly in log L
BOX = {"l_um": (0.15, 20.0), "vgs": (0.0, 1.8), "vds": (0.05, 1.8), "vsb": (0.0, 1.0)}
ID_W_FLOOR = tables.ID_W_FLOOR


class ProofError(RuntimeError):
    """The proof could not be run or read."""


def draw(table, rng, points=POINTS, box=BOX, floor=ID_W_FLOOR) -> list:
    """`points` bias points inside `box` whose tabled ID/W is at least `floor` (A/um)."""
    chosen = []
    for _ in range(points * DRAWS):
        p = {"l_um": round(float(np.exp(rng.uniform(*np.log(box["l_um"])))), 3),
             "vgs": round(float(rng.uniform(*box["vgs"])), 4),
             "vds": round(float(rng.uniform(*box["vds"])), 4),
             "vsb": round(float(rng.uniform(*box["vsb"])), 4)}
        p["l_um"] = min(max(p["l_um"], box["l_um"][0]), box["l_um"][1])
        if float(table.lookup("id_w", **p)) >= floor:
            chosen.append(p)
            if len(chosen) == points:
                return chosen
    raise ProofError(f"{table.name}: only {len(chosen)} of {points} points above {floor:g} A/um "
                     f"in {points * DRAWS} draws")


def deck(kind, process, temp, points) -> str:
    """One instance per point, each a finger of the point's width `w_um`."""
    sign = 1 if kind == "nfet" else -1
    model = kit.device(kind)
    lines = [f"* table proof: {model} at {len(points)} bias points, {process} {temp} C",
             spice.lib_line(process), f".temp {temp}"]
    for i, p in enumerate(points):
        lines += [f"X{i} d{i} g{i} 0 b{i} {model} W={p['w_um']:g} L={p['l_um']:g} nf=1",
                  f"Vg{i} g{i} 0 {sign * p['vgs']:g}",
                  f"Vd{i} d{i} 0 {sign * p['vds']:g}",
                  f"Vb{i} b{i} 0 {-sign * p['vsb']:g}"]
    lines += [".control", "op"]
    lines += [f"print {probe(kind, i, q)}" for i in range(len(points)) for q in COMPARED]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe(kind, i, q):
    return f"@m.x{i}.m{kit.device(kind)}[{q}]"


def simulate(kind, process, temp, points, folder) -> list:
    log = spice.run(deck(kind, process, temp, points), folder, "proof")
    names = [probe(kind, i, q) for i in range(len(points)) for q in COMPARED]
    values = spice.printed(log, names)
    return [{q: abs(values[probe(kind, i, q)]) for q in COMPARED} for i in range(len(points))]


def compare(table, points, simulated) -> list:
    """One row per point: the point, the simulated values and the table's relative errors."""
    rows = []
    for p, sim in zip(points, simulated):
        if abs(p.get("w_um", table.width_um) - table.width_um) > 1e-6:
            raise ProofError(f"{table.name}: a point at W = {p['w_um']:g} um cannot be judged by this table")
        bias = {a: p[a] for a in tables.AXES}
        row = dict(bias, w_um=table.width_um, kind=table.kind, process=table.process, temp=table.temp,
                   sim=sim, error={})
        for q in COMPARED:
            if not sim[q] > 0:
                raise ProofError(f"{table.name} at {bias}: ngspice gave {q} = {sim[q]:g}")
            row["error"][q] = float(table.lookup(q, **bias)) / sim[q] - 1
        rows.append(row)
    return rows


def worst(rows, quantity):
    """The row with the largest |error| of `quantity`."""
    if not rows:
        raise ProofError("no rows to judge")
    return max(rows, key=lambda r: abs(r["error"][quantity]))


def misses(rows, tolerance=TOLERANCE):
    return [(r, q) for r in rows for q in COMPARED if not abs(r["error"][q]) <= tolerance]


def worst_table(rows, title, groups) -> list:
    """Lines of the signed worst error of each quantity and device, a line per group (label, test)."""
    out = ["", title, f"{'':10} " + " ".join(f"{k + ' ' + q:>12}" for k in kit.DEVICES for q in COMPARED)]
    for label, test in groups:
        cells = []
        for k in kit.DEVICES:
            group = [r for r in rows if r["kind"] == k and test(r)]
            for q in COMPARED:
                cells.append(f"{100 * worst(group, q)['error'][q]:12.2f}" if group else f"{'-':>12}")
        out.append(f"{label:10} " + " ".join(cells))
    return out


def report(rows, tolerance=TOLERANCE) -> str:
    out = ["drawn points (errors are table / ngspice - 1, in %)",
           f"{'device':6} {'corner':8} {'W um':>5} {'L um':>7} {'VGS':>7} {'VDS':>7} {'VSB':>7} {'ID A':>10} "
           + " ".join(f"{q:>7}" for q in COMPARED)]
    for r in rows:
        out.append(f"{r['kind']:6} {r['process'] + ' ' + str(r['temp']):8} {r['w_um']:5g} {r['l_um']:7.3f} "
                   f"{r['vgs']:7.4f} {r['vds']:7.4f} {r['vsb']:7.4f} {r['sim']['id']:10.3e} "
                   + " ".join(f"{100 * r['error'][q]:7.2f}" for q in COMPARED))
    out += worst_table(rows, f"worst error per corner, % (limit {100 * tolerance:g} %)",
                       [(f"{p} {t}", lambda r, p=p, t=t: (r["process"], r["temp"]) == (p, t))
                        for p, t in CORNERS])
    widths = sorted({r["w_um"] for r in rows})
    out += worst_table(rows, "worst error per finger width, %",
                       [(f"W {w:g}", lambda r, w=w: r["w_um"] == w) for w in widths])
    out += ["", "worst |error| per band of the kit's length bins, %",
            f"{'L um':14} {'points':>6} " + " ".join(f"{q:>7}" for q in COMPARED)]
    edges = [BOX["l_um"][0], *BIN_EDGES_UM, BOX["l_um"][1]]
    for lo, hi in zip(edges, edges[1:]):
        group = [r for r in rows if lo <= r["l_um"] < hi or (hi == edges[-1] and r["l_um"] == hi)]
        if group:
            out.append(f"{f'{lo:g} .. {hi:g}':14} {len(group):6d} "
                       + " ".join(f"{100 * abs(worst(group, q)['error'][q]):7.2f}" for q in COMPARED))
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sprygm.proof")
    parser.add_argument("--tables", default=str(tables.FOLDER))
    parser.add_argument("--runs", default=str(ROOT / "build" / "proof"))
    parser.add_argument("-j", "--workers", type=int, default=None)
    parser.add_argument("--points", type=int, default=POINTS, help="per device, corner and width")
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    start = time.monotonic()
    try:
        corners, jobs = {}, {}
        for k, kind in enumerate(kit.DEVICES):
            for c, (process, temp) in enumerate(CORNERS):
                drawn = []
                for j, w_um in enumerate(tables.widths(kind)):
                    table = tables.load(kind, process, temp, w_um, args.tables)
                    rng = np.random.default_rng(args.seed + 10000 * k + 100 * c + j)
                    drawn.append((table, [dict(p, w_um=w_um) for p in draw(table, rng, args.points)]))
                corners[(kind, process, temp)] = drawn
                points = [p for _, group in drawn for p in group]
                jobs[f"{kind} {process} {temp} C"] = (
                    lambda kd=kind, p=process, t=temp, pts=points:
                    simulate(kd, p, t, pts, runs / f"{kd}_{p}_{t}"))
        simulated = spice.run_all(jobs, spice.workers(args.workers))
        rows = []
        for (kind, process, temp), drawn in corners.items():
            results = iter(simulated[f"{kind} {process} {temp} C"])
            for table, group in drawn:
                rows += compare(table, group, [next(results) for _ in group])
    except (tables.TableError, spice.SpiceError, ProofError) as error:
        print(f"check-tables: FAIL: {error}")
        return 1
    print(report(rows))
    missed = misses(rows)
    if missed:
        r, q = missed[0]
        print(f"check-tables: FAIL: {len(missed)} of {len(rows) * len(COMPARED)} comparisons past "
              f"{100 * TOLERANCE:g} %, first {q} of {r['kind']} {r['process']} {r['temp']} C at W = {r['w_um']:g} um, "
              f"L = {r['l_um']} um, "
              f"VGS = {r['vgs']} V, VDS = {r['vds']} V, VSB = {r['vsb']} V: {100 * r['error'][q]:+.1f} %")
        return 1
    print(f"proof: {len(rows)} points in {time.monotonic() - start:.0f} s")
    q = max(COMPARED, key=lambda quantity: abs(worst(rows, quantity)["error"][quantity]))
    r = worst(rows, q)
    print(f"check-tables: PASS: {len(rows)} points, {len(rows) * len(COMPARED)} comparisons within "
          f"{100 * TOLERANCE:g} %; worst {100 * r['error'][q]:+.2f} % ({q} of {r['kind']} "
          f"{r['process']} {r['temp']} C, W = {r['w_um']:g} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
