"""Pelgrom coefficients of nfet_01v8 and pfet_01v8 from fixed-seed Monte Carlo of device pairs.

python -m sprygm.mismatch [--out build/tables] [--runs build/mismatch] [-j WORKERS]
"""
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import kit, spice

ROOT = Path(__file__).resolve().parent.parent
FILE = "pelgrom.toml"

SECTION = "tt_mm"
TEMP = 27
SIZES_UM = (1, 2, 4, 8)
PAIRS = 200
SEEDS = {"nfet": 1301, "pfet": 1302}

# the full supply, because the pfet's |Vt| is 0.95 to 1.06 V and 1.2 V would leave it in moderate
# inversion (gm/ID near 10 /V). At 1.8 V both devices are in strong inversion and past VDSAT.
VGS = 1.8
VDS = 1.8

QUANTITIES = ("vth", "id", "gm")
DEVICE_KEYS = ("device", "seed", "w_um", "l_um", "sigma_dvt_mv", "sigma_dbeta_pct",
               "pair_avt_mv_um", "pair_abeta_pct_um", "avt_mv_um", "abeta_pct_um")
AREA_KEYS = ("w_um", "l_um", "sigma_dvt_mv", "sigma_dbeta_pct")


class MismatchError(ValueError):
    """Mismatch data is missing, garbled, or cannot give a coefficient."""


def kit_avt(kind: str) -> float:
    """The kit's own per-device Vt matching constant in mV um (sw_mm_vth0_<device>)."""
    path = kit.pdk_root() / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    if not path.is_file():
        raise MismatchError(f"kit file missing: {path}")
    name = f"sw_mm_vth0_{kit.device(kind)}"
    found = re.findall(rf"^\+?\s*{name}\s*=\s*({spice.NUMBER})\s*(?:;.*)?$", path.read_text(), re.M)
    if len(found) != 1:
        raise MismatchError(f"{path} sets {name} {len(found)} times, not once")
    return 1e3 * float(found[0])


def pair_sigmas(vth, current, gm):
    """(sigma of dVt in V, sigma of dbeta/beta) over pairs; each input is an array (pairs, 2).

    dbeta/beta = dID/ID + (gm/ID) dVt with ID and gm the pair's mean; sigma is the sample
    standard deviation (ddof = 1).
    """
    vth, current, gm = (np.asarray(a, dtype=float) for a in (vth, current, gm))
    for a in (vth, current, gm):
        if a.ndim != 2 or a.shape[1] != 2 or a.shape != vth.shape or len(a) < 2:
            raise MismatchError(f"pair arrays must share a shape (pairs >= 2, 2), got {a.shape}")
        if not np.all(np.isfinite(a)):
            raise MismatchError("a pair value is not finite")
    if np.any(current <= 0) or np.any(gm <= 0):
        raise MismatchError("drain current and gm must be positive")
    dvt = vth[:, 0] - vth[:, 1]
    mean_id, mean_gm = current.mean(axis=1), gm.mean(axis=1)
    dbeta = (current[:, 0] - current[:, 1]) / mean_id + mean_gm / mean_id * dvt
    return float(np.std(dvt, ddof=1)), float(np.std(dbeta, ddof=1))


def fit(areas, sigmas) -> float:
    """A of sigma = A / sqrt(area), least squares through the origin over the areas."""
    areas, sigmas = np.asarray(areas, dtype=float), np.asarray(sigmas, dtype=float)
    if areas.ndim != 1 or areas.shape != sigmas.shape or len(areas) == 0:
        raise MismatchError(f"areas {areas.shape} and sigmas {sigmas.shape} must be equal 1-d lists")
    if not (np.all(np.isfinite(areas)) and np.all(np.isfinite(sigmas))):
        raise MismatchError("an area or sigma is not finite")
    if np.any(areas <= 0) or np.any(sigmas < 0):
        raise MismatchError("areas must be positive and sigmas not negative")
    x = 1 / np.sqrt(areas)
    return float(np.sum(x * sigmas) / np.sum(x * x))


def probe(kind, size, pair, side, quantity):
    return f"@m.xm{size}_{pair}_{side}.m{kit.device(kind)}[{quantity}]"


def instances(pairs):
    return [(size, pair, side) for size in SIZES_UM for pair in range(pairs) for side in "ab"]


