"""The re-sized block's output sigma at the sigma point, 100 samples at tt and at the worst corner of
the Pelgrom estimate, beside that estimate (design/area.terms.toml).

python studies/area/mc100.py [-j 3] [--samples 100]
Writes studies/area/results/mc100.json.
"""
import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "studies" / "block"))

from mc300 import CONFIG, McError, git, read_samples, run, summary  # noqa: E402

RESULTS = Path(__file__).resolve().parent / "results"
TERMS = ROOT / "design" / "area.terms.toml"
BLOBS = ("cells/qsmult.spice", "cells/qsq_loop.spice", "cells/qsq_bias.spice", "cells/qsq_read.spice",
         "cells/qsq_reg.spice", "benches/mc.sp", "design/area.terms.toml")


def estimate(path: Path = TERMS) -> dict:
    """{corner: Pelgrom sigma in uA} of the term table, and the table's commit."""
    try:
        data = tomllib.loads(Path(path).read_text())
        return {"commit": data["commit"], "sigma_ua": {c: data["figure"]["sigma"]["total"][c] for c in data["corners"]}}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise McError(f"{path} cannot give the estimate: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python studies/area/mc100.py")
    parser.add_argument("-j", type=int, default=3)
    parser.add_argument("--samples", type=int, default=100)
    args = parser.parse_args(argv)
    try:
        pelgrom = estimate()
        worst = max(pelgrom["sigma_ua"], key=lambda c: (pelgrom["sigma_ua"][c], c))
        out = {"run": "python studies/area/mc100.py " + " ".join(sys.argv[1:] if argv is None else argv),
               "commit": git("rev-parse", "--short", "HEAD"),
               "inputs_clean": not git("status", "--porcelain", "--", "cells", "benches", "signoff", "design"),
               "blobs": {path: git("hash-object", path) for path in BLOBS},
               "iin_ua": 0.0, "io_ua": 1.25, "bench": "benches/mc.sp", "terms_commit": pelgrom["commit"],
               "corners": {}}
        for corner in dict.fromkeys(("tt", worst)):
            folder = f"build/area/mc_{corner}"
            words = ["signoff", "sim", CONFIG, "mc", "--schematic", "--corner", corner, "--samples",
                     str(args.samples), "-j", str(args.j), "--out", folder]
            seconds = run(words)
            record = summary(read_samples(ROOT / folder, args.samples, corner))
            low, high = record["sigma_95_ua"]
            out["corners"][corner] = {"command": " ".join(words), "seconds": round(seconds, 1), **record,
                                      "pelgrom_ua": pelgrom["sigma_ua"][corner],
                                      "pelgrom_inside_95": low <= pelgrom["sigma_ua"][corner] <= high}
    except (McError, OSError) as error:
        sys.exit(f"mc100: FAIL: {error}")
    RESULTS.mkdir(exist_ok=True)
    path = RESULTS / "mc100.json"
    path.write_text(json.dumps(out, indent=1) + "\n")
    for corner, r in out["corners"].items():
        low, high = r["sigma_95_ua"]
        print(f"{corner:8} {r['samples']} samples: sigma {r['sigma_ua']:.4f} uA (95 % {low:.4f} to {high:.4f}), "
              f"Pelgrom {r['pelgrom_ua']:.4f} uA, mean {r['mean_ua']:+.4f} uA, {r['seconds']:.0f} s")
    print(f"wrote {path}")
    if not all(math.isfinite(r["sigma_ua"]) for r in out["corners"].values()):
        sys.exit("mc100: FAIL: a sigma is not finite")


if __name__ == "__main__":
    main()
