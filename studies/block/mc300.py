"""The block's output sigma at the sigma point from signoff's mc bench: 300 samples, and the row's own 40.

python studies/block/mc300.py [-j 3]
Writes studies/block/results/mc300.json.
"""
import argparse
import csv
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy import stats

ROOT = Path(__file__).resolve().parents[2]
RESULTS = Path(__file__).resolve().parent / "results"
CONFIG = "signoff/qsmult.toml"
LIMIT_UA = 0.15556
TARGET_UA = 0.13
ROW_SAMPLES = 40
SAMPLES = 300
FORTY_OUT = "build/block/mc40"
BLOBS = ("cells/qsmult.spice", "cells/qsq_loop.spice", "cells/qsq_bias.spice", "cells/qsq_read.spice",
         "cells/qsq_reg.spice", "benches/mc.sp")
VALUE = re.compile(r"^iout_ua = (\S+)$", re.M)


class McError(RuntimeError):
    """A signoff run is missing, incomplete or cannot be read."""


def command(samples, workers, out=None):
    words = ["signoff", "sim", CONFIG, "mc", "--schematic"]
    words += ["--samples", str(samples)] if samples != ROW_SAMPLES else []
    return words + ["-j", str(workers)] + (["--out", out] if out else [])


def sample_value(log: str) -> float:
    """IOUT in uA from one run's log, printed exactly once."""
    found = VALUE.findall(log)
    if len(found) != 1:
        raise McError(f"the log prints iout_ua {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise McError(f"iout_ua = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise McError(f"iout_ua = {found[0]} is not finite")
    return value


def read_samples(folder: Path, count: int, corner: str = "tt") -> list:
    """The samples 1..count of a signoff mc run at `corner`, in seed order; any other count fails."""
    runs = Path(folder) / "spec" / "mc"
    found = sorted(runs.glob(f"{corner}_sample_*")) if runs.is_dir() else []
    if len(found) != count:
        raise McError(f"{runs} holds {len(found)} samples at {corner}, not {count}")
    values = []
    for seed in range(1, count + 1):
        log = runs / f"{corner}_sample_{seed}" / "run.log"
        if not log.is_file():
            raise McError(f"no log of sample {seed}: {log}")
        values.append(sample_value(log.read_text()))
    return values


def signoff_sigma(folder: Path) -> float:
    """The sigma row's figure as signoff wrote it in spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise McError(f"signoff wrote no {path}")
    rows = [row for row in csv.DictReader(path.open()) if row.get("row") == "sigma"]
    if len(rows) != 1:
        raise McError(f"{path} holds {len(rows)} sigma rows, not one")
    return float(rows[0]["value"])


def sigma_interval(sigma: float, samples: int, confidence: float = 0.95) -> tuple:
    """Two-sided chi-square interval of a true sigma from a sample sigma of `samples` values."""
    if samples < 2 or not sigma > 0:
        raise McError("an interval needs two samples or more and a positive sigma")
    dof = samples - 1
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(dof / stats.chi2.ppf(1 - tail, dof)),
            sigma * math.sqrt(dof / stats.chi2.ppf(tail, dof)))


def chance_over(true_sigma: float, limit: float, samples: int) -> float:
    """Probability that a sample sigma of `samples` values from `true_sigma` reads above `limit`."""
    if samples < 2 or not true_sigma > 0 or not limit > 0:
        raise McError("a chance needs two samples or more, a positive sigma and a positive limit")
    dof = samples - 1
    return float(stats.chi2.sf(dof * (limit / true_sigma) ** 2, dof))


def summary(values: list) -> dict:
    values = np.asarray(values, dtype=float)
    sigma = float(np.std(values, ddof=1))
    low, high = sigma_interval(sigma, len(values))
    return {"samples": len(values), "seeds": [1, len(values)], "mean_ua": float(np.mean(values)),
            "sigma_ua": sigma, "sigma_95_ua": [low, high], "least_ua": float(values.min()),
            "greatest_ua": float(values.max())}


def run(words: list) -> float:
    start = time.monotonic()
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    print(done.stdout, end="")
    if done.returncode:
        raise McError(f"{' '.join(words)} exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    return seconds


def git(*words) -> str:
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python studies/block/mc300.py")
    parser.add_argument("-j", type=int, default=3)
    args = parser.parse_args(argv)
    runs = {SAMPLES: (command(SAMPLES, args.j), ROOT / "build" / "signoff" / "qsmult.sim.mc"),
            ROW_SAMPLES: (command(ROW_SAMPLES, args.j, FORTY_OUT), ROOT / FORTY_OUT)}
    try:
        out = {"run": "python studies/block/mc300.py " + " ".join(sys.argv[1:] if argv is None else argv),
               "commit": git("rev-parse", "--short", "HEAD"),
               "inputs_clean": not git("status", "--porcelain", "--", "cells", "benches", "signoff"),
               "blobs": {path: git("hash-object", path) for path in BLOBS}, "corner": "tt", "iin_ua": 0.0, "io_ua": 1.25, "bench": "benches/mc.sp",
               "limit_ua": LIMIT_UA, "target_ua": TARGET_UA}
        values = {}
        for count, (words, folder) in runs.items():
            seconds = run(words)
            values[count] = read_samples(folder, count)
            record = summary(values[count])
            if not math.isclose(record["sigma_ua"], signoff_sigma(folder), rel_tol=1e-9):
                raise McError(f"the {count} logs give sigma {record['sigma_ua']}, signoff wrote another")
            out[f"samples_{count}"] = {"command": " ".join(words), "seconds": round(seconds, 1), **record}
    except (McError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"mc300: FAIL: {error}")

    # the row's 40 seeds are the first 40 of the 300
    out["forty_are_first_of_300"] = values[ROW_SAMPLES] == values[SAMPLES][:ROW_SAMPLES]
    sigma = out[f"samples_{SAMPLES}"]["sigma_ua"]
    high = out[f"samples_{SAMPLES}"]["sigma_95_ua"][1]
    out["chance_40_over_limit"] = {"at_sigma": chance_over(sigma, LIMIT_UA, ROW_SAMPLES),
                                   "at_upper_95": chance_over(high, LIMIT_UA, ROW_SAMPLES),
                                   "at_target": chance_over(TARGET_UA, LIMIT_UA, ROW_SAMPLES)}
    out["iout_300_ua"] = values[SAMPLES]
    RESULTS.mkdir(exist_ok=True)
    path = RESULTS / "mc300.json"
    path.write_text(json.dumps(out, indent=1) + "\n")
    for count in (SAMPLES, ROW_SAMPLES):
        record = out[f"samples_{count}"]
        low, high = record["sigma_95_ua"]
        print(f"{count} samples: mean {record['mean_ua']:+.4f} uA, sigma {record['sigma_ua']:.4f} uA "
              f"(95 % {low:.4f} to {high:.4f}), {record['seconds']:.0f} s")
    print(f"chance that 40 samples read above {LIMIT_UA} uA: {out['chance_40_over_limit']['at_sigma']:.3g} "
          f"at the 300-sample sigma, {out['chance_40_over_limit']['at_upper_95']:.3g} at its upper bound")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
