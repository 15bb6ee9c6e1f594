"""Gain spread of the block at full scale under the kit's mismatch, tt_mm, 27 C.

python studies/block/mc_fullscale.py [--samples 40] [-j N]
One copy of qsmult a run, seeds 1 to N, IOUT at Iin = 5 uA, Io = 2.5 uA beside Iin = 0, Io = 1.25 uA
(the sigma row's point). Writes studies/block/results/mc_fullscale.json.
"""
import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]

import mc  # noqa: E402
from sprygm import fit, gaincell, kit, mapping, sizing, spice  # noqa: E402

RUNS = ROOT / "build" / "block" / "mc_fullscale"
POINTS = (("sigma", 0.0, 1.25), ("full", 5.0, 2.5))


def main(argv=None):
    p = argparse.ArgumentParser()
    p.add_argument("--samples", type=int, default=40)
    p.add_argument("-j", type=int)
    args = p.parse_args(argv)
    if args.samples < 2:
        sys.exit("block mc full scale: FAIL: a sigma needs two samples or more")
    try:
        rec = sizing.load()
        ib = gaincell.check(rec)["ib_ua"]
        seeds = list(range(1, args.samples + 1))

        def sampled(seed):
            text = mc.deck(f"qsmult at full scale, seed {seed}", spice.lib_line("tt_mm"), 1, ib, POINTS, seed)
            return mc.run(rec, RUNS / f"seed{seed}", text, 1, POINTS)

        def nominal():
            return mc.run(rec, RUNS / "nominal", mc.deck("qsmult nominal", spice.lib_line("tt"), 1, ib, POINTS), 1, POINTS)

        jobs = {s: (lambda s=s: sampled(s)) for s in seeds}
        jobs["nominal"] = nominal
        got = spice.run_all(jobs, spice.workers(args.j))
    except (sizing.SizingError, mapping.MappingError, kit.KitError, spice.SpiceError, fit.FitError, OSError) as error:
        sys.exit(f"block mc full scale: FAIL: {error}")

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    out = {"run": "python studies/block/mc_fullscale.py " + " ".join(sys.argv[1:] if argv is None else argv),
           "commit": commit, "library": "tt_mm", "temp_c": 27, "seeds": [seeds[0], seeds[-1]], "samples": len(seeds)}
    for name, iin, io in POINTS:
        values = np.array([got[s][name][0] for s in seeds])
        out[name] = {"iin_ua": iin, "io_ua": io, "nominal_ua": got["nominal"][name][0],
                     "mean_ua": float(values.mean()), "sigma_ua": float(values.std(ddof=1)),
                     "least_ua": float(values.min()), "greatest_ua": float(values.max()), "values_ua": values.tolist()}
        print(f"Iin = {iin:g}, Io = {io:g} uA: nominal {out[name]['nominal_ua']:.4f}, mean {out[name]['mean_ua']:.4f}, "
              f"sigma {out[name]['sigma_ua']:.4f} uA over {len(values)} samples")
    (HERE / "results" / "mc_fullscale.json").write_text(json.dumps(out, indent=1) + "\n")


if __name__ == "__main__":
    main()
