"""Doubled-W study: the gain cell's fit residual with one loop device's W doubled, nine corners.

python studies/squarer/doubled_w.py [--record FILE] [-j N]
Writes studies/squarer/results/doubled_w.json and prints the table.
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import common  # noqa: E402
from sprygm import chain, fit, kit, netlist, sizing, spice  # noqa: E402

RUNS = ROOT / "build" / "squarer" / "doubled_w"
DEVICES = ("M1P", "M2P", "M3P", "M1M", "M2M", "M3M", "M4")
LIMIT = 2.0


def doubled(text: str, device: str, segments: int) -> str:
    """The loop netlist with W of every segment of `device` doubled; exactly `segments` lines must match."""
    pattern = re.compile(rf"^(X{device}_\d+\s.*\bW=)([0-9.]+)", re.M)
    found = pattern.findall(text)
    if len(found) != segments:
        raise ValueError(f"{device}: {len(found)} netlist lines, not {segments}")
    return pattern.sub(lambda m: f"{m.group(1)}{2 * float(m.group(2)):g}", text)


def run_one(rec, device, corner, points):
    loop = netlist.cell_spice("qsq_loop", rec)
    if device:
        loop = doubled(loop, device, rec["qsq_loop"]["segments"])
    return fit.sweep(rec, corner, RUNS / (device or "nominal") / corner, points, loop)


def least(rows: dict):
    """(corner, value) of the least residual; an empty or non-finite set fails."""
    if not rows or not all(v == v and abs(v) != float("inf") for v in rows.values()):
        raise ValueError("no finite residuals to compare")
    corner = min(rows, key=lambda c: rows[c])
    return corner, rows[corner]


def main(argv=None):
    p = argparse.ArgumentParser()
    p.add_argument("--record", type=Path, default=sizing.RECORD)
    p.add_argument("-j", type=int, default=2)
    args = p.parse_args(argv)
    rec = sizing.load(args.record)
    r = fit.ranges(rec)
    i1, ic = fit.grid(r)
    cases = [None] + list(DEVICES)
    jobs = {(d, c): (lambda d=d, c=c: run_one(rec, d, c, fit.POINTS)) for d in cases for c in kit.SIGNOFF_CORNERS}
    got = spice.run_all(jobs, min(2, spice.workers(args.j)))
    for c in kit.SIGNOFF_CORNERS:
        if fit.dead_points(got[(None, c)][1]):
            raise fit.FitError(f"the nominal cell left its live state at {c}")
    # the block's mappings are set on the nominal cell, so its bo takes every residual to the output
    nominal_bo = {c: fit.scale(i1, ic, chain.fit_bilinear(i1, ic, got[(None, c)][0])["c3"], fit.spans(rec))
                  for c in kit.SIGNOFF_CORNERS}
    out = {"run": " ".join(["python studies/squarer/doubled_w.py"] + (argv or sys.argv[1:])), "limit_pct_fs": LIMIT,
           "cases": {}}
    for d in cases:
        rows = {}
        for c in kit.SIGNOFF_CORNERS:
            iom, live = got[(d, c)]
            f = chain.fit_bilinear(i1, ic, iom)
            rows[c] = {"bilinear_pct_fs": 100 * abs(nominal_bo[c]) * f["residual"] / common.FULL_SCALE,
                       "c3": f["c3"], "c0": f["c0"], "c1": f["c1"], "c2": f["c2"],
                       "dead_points": len(fit.dead_points(live))}
        corner, value = least({c: rows[c]["bilinear_pct_fs"] for c in rows})
        out["cases"][d or "nominal"] = {"corners": rows, "least_corner": corner, "least_pct_fs": value,
                                         "fails_everywhere": bool(value > LIMIT),
                                         "under_limit_everywhere":
                                             bool(max(v["bilinear_pct_fs"] for v in rows.values()) < LIMIT)}
    path = common.write("doubled_w", out)
    print(f"{'doubled':8} " + " ".join(f"{c:>8}" for c in kit.SIGNOFF_CORNERS) + "   least")
    for d, case in out["cases"].items():
        dead = sum(v["dead_points"] for v in case["corners"].values())
        print(f"{d:8} " + " ".join(f"{case['corners'][c]['bilinear_pct_fs']:8.2f}" for c in kit.SIGNOFF_CORNERS)
              + f"   {case['least_pct_fs']:.2f} ({case['least_corner']})" + (f", {dead} dead points" if dead else ""))
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
