"""The rival's figures: its benches at the nine signoff corners, the mismatch samples at tt, and the
locked rows of qsmult held against them.

python studies/rival/run.py [--sizing s1 s2 s3] [--samples 40] [-j 3]
Run folders go under build/rival/SIZING/; writes studies/rival/results/rival.json.
"""
import argparse
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import cell  # noqa: E402
from sprygm import kit, measure, spice  # noqa: E402

BENCHES = HERE / "benches"
RUNS = ROOT / "build" / "rival"
RESULTS = HERE / "results"
LIMITS = ROOT / "signoff" / "qsmult.limits.toml"
IO_POINTS = (0.0, 1.25, 2.5)
STEP_UA, LAW_STEP_UA = 0.5, 0.037
FIRST_SEED = 1
MOST_WORKERS = 3
# (Iin, Io) in uA; Iin = 0 leaves M1, M2 and the output mirror without current, so no margin
MARGIN_POINTS = ((0.5, 0.0), (5.0, 0.0), (0.5, 2.5), (5.0, 2.5))
NODES = ("t", "s", "x2", "x3", "od", "d3", "vc", "ls")

# locked rows that the study's benches give, and the figure that each is held to
ROWS = {"supply": "idd_ua", "fit": "fit_dev_pct", "coefficient": "k_ioiin", "pin_voltage": "vpin_max",
        "bandwidth": "bw_khz", "iin_term": "k_iin", "zero_terms": "k_zero_pct"}
TT_ROWS = ("sigma", "deadband")
NOT_RUN = {"area": "the cell is not drawn", "vamodel": "the cell has no behavioural model",
           "noise": "a stretch row the study leaves out", "psrr": "a stretch row the study leaves out"}


class StudyError(ValueError):
    """A run that gives no figure, or figures that cannot be judged."""


def deck(bench: str, corner: str, params=None, seed=None, library=None) -> str:
    """The bench with the kit's models, the corner's temperature and the cell, as signoff runs a
    bench; a seed and a library section (tt_mm) for a mismatch sample."""
    lines = bench.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise StudyError("the bench has no title line")
    if corner not in kit.SIGNOFF_CORNERS:
        raise StudyError(f"no signoff corner {corner!r}")
    process, temp = kit.SIGNOFF_CORNERS[corner]
    head = [spice.lib_line(library or process)]
    head += [f".options seed={seed}"] if seed is not None else []
    head += [f".temp {temp:g}", ".include rival.spice"]
    head += [f".param {name} = {value:g}" for name, value in (params or {}).items()]
    return "\n".join([lines[0]] + head + lines[1:]).replace("{vdd}", f"{kit.VDD:g}") + "\n"


def margins_bench(points=MARGIN_POINTS) -> str:
    """|VDS| - |VDSAT| of every device of the cell at each point, printed as mg_DEVICE_K, and the
    inner nodes' voltages as v_NODE_K."""
    lines = ["* rival saturation margins at the corners of the grid",
             "XDUT vdd 0 iin io ibias iout rival",
             "VDD vdd 0 {vdd}", "VSRC vsrc 0 {vdd}", "IIN vsrc iin 0", "IIO vsrc io 0",
             "IBIAS vsrc ibias 1u", "VOUT iout 0 0.9", ".control"]
    for k, (iin, io) in enumerate(points):
        lines += [f"alter IIN dc = {iin:g}u", f"alter IIO dc = {io:g}u", "op"]
        for _, name, kind, *_ in cell.DEVICES:
            probe = f"@m.xdut.x{name}.m{kit.device(kind)}"
            lines += [f"let mg_{name}_{k} = abs({probe}[vds]) - abs({probe}[vdsat])", f"print mg_{name}_{k}"]
        for node in NODES:
            lines += [f"let v_{node}_{k} = v(xdut.{node})", f"print v_{node}_{k}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def sample_sigma(values) -> float:
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size < 2 or not np.all(np.isfinite(v)):
        raise StudyError("a sigma needs two finite samples or more")
    return float(np.std(v, ddof=1))


def judge(spec: dict, values: dict) -> dict:
    """The worst of `values` {label: figure} at each bound of a locked row, its margin, and whether
    the row is met (a figure on its bound meets it)."""
    if not values:
        raise StudyError(f"{spec.get('name', 'a row')}: no figures to judge")
    bad = [label for label, v in values.items() if not isinstance(v, (int, float)) or not math.isfinite(v)]
    if bad:
        raise StudyError(f"{spec.get('name', 'a row')}: figure at {bad[0]} is not a finite number")
    ends = []
    if "max" in spec:
        label = max(values, key=values.get)
        ends.append({"bound": "max", "limit": spec["max"], "at": label, "value": values[label],
                     "margin": spec["max"] - values[label]})
    if "min" in spec:
        label = min(values, key=values.get)
        ends.append({"bound": "min", "limit": spec["min"], "at": label, "value": values[label],
                     "margin": values[label] - spec["min"]})
    if not ends:
        raise StudyError(f"{spec.get('name', 'a row')} has no limit")
    return {"row": spec["name"], "stretch": bool(spec.get("stretch", False)), "ends": ends,
            "meets": all(e["margin"] >= 0 for e in ends)}


def locked_rows(path=LIMITS) -> dict:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"the locked limits cannot be read: {error}") from None
    specs = {s["name"]: s for s in data.get("spec", [])}
    missing = [name for name in list(ROWS) + list(TT_ROWS) if name not in specs]
    if missing:
        raise StudyError(f"{path} holds no row {missing[0]}")
    return specs


