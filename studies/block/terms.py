"""Output sigma of the block at the sigma point (Iin = 0, Io = 1.25 uA, tt), term by term (Pelgrom).

python studies/block/terms.py [-j 3] [--check 40]
Each kit device of cells/qsmult.spice and its drawn groups has its threshold stepped by 1 mV (delvto)
and its beta by 1 % (the instance's m), on the mc bench's circuit. Writes studies/block/results/terms.json.
"""
import argparse
import csv
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sprygm import fit, kit, mismatch, netlist, sizing, spice  # noqa: E402
from sprygm.area import AreaError, flatten, parse_cells  # noqa: E402
from sprygm.terms import TermsError, bench_circuit, kit_factor, kit_nfet_line, kit_sigma_vt, quadrature  # noqa: E402,F401

RUNS = ROOT / "build" / "block" / "terms"
RESULTS = Path(__file__).resolve().parent / "results"
BENCH = ROOT / "benches" / "mc.sp"
TOP = "qsmult"
INSTANCE = "xdut"
STEP_COLUMNS = ("path", "group", "label", "device", "kind", "w_um", "l_um", "mult", "area_um2", "id_ua", "gm_id",
                "slope_vt_ua_v", "slope_beta_ua", "sigma_vt_mv", "sigma_beta_pct", "kit_sigma_vt_mv",
                "out_vt_ua", "out_beta_ua", "out_ua", "out_kit_ua")
STEP_V = 1e-3
BETA_STEP = 0.01
LARGEST = 10
INPUTS = ("cells", "design", "benches", "sprygm")

def pelgrom_constants(path=None) -> dict:
    """{kind: {"avt_mv_um", "abeta_pct_um"}} from the Pelgrom file; a constant that is not positive fails."""
    data = mismatch.load(path) if path is not None else mismatch.load()
    out = {}
    for kind in kit.DEVICES:
        out[kind] = {key: data[kind][key] for key in ("avt_mv_um", "abeta_pct_um")}
        if not all(value > 0 for value in out[kind].values()):
            raise TermsError(f"the Pelgrom file's {kind} constants must be positive: {out[kind]}")
    return out


def pelgrom_sigmas(device: dict, pelgrom: dict) -> tuple:
    """(sigma Vt in V, sigma dbeta/beta) of one kit device from the fitted Pelgrom constants."""
    record = pelgrom[device["kind"]]
    root = math.sqrt(device["area_um2"])
    return record["avt_mv_um"] * 1e-3 / root, record["abeta_pct_um"] * 1e-2 / root


def grouped(pairs) -> dict:
    """{key: quadrature sum of its values} from (key, value) pairs, greatest first."""
    sums = {}
    for key, value in pairs:
        sums.setdefault(key, []).append(value)
    if not sums:
        raise TermsError("nothing to group")
    totals = {key: quadrature(values) for key, values in sums.items()}
    return dict(sorted(totals.items(), key=lambda kv: (-kv[1], kv[0])))


def largest(terms: dict, count: int = LARGEST) -> list:
    """The `count` greatest (name, value) of `terms`, greatest first, names breaking ties."""
    if count < 1:
        raise TermsError("count must be 1 or more")
    if not terms:
        raise TermsError("no terms to pick from")
    if not all(math.isfinite(v) for v in terms.values()):
        raise TermsError("a term is not finite")
    return sorted(terms.items(), key=lambda kv: (-kv[1], kv[0]))[:count]


def header(title: str, section: str, seed=None) -> list:
    lines = [f"* {title}", spice.lib_line(section)] + ([f".options seed={seed}"] if seed is not None else [])
    lines += [".temp 27", f".param vdd={kit.VDD:g}"]
    return lines + [f".include {cell}.spice" for cell in sizing.LOOP_GROUPS + (TOP,)]


