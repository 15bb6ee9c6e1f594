"""Monte Carlo of the gain cell from the sizing record at the sigma point (Iin = 0, Io = 1.25 uA), tt.

python studies/squarer/gaincell_mc.py [--decks 6] [--copies 50] [-j N]
Prints the sample sigma of bo Iom against the Pelgrom total of gaincell_terms.py; writes
results/gaincell_mc.json.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import common  # noqa: E402
from sprygm import chain, fit, gaincell, sizing, spice  # noqa: E402

RUNS = ROOT / "build" / "squarer" / "gaincell_mc"
SEED = 3101


def deck(i1, ic, ib, copies, seed, om):
    """Copies of the cell, each with OM on its own output mirror input device and standing leg."""
    lines = [f"* gain cell monte carlo, seed {seed}", spice.lib_line("tt_mm"), f".options seed={seed}", ".temp 27",
             ".include qsq_loop.spice", ".include qsq_bias.spice", ".include qsq_read.spice",
             ".include qsq_reg.spice", ".include gaincell.spice", "VDD vdd 0 1.8", "VSRC vsrc 0 1.8",
             "VDDO vddo 0 1.8"]
    for c in range(copies):
        mirror = fit.mirror_input(om, f"omx_{c}").replace("XPO0 ", f"XPO{c} ").replace(" og ", f" og_{c} ")
        lines += [f"II1_{c} vsrc i1_{c} {i1:.6g}u", f"IIC_{c} pc_{c} 0 {ic:.6g}u", f"IB_{c} vsrc ib_{c} {ib:g}u",
                  f"VIOM_{c} omx_{c} om_{c} 0", mirror, f"IK_{c} og_{c} 0 {om['ik_ua']:.9g}u",
                  f"XG{c} vdd 0 i1_{c} pc_{c} ib_{c} om_{c} og_{c} gaincell"]
    lines += [".control", "set numdgt=12", "op"]
    for c in range(copies):
        lines += [f"let iom_{c} = i(viom_{c}) - {om['ik_ua']:.9g}u", f"print iom_{c}",
                  f"let live_{c} = {fit.live_expression(f'xg{c}.')}", f"print live_{c}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def main(argv=None):
    p = argparse.ArgumentParser()
    p.add_argument("--decks", type=int, default=6)
    p.add_argument("--copies", type=int, default=50)
    p.add_argument("-j", type=int, default=2)
    args = p.parse_args(argv)
    rec = sizing.load()
    g = gaincell.check(rec)
    r = gaincell.ranges(g)
    bc = (r["ic"][1] - r["ic"][0]) / common.IO_MAX
    i1, ic = r["i1"][0], r["ic"][0] + bc * common.IO_SIGMA

    # bo from the nominal fit at tt
    i1s, ics = fit.grid(fit.ranges(rec))
    nominal = fit.simulate(rec, "tt", RUNS / "nominal")
    bo = fit.scale(i1s, ics, chain.fit_bilinear(i1s, ics, nominal)["c3"], fit.spans(rec))

    def one(seed):
        folder = RUNS / f"seed{seed}"
        fit.write_cells(rec, folder)
        log = spice.run(deck(i1, ic, g["ib_ua"], args.copies, seed, fit.load(rec)), folder, "mc")
        got = spice.printed(log, [f"{q}_{c}" for c in range(args.copies) for q in ("iom", "live")])
        dead = fit.dead_points([got[f"live_{c}"] for c in range(args.copies)])
        if dead:
            raise fit.FitError(f"seed {seed}: {len(dead)} copies settled with the loop off")
        return [got[f"iom_{c}"] for c in range(args.copies)]

    seeds = [SEED + k for k in range(args.decks)]
    got = spice.run_all({s: (lambda s=s: one(s)) for s in seeds}, min(2, spice.workers(args.j)))
    samples = np.array([v for s in seeds for v in got[s]]) * 1e6
    terms = common.RESULTS / "gaincell_terms.json"
    pelgrom = json.loads(terms.read_text())["pelgrom_out_ua"] if terms.is_file() else None
    out = {"run": " ".join(["python studies/squarer/gaincell_mc.py"] + (argv or sys.argv[1:])),
           "i1_ua": i1, "ic_ua": ic, "bo": bo, "samples": len(samples), "seeds": seeds,
           "mean_out_ua": bo * float(np.mean(samples)), "sigma_out_ua": bo * common.sample_sigma(samples),
           "pelgrom_out_ua": pelgrom}
    path = common.write("gaincell_mc", out)
    print(f"gain cell at I1 = {i1:.4f}, Ic = {ic:.4f} uA, bo = {bo:.3f}: {len(samples)} samples, "
          f"output mean {out['mean_out_ua']:.4f} uA, sigma {out['sigma_out_ua']:.4f} uA"
          + (f" (Pelgrom terms {pelgrom:.4f} uA)" if pelgrom is not None else ""))
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