def rows(corners: dict, mismatch: dict, specs: dict) -> list:
    """Every row the study measures, judged over the nine corners (sigma and dead band at tt, met
    only with as many samples as the row names)."""
    out = [judge(specs[name], {c: corners[c][figure] for c in corners}) for name, figure in ROWS.items()]
    sampled = {"sigma": {"tt": mismatch["sigma_ua"]},
               "deadband": {f"seed {s}": r for s, r in zip(mismatch["seeds"], mismatch["step_ratio"])}}
    for name, values in sampled.items():
        result = judge(specs[name], values)
        result["samples"] = len(mismatch["seeds"])
        if result["samples"] < specs[name].get("samples", 0):
            result["meets"] = False
            result["short"] = f"{result['samples']} samples, the row asks for {specs[name]['samples']}"
        out.append(result)
    return out


def nominal_step(iin, io, iout) -> float:
    """The dead band's step ratio read off the DC grid: IOUT at Iin = 0.5 uA less IOUT at Iin = 0,
    both at Io = 0, over the law's 0.037 uA. Currents in A."""
    iin, io, iout = (np.asarray(v, dtype=float) for v in (iin, io, iout))
    values = []
    for want in (0.0, STEP_UA * 1e-6):
        found = np.flatnonzero((np.abs(iin - want) < 1e-12) & (np.abs(io) < 1e-12))
        if found.size != 1:
            raise StudyError(f"the grid holds {found.size} points at Iin = {want * 1e6:g} uA, Io = 0, not one")
        values.append(iout[found[0]])
    if not all(math.isfinite(v) for v in values):
        raise StudyError("the grid's output at Io = 0 is not finite")
    return float((values[1] - values[0]) / (LAW_STEP_UA * 1e-6))


def corner_figures(dc: dict, supply: float, bandwidths: dict) -> dict:
    figures = dict(dc)
    figures["idd_ua"] = supply
    figures["bw_by_io_khz"] = {f"{io:g}": bw for io, bw in bandwidths.items()}
    figures["bw_khz"] = min(bandwidths.values())
    figures["bw_io_ua"] = min(bandwidths, key=bandwidths.get)
    return figures


# runs

def one_run(sizing: str, folder: Path, bench: str, corner: str, outputs=(), **options) -> str:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell.write(sizing, folder)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    return spice.run(deck(bench, corner, **options), folder, folder.name)


