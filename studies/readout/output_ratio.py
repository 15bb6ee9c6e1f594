"""The output mirror's ratio with its input device on the regulated OM: IOUT over bo times the input
device's current, over the fit's grid at nine corners, its output units into IOUT at 0.9 V.

python studies/readout/output_ratio.py [-j N]
Writes studies/readout/results/output_ratio.json.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sprygm import fit, gaincell, kit, sizing, spice  # noqa: E402

RUNS = ROOT / "build" / "readout" / "output_ratio"
RESULTS = Path(__file__).resolve().parent / "results"


def main(argv=None):
    p = argparse.ArgumentParser()
    p.add_argument("-j", type=int)
    args = p.parse_args(argv)
    rec = sizing.load()
    om = fit.load(rec)
    units = rec["mapping"]["output_mirror"]["counts"][1]
    n = fit.POINTS ** 2

    def one(corner):
        folder = RUNS / corner
        fit.write_cells(rec, folder)
        text = fit.deck(corner, fit.ranges(rec), fit.POINTS, gaincell.check(rec)["ib_ua"], om=om)
        outputs = [fit.mirror_input(om, "out").replace("XPO0 ", f"XPO{k} ") for k in range(1, units + 1)]
        text = text.replace(".control", "\n".join(outputs + ["VOUT out 0 0.9", ".control"]), 1)
        text = text.replace("wrdata iom.txt iom live idd vom",
                            f"let ratio = i(vout) / ({units} * i(viom))\nwrdata ratio.txt ratio live")
        spice.run(text, folder, "ratio")
        got = spice.wrdata(folder / "ratio.txt", 2, n)
        if not np.all(got[:, 1] == 1):
            raise SystemExit(f"{corner}: a grid point settled with the loop off")
        return got[:, 0]

    got = spice.run_all({c: (lambda c=c: one(c)) for c in kit.SIGNOFF_CORNERS}, spice.workers(args.j))
    out = {"run": "python studies/readout/output_ratio.py", "corners": {}}
    for c in kit.SIGNOFF_CORNERS:
        r = got[c]
        out["corners"][c] = {"ratio_min": float(r.min()), "ratio_max": float(r.max()), "ratio_mean": float(r.mean())}
        print(f"{c:9} IOUT / (bo I(input)) {r.min():.4f} .. {r.max():.4f}, mean {r.mean():.4f}")
    RESULTS.mkdir(exist_ok=True)
    (RESULTS / "output_ratio.json").write_text(json.dumps(out, indent=1) + "\n")


if __name__ == "__main__":
    main()