def step_deck(title: str, circuit: list, devices: list) -> str:
    """The nominal point, then each device's 1 mV threshold step and 1 % beta step, one op each."""
    live = fit.live_expression(f"{INSTANCE}.")
    lines = header(title, "tt") + circuit + [".control", "set numdgt=12", "op", "let s0 = i(vout)", "print s0",
                                             f"let live0 = {live}", "print live0"]
    for d in devices:
        lines += [f"print @{d['model']}[id]", f"print @{d['model']}[gm]"]
    for k, d in enumerate(devices):
        lines += [f"alter {d['model']} delvto = {STEP_V:g}", "op", f"let v{k} = i(vout)", f"print v{k}",
                  f"let lv{k} = {live}", f"print lv{k}", f"alter {d['model']} delvto = 0",
                  f"alter {d['model']} m = {d['mult'] * (1 + BETA_STEP):.12g}", "op", f"let b{k} = i(vout)",
                  f"print b{k}", f"let lb{k} = {live}", f"print lb{k}", f"alter {d['model']} m = {d['mult']}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def check_deck(seed: int, circuit: list, devices: list) -> str:
    """One mismatch sample of the block as the mc bench runs it, with every device's drawn delvto."""
    lines = header(f"qsmult mismatch sample {seed} with its draws", "tt_mm", seed) + circuit
    lines += [".control", "set numdgt=12", "op", "let iout = i(vout)", "print iout",
              f"let live = {fit.live_expression(f'{INSTANCE}.')}", "print live"]
    lines += [f"print @{d['model']}[delvto]" for d in devices]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run_steps(rec: dict, folder: Path, circuit: list, devices: list) -> dict:
    netlist.write_block(rec, folder)
    log = spice.run(step_deck(f"qsmult threshold and beta steps, {folder.name}", circuit, devices), folder, "steps")
    names = ["s0", "live0"] + [f"{q}{k}" for k in range(len(devices)) for q in ("v", "lv", "b", "lb")]
    names += [f"@{d['model']}[{q}]" for d in devices for q in ("id", "gm")]
    got = spice.printed(log, names)
    lives = [got["live0"]] + [got[f"{q}{k}"] for k in range(len(devices)) for q in ("lv", "lb")]
    if fit.dead_points(lives):
        raise fit.FitError(f"{folder.name}: a step settled with the loop off")
    return {"s0": got["s0"], "rows": [
        {"slope_vt_ua_v": (got[f"v{k}"] - got["s0"]) * 1e6 / STEP_V,
         "slope_beta_ua": (got[f"b{k}"] - got["s0"]) * 1e6 / BETA_STEP,
         "id_ua": abs(got[f"@{d['model']}[id]"]) * 1e6,
         "gm_id": got[f"@{d['model']}[gm]"] / abs(got[f"@{d['model']}[id]"])} for k, d in enumerate(devices)]}


def run_check(rec: dict, folder: Path, seed: int, circuit: list, devices: list) -> dict:
    netlist.write_block(rec, folder)
    log = spice.run(check_deck(seed, circuit, devices), folder, "sample")
    got = spice.printed(log, ["iout", "live"] + [f"@{d['model']}[delvto]" for d in devices])
    if fit.dead_points([got["live"]]):
        raise fit.FitError(f"sample {seed} settled with the loop off")
    return {"iout_ua": got["iout"] * 1e6, "delvto_v": [got[f"@{d['model']}[delvto]"] for d in devices]}


def block_texts(rec: dict, folder: Path) -> list:
    """The block and its drawn groups as written into the run folder, which must equal cells/."""
    netlist.write_block(rec, folder)
    texts = []
    for cell in sizing.LOOP_GROUPS + (TOP,):
        text = (folder / f"{cell}.spice").read_text()
        committed = ROOT / "cells" / f"{cell}.spice"
        if not committed.is_file() or committed.read_text() != text:
            raise TermsError(f"cells/{cell}.spice differs from the sizing record's; run make netlist")
        texts.append(text)
    return texts


def git(*words) -> str:
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python studies/block/terms.py")
    parser.add_argument("-j", type=int, default=3)
    parser.add_argument("--check", type=int, default=40, help="mismatch samples whose draws are read back")
    args = parser.parse_args(argv)
    if args.check < 2:
        sys.exit("block terms: FAIL: the read-back needs two samples or more")
    command = " ".join(["python studies/block/terms.py"] + (sys.argv[1:] if argv is None else argv))
    try:
        rec = sizing.load()
        pelgrom = pelgrom_constants()
        kit_avt = {kind: mismatch.kit_avt(kind) for kind in kit.DEVICES}
        kit_nfet_line()
        devices = flatten(parse_cells(block_texts(rec, RUNS / "netlist")), TOP, INSTANCE)
        circuit = bench_circuit(BENCH.read_text())
        mc300 = json.loads((RESULTS / "mc300.json").read_text())
        signoff_values = mc300["iout_300_ua"]
        mc300 = mc300["samples_300"]
        parts = [devices[k::args.j] for k in range(args.j)]
        jobs = {f"part{k}": (lambda k=k: run_steps(rec, RUNS / f"part{k}", circuit, parts[k])) for k in range(args.j)}
        for seed in range(1, args.check + 1):
            jobs[seed] = lambda seed=seed: run_check(rec, RUNS / f"sample{seed}", seed, circuit, devices)
        got = spice.run_all(jobs, args.j)
    except (sizing.SizingError, mismatch.MismatchError, kit.KitError, spice.SpiceError, fit.FitError,
            AreaError, TermsError, OSError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"block terms: FAIL: {error}")

    # per kit device
    nominal = {got[f"part{k}"]["s0"] for k in range(args.j)}
    if max(nominal) - min(nominal) > 1e-15:
        raise SystemExit("block terms: FAIL: the step decks disagree on the nominal point")
    rows = []
    for k in range(args.j):
        for d, r in zip(parts[k], got[f"part{k}"]["rows"]):
            sigma_vt, sigma_beta = pelgrom_sigmas(d, pelgrom)
            sigma_kit = kit_sigma_vt(d, kit_avt)
            rows.append({**d, **r, "sigma_vt_mv": sigma_vt * 1e3, "sigma_beta_pct": sigma_beta * 1e2,
                         "kit_sigma_vt_mv": sigma_kit * 1e3,
                         "out_vt_ua": abs(r["slope_vt_ua_v"]) * sigma_vt,
                         "out_beta_ua": abs(r["slope_beta_ua"]) * sigma_beta,
                         "out_kit_ua": abs(r["slope_vt_ua_v"]) * sigma_kit})
    for r in rows:
        r["out_ua"] = math.hypot(r["out_vt_ua"], r["out_beta_ua"])
    order = {d["path"]: k for k, d in enumerate(devices)}
    rows.sort(key=lambda r: order[r["path"]])

    # groups and devices
    def by(key, value="out_ua"):
        return grouped((key(r), r[value]) for r in rows)

    subcircuits = by(lambda r: r["subcircuit"])
    groups = by(lambda r: r["group"])
    labels = by(lambda r: f"{r['group']}: {r['label']}")
    kit_groups = by(lambda r: r["group"], "out_kit_ua")
    per_device = {}
    for r in rows:
        d = per_device.setdefault(f"{r['group']}/{r['device']}", {
            "device": r["device"], "group": r["group"], "label": r["label"], "kind": r["kind"],
            "area_um2": 0.0, "kit_devices": 0, "slope_vt_sum_ua_v": 0.0, "gm_id": r["gm_id"],
            "id_ua": r["id_ua"], "parts": [], "kit_parts": []})
        d["area_um2"] += r["area_um2"]
        d["kit_devices"] += 1
        d["slope_vt_sum_ua_v"] += r["slope_vt_ua_v"]
        d["parts"].append(r["out_ua"])
        d["kit_parts"].append(r["out_kit_ua"])
    for d in per_device.values():
        d["out_ua"] = quadrature(d.pop("parts"))
        d["out_kit_ua"] = quadrature(d.pop("kit_parts"))
    top = largest({key: d["out_ua"] for key, d in per_device.items()})
    totals = {"pelgrom_vt_ua": quadrature(r["out_vt_ua"] for r in rows),
              "pelgrom_beta_ua": quadrature(r["out_beta_ua"] for r in rows),
              "pelgrom_ua": quadrature(r["out_ua"] for r in rows),
              "kit_vt_ua": quadrature(r["out_kit_ua"] for r in rows)}

    # read-back of the kit's own draws
    s0 = next(iter(nominal)) * 1e6
    slopes = np.array([r["slope_vt_ua_v"] for r in rows])
    kit_sigma = np.array([r["kit_sigma_vt_mv"] * 1e-3 for r in rows])
    actual = np.array([got[s]["iout_ua"] for s in range(1, args.check + 1)])
    draws = np.array([got[s]["delvto_v"] for s in range(1, args.check + 1)])
    predicted = s0 + draws @ slopes
    residual = actual - predicted
    z = draws / kit_sigma
    kinds = np.array([r["kind"] for r in rows])
    same = [abs(a - b) < 1e-9 for a, b in zip(actual, signoff_values)]
    check = {"samples": args.check, "seeds": [1, args.check],
             "same_as_signoff_samples": int(sum(same)),
             "sigma_actual_ua": float(np.std(actual, ddof=1)), "sigma_predicted_ua": float(np.std(predicted, ddof=1)),
             "sigma_residual_ua": float(np.std(residual, ddof=1)), "mean_residual_ua": float(np.mean(residual)),
             "largest_residual_ua": float(np.max(np.abs(residual))),
             "correlation": float(np.corrcoef(actual, predicted)[0, 1]),
             "draw_over_kit_sigma_std": {kind: float(np.std(z[:, kinds == kind])) for kind in kit.DEVICES},
             "draw_over_kit_sigma_mean": {kind: float(np.mean(z[:, kinds == kind])) for kind in kit.DEVICES},
             "draws": {kind: int(z[:, kinds == kind].size) for kind in kit.DEVICES}}

    mc_sigma = mc300["sigma_ua"]
    low, high = mc300["sigma_95_ua"]
    comparison = {"mc300_sigma_ua": mc_sigma, "mc300_sigma_95_ua": [low, high],
                  "pelgrom_over_mc": totals["pelgrom_ua"] / mc_sigma, "kit_over_mc": totals["kit_vt_ua"] / mc_sigma,
                  "pelgrom_over_mc_95": [totals["pelgrom_ua"] / high, totals["pelgrom_ua"] / low],
                  "pelgrom_over_kit": totals["pelgrom_ua"] / totals["kit_vt_ua"]}
    dirty = git("status", "--porcelain", "--", *INPUTS)
    blobs = {f"cells/{cell}.spice": git("hash-object", f"cells/{cell}.spice") for cell in sizing.LOOP_GROUPS + (TOP,)}
    blobs["benches/mc.sp"] = git("hash-object", "benches/mc.sp")
    result = {"run": command, "commit": git("rev-parse", "--short", "HEAD"), "inputs_clean": not dirty,
              "blobs": blobs,
              "point": {"corner": "tt", "iin_ua": 0.0, "io_ua": 1.25, "bench": "benches/mc.sp"},
              "nominal_iout_ua": s0, "step_mv": STEP_V * 1e3, "beta_step": BETA_STEP,
              "pelgrom": pelgrom, "pelgrom_file": "build/tables/pelgrom.toml",
              "kit_avt_mv_um": kit_avt, "kit_devices": len(rows), "totals": totals, "comparison": comparison,
              "subcircuits_ua": subcircuits, "groups_ua": groups, "groups_kit_ua": kit_groups, "labels_ua": labels,
              "largest_devices": [{"key": key, **per_device[key]} for key, _ in top],
              "devices": dict(sorted(per_device.items(), key=lambda kv: (-kv[1]["out_ua"], kv[0]))),
              "check": check, "steps_file": "studies/block/results/terms_steps.csv"}
    RESULTS.mkdir(exist_ok=True)
    path = RESULTS / "terms.json"
    path.write_text(json.dumps(result, indent=1) + "\n")
    with open(RESULTS / "terms_steps.csv", "w", newline="") as handle:
        handle.write(f"# {command} at {result['commit']}, one row per kit device, see terms.json\n")
        table = csv.writer(handle)
        table.writerow(STEP_COLUMNS)
        for r in rows:
            table.writerow([f"{r[key]:.6g}" if isinstance(r[key], float) else r[key] for key in STEP_COLUMNS])

    for name, value in groups.items():
        print(f"{name:20} {value:.4f} uA (kit {kit_groups[name]:.4f})")
    for key, value in top:
        d = per_device[key]
        print(f"  {d['device']:7} {d['group']:18} {d['area_um2']:8.1f} um2  gm/ID {d['gm_id']:5.1f}  {value:.4f} uA")
    print(f"Pelgrom {totals['pelgrom_ua']:.4f} uA (Vt {totals['pelgrom_vt_ua']:.4f}, beta {totals['pelgrom_beta_ua']:.4f}), "
          f"kit's own sigmas {totals['kit_vt_ua']:.4f} uA, 300 samples {mc_sigma:.4f} uA: "
          f"ratio {comparison['pelgrom_over_mc']:.3f}")
    print(f"read-back of {args.check} samples: sigma {check['sigma_actual_ua']:.4f} uA, linear prediction "
          f"{check['sigma_predicted_ua']:.4f} uA, residual {check['sigma_residual_ua']:.5f} uA, "
          f"draws / kit sigma {check['draw_over_kit_sigma_std']['nfet']:.3f} (nfet), "
          f"{check['draw_over_kit_sigma_std']['pfet']:.3f} (pfet)")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