def jobs_of(sizing: str, samples: int) -> dict:
    """{name: run} of every bench run of one sizing; each run returns its figures."""
    root = RUNS / sizing
    text = {name: (BENCHES / f"{name}.sp").read_text() for name in ("dcgrid", "supply", "ac", "mc", "deadband")}
    text["margins"] = margins_bench()
    margin_names = [f"{kind}_{name}_{k}" for kind, names in (("mg", [d[1] for d in cell.DEVICES]), ("v", NODES))
                    for name in names for k in range(len(MARGIN_POINTS))]

    def dcgrid(corner):
        folder = root / f"dcgrid_{corner}"
        one_run(sizing, folder, text["dcgrid"], corner, ("dcgrid.txt",))
        iin, io, iout, pins = measure.read_grid(folder / "dcgrid.txt")
        return dict(measure.dcgrid_figures(iin, io, iout, pins), step_ratio_nominal=nominal_step(iin, io, iout))

    def ac(corner, io):
        folder = root / f"ac_{corner}_io{io:g}"
        one_run(sizing, folder, text["ac"], corner, ("ac.txt",), params={"io_ua": io})
        return measure.bandwidth(folder / "ac.txt") / 1e3

    def printed(bench, folder, names, corner="tt", **options):
        return spice.printed(one_run(sizing, root / folder, text[bench], corner, **options), names)

    jobs = {}
    for c in kit.SIGNOFF_CORNERS:
        jobs[f"{sizing}/dcgrid/{c}"] = lambda c=c: dcgrid(c)
        jobs[f"{sizing}/supply/{c}"] = lambda c=c: printed("supply", f"supply_{c}", ["idd_ua"], c)["idd_ua"]
        for io in IO_POINTS:
            jobs[f"{sizing}/ac/{c}/{io:g}"] = lambda c=c, io=io: ac(c, io)
        jobs[f"{sizing}/margins/{c}"] = lambda c=c: printed("margins", f"margins_{c}", margin_names, c)
    for s in range(FIRST_SEED, FIRST_SEED + samples):
        jobs[f"{sizing}/mc/{s}"] = lambda s=s: printed("mc", f"mc_seed{s}", ["iout_ua", "iout_fs_ua"],
                                                       seed=s, library="tt_mm")
        jobs[f"{sizing}/deadband/{s}"] = lambda s=s: printed("deadband", f"deadband_seed{s}", ["step_ratio"],
                                                             seed=s, library="tt_mm")["step_ratio"]
    return jobs


def least_margins(printed: dict) -> dict:
    """The least margin of each device over the points (mg_DEVICE_K), the least of all, and each
    node's range (v_NODE_K)."""
    per_device, nodes = {}, {}
    for key, value in printed.items():
        kind, name, _ = key.split("_")
        if kind == "mg":
            per_device[name] = min(value, per_device.get(name, math.inf))
        elif kind == "v":
            low, high = nodes.get(name, (math.inf, -math.inf))
            nodes[name] = (min(low, value), max(high, value))
    if not per_device:
        raise StudyError("no margins printed")
    device = min(per_device, key=per_device.get)
    return {"least_v": per_device[device], "device": device, "by_device_v": per_device,
            "node_range_v": {name: list(span) for name, span in nodes.items()}}


def collect(sizing: str, got: dict, samples: int, specs: dict) -> dict:
    corners = {}
    for c in kit.SIGNOFF_CORNERS:
        corners[c] = corner_figures(got[f"{sizing}/dcgrid/{c}"], got[f"{sizing}/supply/{c}"],
                                    {io: got[f"{sizing}/ac/{c}/{io:g}"] for io in IO_POINTS})
        corners[c]["margins"] = least_margins(got[f"{sizing}/margins/{c}"])
    seeds = list(range(FIRST_SEED, FIRST_SEED + samples))
    sample = [got[f"{sizing}/mc/{s}"] for s in seeds]
    steps = [got[f"{sizing}/deadband/{s}"] for s in seeds]
    at_zero = [v["iout_ua"] for v in sample]
    at_full = [v["iout_fs_ua"] for v in sample]
    mismatch = {"library": "tt_mm", "seeds": seeds, "iin_ua": 0.0, "io_ua": 1.25,
                "iout_ua": at_zero, "mean_ua": float(np.mean(at_zero)), "sigma_ua": sample_sigma(at_zero),
                "iout_fs_ua": at_full, "mean_fs_ua": float(np.mean(at_full)), "sigma_fs_ua": sample_sigma(at_full),
                "step_ratio": steps, "least_step_ratio": min(steps), "mean_step_ratio": float(np.mean(steps))}
    sizes = cell.SIZINGS[sizing]
    return {"notes": cell.NOTES[sizing], "law": cell.law(sizes), "gate_area_um2": cell.gate_area(sizes),
            "sizes": {name: {"w_um": w, "l_um": l, "units": u} for name, (w, l, u) in sizes.items()},
            "corners": corners, "mismatch": mismatch, "rows": rows(corners, mismatch, specs)}


