"""Monte Carlo of the block (cells/qsmult.spice from the sizing record) with the kit's mismatch, tt_mm, 27 C.

python studies/block/mc.py [--decks 10] [--copies 10] [-j N]
Each deck holds independent copies of qsmult, each with its own pins, and draws every device anew
from its seed. IOUT, the current out of the IOUT pin into 0.9 V, is read at Iin = 0 with Io = 0
and Io = 1.25 uA; the nominal block (tt) is run beside it, with Iin = 0.5 uA for its step.
Writes studies/block/results/mc.json.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sprygm import fit, gaincell, kit, mapping, netlist, sizing, spice  # noqa: E402

RUNS = ROOT / "build" / "block" / "mc"
RESULTS = Path(__file__).resolve().parent / "results"
SEED = 4101
IO_SIGMA = 1.25
IIN_STEP = 0.5
K_IIN = 0.074
VOUT = 0.9

# (name, Iin, Io) in uA, in the order the deck steps through them
MC_POINTS = (("io0", 0.0, 0.0), ("io1", 0.0, IO_SIGMA))
NOMINAL_POINTS = MC_POINTS + (("step", IIN_STEP, 0.0),)


def deck(title, lib, copies, ib, points, seed=None):
    """`copies` blocks on one VDD, each pin fed from the shared rail vsrc; an op per point."""
    lines = [f"* {title}", lib] + ([f".options seed={seed}"] if seed is not None else []) + [".temp 27"]
    lines += [f".include {cell}.spice" for cell in sizing.LOOP_GROUPS + ("qsmult",)]
    lines += [f"VDD vdd 0 {kit.VDD:g}", f"VSRC vsrc 0 {kit.VDD:g}"]
    for c in range(copies):
        lines += [f"IIN{c} vsrc iin_{c} 0", f"IIO{c} vsrc io_{c} 0", f"IBIAS{c} vsrc ibias_{c} {ib:g}u",
                  f"VOUT{c} iout_{c} 0 {VOUT:g}", f"XQ{c} vdd 0 iin_{c} io_{c} ibias_{c} iout_{c} qsmult"]
    lines += [".control", "set numdgt=12"]
    for name, iin, io in points:
        for c in range(copies):
            lines += [f"alter IIN{c} dc = {iin:g}u", f"alter IIO{c} dc = {io:g}u"]
        lines.append("op")
        for c in range(copies):
            lines += [f"let {name}_{c} = i(vout{c})", f"print {name}_{c}",
                      f"let live_{name}_{c} = {fit.live_expression(f'xq{c}.')}", f"print live_{name}_{c}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run(rec, folder, text, copies, points):
    """{point: [IOUT of each copy, uA]}; a copy whose loop settled off fails the run."""
    folder = Path(folder)
    netlist.write_block(rec, folder)
    names = [f"{q}{name}_{c}" for name, _, _ in points for c in range(copies) for q in ("", "live_")]
    got = spice.printed(spice.run(text, folder, "mc"), names)
    for name, _, _ in points:
        dead = fit.dead_points([got[f"live_{name}_{c}"] for c in range(copies)])
        if dead:
            raise fit.FitError(f"{folder.name} {name}: {len(dead)} copies settled with the loop off, "
                               f"the first XQ{dead[0]}")
    return {name: [got[f"{name}_{c}"] * 1e6 for c in range(copies)] for name, _, _ in points}


def main(argv=None):
    p = argparse.ArgumentParser()
    # a copy under tt_mm holds about 300 MB in ngspice and a deck's time grows faster than its
    # copies (50 copies: 12 GB, 12 min), so the samples come from many small decks
    p.add_argument("--decks", type=int, default=10)
    p.add_argument("--copies", type=int, default=10)
    p.add_argument("-j", type=int)
    args = p.parse_args(argv)
    if args.decks < 1 or args.copies < 1 or args.decks * args.copies < 2:
        sys.exit("block mc: FAIL: a sigma needs two samples or more")
    command = " ".join(["python studies/block/mc.py"] + (sys.argv[1:] if argv is None else argv))
    try:
        rec = sizing.load()
        ib = gaincell.check(rec)["ib_ua"]
        seeds = [SEED + k for k in range(args.decks)]

        def sampled(seed):
            text = deck(f"qsmult monte carlo, seed {seed}", spice.lib_line("tt_mm"), args.copies, ib, MC_POINTS, seed)
            return run(rec, RUNS / f"seed{seed}", text, args.copies, MC_POINTS)

        def nominal():
            text = deck("qsmult nominal", spice.lib_line("tt"), 1, ib, NOMINAL_POINTS)
            return run(rec, RUNS / "nominal", text, 1, NOMINAL_POINTS)

        jobs = {s: (lambda s=s: sampled(s)) for s in seeds}
        jobs["nominal"] = nominal
        got = spice.run_all(jobs, spice.workers(args.j))
    except (sizing.SizingError, mapping.MappingError, kit.KitError, spice.SpiceError, fit.FitError, OSError) as error:
        sys.exit(f"block mc: FAIL: {error}")

    # per copy
    print(f"{'seed':>5} {'copy':>4} {'IOUT Io=0':>10} {'IOUT Io=' + format(IO_SIGMA, 'g'):>12}  uA")
    for s in seeds:
        for c, (a, b) in enumerate(zip(got[s]["io0"], got[s]["io1"])):
            print(f"{s:5} {c:4} {a:10.4f} {b:12.4f}")

    # statistics
    io0 = np.array([v for s in seeds for v in got[s]["io0"]])
    io1 = np.array([v for s in seeds for v in got[s]["io1"]])
    typical = {name: got["nominal"][name][0] for name, _, _ in NOMINAL_POINTS}
    step = typical["step"] - typical["io0"]
    out = {"run": command, "library": "tt_mm", "temp_c": 27, "seeds": seeds, "copies_per_deck": args.copies,
           "samples": len(io0), "iin_ua": 0.0, "io_ua": [0.0, IO_SIGMA],
           "mean_iout_io0_ua": float(np.mean(io0)), "sigma_iout_io0_ua": float(np.std(io0, ddof=1)),
           "mean_iout_io1_ua": float(np.mean(io1)), "sigma_iout_io1_ua": float(np.std(io1, ddof=1)),
           "fraction_iout_io0_under_0": float(np.mean(io0 < 0)), "least_iout_io0_ua": float(np.min(io0)),
           "nominal_iout_io0_ua": typical["io0"], "nominal_iout_io1_ua": typical["io1"],
           "iin_step_ua": IIN_STEP, "nominal_iout_at_iin_step_ua": typical["step"], "nominal_step_ua": step,
           "nominal_step_over_law": step / (K_IIN * IIN_STEP),
           "iout_io0_ua": io0.tolist(), "iout_io1_ua": io1.tolist()}
    RESULTS.mkdir(exist_ok=True)
    path = RESULTS / "mc.json"
    path.write_text(json.dumps(out, indent=1) + "\n")
    print(f"{out['samples']} samples, seeds {seeds[0]}..{seeds[-1]}, Iin = 0")
    for key, io in (("io0", 0.0), ("io1", IO_SIGMA)):
        print(f"  Io = {io:g} uA: IOUT mean {out[f'mean_iout_{key}_ua']:+.4f} uA, sigma {out[f'sigma_iout_{key}_ua']:.4f} uA, "
              f"nominal {out[f'nominal_iout_{key}_ua']:+.4f} uA")
    print(f"  Io = 0: {100 * out['fraction_iout_io0_under_0']:.0f} % of samples under 0, least {out['least_iout_io0_ua']:+.4f} uA")
    print(f"nominal step Iin 0 to {IIN_STEP:g} uA: {step:+.4f} uA, "
          f"{out['nominal_step_over_law']:.3f} of the law's {K_IIN * IIN_STEP:.3f} uA")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
