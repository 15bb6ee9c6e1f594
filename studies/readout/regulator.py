"""The regulator's length against the margins it leaves: MOR (gate on T) at 0.5/1, 0.5/2 and 0.5/5 um,
with the least margin of MOR, of PRO and of the output mirror's input device over the grid at nine
corners (sprygm.margins).

python studies/readout/regulator.py [-j N]
Writes studies/readout/results/regulator.json.
"""
import argparse
import copy
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sprygm import kit, margins, sizing, spice  # noqa: E402

RUNS = ROOT / "build" / "readout" / "regulator"
RESULTS = Path(__file__).resolve().parent / "results"
LENGTHS = (1.0, 2.0, 5.0)
WATCH = {"MOR": ".xg.xsq.xreg.xmor", "PRO": ".xg.xsq.xread.xpro", "input device": ".xpo0"}


def main(argv=None):
    p = argparse.ArgumentParser()
    p.add_argument("-j", type=int)
    args = p.parse_args(argv)
    rec = sizing.load()
    jobs = {}
    for length in LENGTHS:
        r = copy.deepcopy(rec)
        r["qsq_reg"]["l_um"] = length
        for c in kit.SIGNOFF_CORNERS:
            jobs[(length, c)] = (lambda r=r, c=c, length=length: margins.sweep(r, c, RUNS / f"l{length:g}_{c}"))
    got = spice.run_all(jobs, spice.workers(args.j))
    out = {"run": "python studies/readout/regulator.py", "least_margin_v": {}}
    for length in LENGTHS:
        row = {}
        for name, prefix in WATCH.items():
            worst = min((v, c) for (l, c), r in got.items() if l == length for path, v in r.items() if path.startswith(prefix))
            row[name] = {"margin_v": worst[0], "corner": worst[1]}
        out["least_margin_v"][f"0.5/{length:g}"] = row
        print(f"MOR 0.5/{length:g} um: " + ", ".join(f"{n} {v['margin_v']:+.3f} V ({v['corner']})" for n, v in row.items()))
    RESULTS.mkdir(exist_ok=True)
    (RESULTS / "regulator.json").write_text(json.dumps(out, indent=1) + "\n")


if __name__ == "__main__":
    main()
