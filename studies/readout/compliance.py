"""The read-out's compliance: the gain cell fitted with OM held at fixed voltages, at nine corners,
beside the range that the regulated input holds OM to (the committed fit's vom_lo and vom_hi) and
the range that the output mirror's diode alone would give (its unit carrying Ik and the largest
Iom + Ik of the committed fit's grid).

python studies/readout/compliance.py [-j N]
Writes studies/readout/results/compliance.json.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sprygm import fit, kit, mapping, sizing, spice  # noqa: E402

RUNS = ROOT / "build" / "readout" / "compliance"
RESULTS = Path(__file__).resolve().parent / "results"
VOLTAGES = (0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.5)


def diode(rec, corner, currents, folder):
    """V(OM) of the output mirror's unit as a diode at each current (uA)."""
    process, temp = kit.SIGNOFF_CORNERS[corner]
    unit = fit.mirror_input(fit.load(rec), "om").replace(" og ", " om ")
    lines = [f"* output mirror diode, {corner}", spice.lib_line(process), f".temp {temp}", "VDDO vddo 0 1.8",
             unit, "ID om 0 0", ".control"]
    for k, i in enumerate(currents):
        lines += [f"alter ID dc = {i:.9g}u", "op", f"let v{k} = v(om)", f"print v{k}"]
    log = spice.run("\n".join(lines + [".endc", ".end"]) + "\n", folder, "diode")
    v = spice.printed(log, [f"v{k}" for k in range(len(currents))])
    return [v[f"v{k}"] for k in range(len(currents))]


def main(argv=None):
    p = argparse.ArgumentParser()
    p.add_argument("-j", type=int)
    args = p.parse_args(argv)
    rec = sizing.load()
    r = fit.ranges(rec)
    i1, ic = fit.grid(r)
    held = mapping.read_fit(mapping.FIT)

    def one(corner, vom):
        iom, live, _, _ = fit.sweep_all(rec, corner, RUNS / f"{corner}_{vom:g}", vom=vom)
        f = fit.figures(i1, ic, iom, fit.spans(rec)) if np.all(live == 1) else None
        return None if f is None else {"c3": f["c3"], "c0_ua": f["c0"], "bilinear_pct_fs": f["bilinear_pct_fs"]}

    jobs = {(c, v): (lambda c=c, v=v: one(c, v)) for c in kit.SIGNOFF_CORNERS for v in VOLTAGES}
    ik = fit.load(rec)["ik_ua"]
    # the largest Iom over the grid: a (I1 + x)(Ic + y) at the grid's far corner, from the tt fit
    top = {c: held[c]["c0"] + held[c]["c1"] * r["i1"][1] + held[c]["c2"] * r["ic"][1] + held[c]["c3"] * r["i1"][1] * r["ic"][1]
           for c in kit.SIGNOFF_CORNERS}
    jobs.update({(c, "diode"): (lambda c=c: diode(rec, c, (ik, top[c] + ik), RUNS / f"{c}_diode")) for c in kit.SIGNOFF_CORNERS})
    got = spice.run_all(jobs, spice.workers(args.j))
    out = {"run": "python studies/readout/compliance.py", "voltages": VOLTAGES, "corners": {}}
    for c in kit.SIGNOFF_CORNERS:
        ref = got[(c, 1.2)]["c3"]
        out["corners"][c] = {"vom_lo": held[c]["vom_lo"], "vom_hi": held[c]["vom_hi"],
                             "diode_v_at_largest": got[(c, "diode")][1], "diode_v_at_ik": got[(c, "diode")][0],
                             "largest_iom_plus_ik_ua": top[c] + ik,
                             "at": {f"{v:g}": got[(c, v)] for v in VOLTAGES},
                             "c3_vs_1v2_pct": {f"{v:g}": None if got[(c, v)] is None else 100 * (got[(c, v)]["c3"] / ref - 1)
                                               for v in VOLTAGES}}
        print(f"{c:9} OM {held[c]['vom_lo']:.3f}..{held[c]['vom_hi']:.3f} V, diode {got[(c, 'diode')][1]:.3f}.."
              f"{got[(c, 'diode')][0]:.3f} V  c3 vs 1.2 V: " +
              " ".join("   dead" if got[(c, v)] is None else f"{100 * (got[(c, v)]['c3'] / ref - 1):+7.2f}" for v in VOLTAGES)
              + "  % FS: " + " ".join("  -" if got[(c, v)] is None else f"{got[(c, v)]['bilinear_pct_fs']:.2f}" for v in VOLTAGES))
    RESULTS.mkdir(exist_ok=True)
    (RESULTS / "compliance.json").write_text(json.dumps(out, indent=1) + "\n")


if __name__ == "__main__":
    main()