def deck(kind: str, pairs: int = PAIRS) -> str:
    """Every pair of every size in one deck, gates and drains shared, sources and bodies at 0."""
    sign = 1 if kind == "nfet" else -1
    device = kit.device(kind)
    lines = [f"* pelgrom pairs of {device}, {pairs} per size, {SECTION} {TEMP} C",
             spice.lib_line(SECTION),
             f".options seed={SEEDS[kind]}",
             f".temp {TEMP}"]
    lines += [f"XM{size}_{pair}_{side} d g 0 0 {device} W={size} L={size} nf=1"
              for size, pair, side in instances(pairs)]
    lines += [f"Vd d 0 {sign * VDS:g}", f"Vg g 0 {sign * VGS:g}", ".control", "op"]
    lines += [f"print {probe(kind, *name, q)}" for name in instances(pairs) for q in QUANTITIES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(kind: str, folder: Path, pairs: int = PAIRS) -> dict:
    """{size: {quantity: array (pairs, 2)}} from one ngspice run; a pfet's values as magnitudes."""
    log = spice.run(deck(kind, pairs), folder, kind)
    wanted = dict.fromkeys(probe(kind, *name, q) for name in instances(pairs) for q in QUANTITIES)
    values = spice.printed(log, wanted)
    return {size: {q: np.abs([[values[probe(kind, size, pair, side, q)] for side in "ab"]
                              for pair in range(pairs)]) for q in QUANTITIES}
            for size in SIZES_UM}


def coefficients(kind: str, data: dict) -> dict:
    """One device's record: per-size sigmas and the fitted pair and per-device constants."""
    sigmas = [pair_sigmas(data[size]["vth"], data[size]["id"], data[size]["gm"]) for size in SIZES_UM]
    areas = [size * size for size in SIZES_UM]
    dvt = [1e3 * s[0] for s in sigmas]
    dbeta = [1e2 * s[1] for s in sigmas]
    pair_avt, pair_abeta = fit(areas, dvt), fit(areas, dbeta)
    return {"device": kit.device(kind), "seed": SEEDS[kind],
            "w_um": [float(s) for s in SIZES_UM], "l_um": [float(s) for s in SIZES_UM],
            "sigma_dvt_mv": dvt, "sigma_dbeta_pct": dbeta,
            "pair_avt_mv_um": pair_avt, "pair_abeta_pct_um": pair_abeta,
            "avt_mv_um": pair_avt / math.sqrt(2), "abeta_pct_um": pair_abeta / math.sqrt(2)}


def toml_value(value) -> str:
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(v) for v in value) + "]"
    if isinstance(value, int):
        return str(value)
    return repr(float(f"{value:.5g}"))


def write(records: dict, path: Path, pairs: int) -> Path:
    seeds = ", ".join(f"{kind} {SEEDS[kind]}" for kind in records)
    lines = [f"# generated by sprygm.mismatch from {kit.model_lib()} section {SECTION} at {TEMP} C, "
             f"seeds {seeds}, |VGS| = {VGS:g} V, |VDS| = {VDS:g} V, {pairs} pairs per size; do not edit",
             f'section = "{SECTION}"', f"temp = {TEMP}", f"vgs = {VGS:g}", f"vds = {VDS:g}",
             f"pairs = {pairs}"]
    for kind, record in records.items():
        lines += ["", f"[{kind}]"] + [f"{key} = {toml_value(record[key])}" for key in DEVICE_KEYS]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def load(path=ROOT / "build" / "tables" / FILE) -> dict:
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"pelgrom file missing: {path} (python -m sprygm.mismatch writes it)")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MismatchError(f"pelgrom file {path} cannot be read: {error}") from None
    for key in ("section", "temp", "vgs", "vds", "pairs", *kit.DEVICES):
        if key not in data:
            raise MismatchError(f"pelgrom file {path} has no {key}")
    for kind in kit.DEVICES:
        record = data[kind]
        if not isinstance(record, dict):
            raise MismatchError(f"pelgrom file {path}: {kind} is not a table")
        for key in DEVICE_KEYS:
            if key not in record:
                raise MismatchError(f"pelgrom file {path} has no {kind}.{key}")
        for key in DEVICE_KEYS[2:]:
            values = record[key] if key in AREA_KEYS else [record[key]]
            if not isinstance(values, list) or not all(
                    isinstance(v, (int, float)) and math.isfinite(v) for v in values):
                raise MismatchError(f"pelgrom file {path}: {kind}.{key} is not finite numbers")
            if key in AREA_KEYS and len(values) != len(record["w_um"]):
                raise MismatchError(f"pelgrom file {path}: {kind}.{key} has {len(values)} sizes")
    return data


def report(records: dict, pairs: int):
    print(f"{'device':8}{'W x L um':>10}{'sigma dVt mV':>14}{'sigma dbeta/beta %':>20}{'pairs':>7}")
    for kind, record in records.items():
        for w, l, dvt, dbeta in zip(*(record[key] for key in AREA_KEYS)):
            print(f"{kind:8}{f'{w:g} x {l:g}':>10}{dvt:14.3f}{dbeta:20.4f}{pairs:7d}")
    for kind, record in records.items():
        print(f"{kind}: A_VT = {record['avt_mv_um']:.3f} mV um, A_beta = {record['abeta_pct_um']:.4f} % um "
              f"per device (pair {record['pair_avt_mv_um']:.3f} mV um, {record['pair_abeta_pct_um']:.4f} % um)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sprygm.mismatch")
    parser.add_argument("-j", "--workers", type=int, default=None)
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--runs", default=str(ROOT / "build" / "mismatch"))
    args = parser.parse_args(argv)
    runs = Path(args.runs)

    jobs = {kind: (lambda k=kind: coefficients(k, simulate(k, runs / k))) for kind in kit.DEVICES}
    try:
        results = spice.run_all(jobs, min(len(jobs), spice.workers(args.workers)))
        records = {kind: results[kind] for kind in kit.DEVICES}
        path = write(records, Path(args.out) / FILE, PAIRS)
    except (spice.SpiceError, kit.KitError, MismatchError) as error:
        print(f"mismatch: FAIL: {error}", file=sys.stderr)
        return 1

    report(records, PAIRS)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