def provenance(command: str) -> dict:
    def git(*args):
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else None
    commit = git("rev-parse", "--short", "HEAD")
    if not commit:
        raise StudyError("no commit: the results must name the one they were made at")
    pending = git("status", "--porcelain", "--", "studies/rival")
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    banner = next((line.strip("* ").strip() for line in version.splitlines() if "ngspice-" in line), "ngspice")
    return {"run": command, "commit": commit,
            "work_tree": "studies/rival not yet committed at that commit" if pending else "clean",
            "ngspice": banner, "models": "sky130A combined library (libs.tech/combined/sky130.lib.spice)"}


def table(sizing: str, result: dict) -> str:
    lines = [f"sizing {sizing}: {result['notes']}, gate area {result['gate_area_um2']:.0f} um2",
             f"{'corner':9} {'c3':>7} {'fit %FS':>8} {'c1':>7} {'zero %FS':>9} {'supply':>7} {'pin V':>6} "
             f"{'bw kHz':>8} {'at Io':>6} {'step':>6} {'T V':>11} {'OD least':>8} {'margin V':>9} device"]
    for c, f in result["corners"].items():
        m = f["margins"]
        t = m["node_range_v"]["t"]
        lines.append(f"{c:9} {f['k_ioiin']:7.4f} {f['fit_dev_pct']:8.3f} {f['k_iin']:7.4f} {f['k_zero_pct']:9.3f} "
                     f"{f['idd_ua']:7.2f} {f['vpin_max']:6.3f} {f['bw_khz']:8.1f} {f['bw_io_ua']:6g} "
                     f"{f['step_ratio_nominal']:6.3f} {t[0]:5.3f}..{t[1]:4.3f} {m['node_range_v']['od'][0]:8.3f} "
                     f"{m['least_v']:+9.3f} {m['device']}")
    mm = result["mismatch"]
    lines.append(f"tt, {len(mm['seeds'])} samples: IOUT at Iin = 0, Io = 1.25 uA sigma {mm['sigma_ua']:.3e} uA "
                 f"(mean {mm['mean_ua']:+.3e}); at full scale sigma {mm['sigma_fs_ua']:.4f} uA "
                 f"(mean {mm['mean_fs_ua']:.4f}); dead-band step least {mm['least_step_ratio']:.3f}, "
                 f"mean {mm['mean_step_ratio']:.3f}")
    for r in result["rows"]:
        ends = ", ".join(f"{e['bound']} {e['value']:.4g} at {e['at']} (limit {e['limit']:g}, margin {e['margin']:+.4g})"
                         for e in r["ends"])
        short = f" ({r['short']})" if "short" in r else ""
        lines.append(f"  {r['row']:12} {'meets' if r['meets'] else 'MISSES'}{' (stretch)' if r['stretch'] else ''}: "
                     f"{ends}{short}")
    return "\n".join(lines)


def main(argv=None):
    p = argparse.ArgumentParser(prog="python studies/rival/run.py")
    p.add_argument("--sizing", nargs="+", default=list(cell.SIZINGS))
    p.add_argument("--samples", type=int, default=40)
    p.add_argument("-j", type=int, default=MOST_WORKERS)
    args = p.parse_args(argv)
    command = " ".join(["python studies/rival/run.py"] + (sys.argv[1:] if argv is None else argv))
    unknown = [s for s in args.sizing if s not in cell.SIZINGS]
    if unknown or args.samples < 2:
        sys.exit(f"rival: FAIL: {'no sizing ' + unknown[0] if unknown else 'a sigma needs two samples or more'}")
    try:
        specs = locked_rows()
        facts = provenance(command)
        jobs = {}
        for s in args.sizing:
            jobs.update(jobs_of(s, args.samples))
        got = spice.run_all(jobs, min(args.j, MOST_WORKERS))
        results = {s: collect(s, got, args.samples, specs) for s in args.sizing}
    except (StudyError, cell.CellError, kit.KitError, spice.SpiceError, measure.MeasureError, OSError) as error:
        sys.exit(f"rival: FAIL: {error}")

    out = dict(facts, runs=len(jobs), chosen=cell.CHOSEN if cell.CHOSEN in results else None,
               not_run=NOT_RUN, sizings=results)
    RESULTS.mkdir(exist_ok=True)
    path = RESULTS / "rival.json"
    path.write_text(json.dumps(out, indent=1) + "\n")
    for s, result in results.items():
        print(table(s, result))
    print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
