"""The paper's squarer cell (eq. 12) at nine corners: triode converters into a square-law pair.

build/venv/bin/python studies/squarer/literal.py [--mc] [-j 2] [--sizing NAME]
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]
from sprygm import chain, kit, mismatch, spice  # noqa: E402
import common  # noqa: E402

NAME = "literal"
TITLE = "paper's cell: triode nfet current-to-voltage converters into a grounded-source square-law pair"
RUNS = ROOT / "build" / "squarer" / NAME
CELL = HERE / "literal_cell.tpl"

ROLES = {
    "mcp": "converter of Ic + I1, triode, gate at VDD",
    "mcm": "converter of Ic - I1, triode, gate at VDD",
    "m1p": "square-law device fed R (Ic + I1), drain on the output",
    "m1m": "square-law device fed R (Ic - I1)",
    "mrd": "read-out diode of m1m's drain current",
    "mrc": "copy of m1m's current into the output (the subtraction)",
    "mb": "IBIAS sink",
}
TRIODE = ("mcp", "mcm")
UNMATCHED = ("mb",)
SUPPLY_DEVICES = {"mrd": "m read-out diode", "mrc": "subtraction copy into the output"}


def record(converter, pair, readout, ic_span, i1_span, y0):
    """W, L pairs in um; spans in uA; y0 is the first guess of the product fit's y. I1 is centred on 0."""
    return {"devices": {"mcp": ("nfet", *converter), "mcm": ("nfet", *converter),
                        "m1p": ("nfet", *pair), "m1m": ("nfet", *pair),
                        "mrd": ("pfet", *readout), "mrc": ("pfet", *readout), "mb": ("nfet", 2, 2)},
            "ic_span": ic_span, "i1_span": i1_span, "y0": y0}


SIZINGS = {
    "a": record((1, 20), (1, 4), (4, 20), 0.81, 0.24, -5.52),
    "b": record((0.5, 20), (2, 8), (4, 20), 0.405, 0.12, -2.574),
    "c": record((0.5, 20), (1, 4), (4, 20), 0.405, 0.12, -2.574),
    "d": record((0.5, 20), (2, 8), (16, 20), 0.405, 0.12, -2.574),
    "e": record((1, 20), (2, 8), (16, 20), 0.81, 0.24, -5.52),
    "f": record((1, 20), (4, 16), (16, 20), 0.81, 0.24, -5.52),
}
KEEP = "f"

# tt figures of `--sizing a` to `e` (supply is the block total, sigma the Pelgrom output sigma by gate
# steps and by threshold steps); every one of them collapses at the other corners as the kept one does
TRIED = [
    "a: converters 1/20, pair 1/4, read-out 4/20 (the lead's check), Ic from about 5.5 uA over "
    "0.81 uA, I1 +-0.12 uA: c3 5.71 /uA, residual 6.32 % FS, supply 32.1 uA, sigma 0.120 / 0.133 uA, "
    "m1m margin 0.090 V",
    "b: converters 0.5/20, pair 2/8, read-out 4/20, Ic 2.59 to 3.00 uA, I1 +-0.06 uA: c3 21.9 /uA, "
    "residual 5.80 % FS, supply 21.4 uA, sigma 0.094 / 0.119 uA, m1m margin 0.115 V; at ff_hot c3 "
    "stays within 7 % of tt but m1m leaves saturation and the residual is 60 % FS",
    "c: b with pair 1/4: residual 6.57 % FS, sigma 0.120 / 0.138 uA",
    "d: b with read-out 16/20, which lifts m1m's drain: residual 5.74 % FS, m1m margin 0.337 V, "
    "sigma 0.093 / 0.118 uA; its 300-sample Monte Carlo gave 0.148 uA (the converters' narrow-width "
    "mismatch and their threshold sensitivity, see sigma.mc_terms of the kept run)",
    "e: converters 1/20, pair 2/8, read-out 16/20, Ic from about 5.5 uA over 0.81 uA, I1 +-0.12 uA: "
    "residual 5.50 % FS, supply 32.0 uA, sigma 0.086 / 0.105 uA",
    "f (kept): e with pair 4/16",
    "half-cell scans at tt by a throwaway script (one converter into one pair device, the grid built "
    "from a swept curve): the least residual is 5.3 to 5.6 % FS for converter W/L 0.5/20 to 2/20 and "
    "pair L 0.5 to 10 um, near Ic span = 0.15 Vt/R and I1 span = 0.1 to 0.3 Ic span; I1 off centre "
    "by a quarter of its span gives 8.6 % FS",
]

STEP_V = 1e-3
MC_DECKS, MC_COPIES, MC_SEED = 6, 50, 4101
SUPPLY_CHECK_A = 1e-9


class StudyError(RuntimeError):
    """A run gave numbers the study cannot use."""


def probe(device, kind, quantity):
    return f"@{instance(device, kind)}[{quantity}]"


def ranges(sizing, y):
    r = common.ranges(sizing["i1_span"], sizing["ic_span"], -sizing["i1_span"] / 2, y)
    if r["ic"][0] + r["i1"][0] < 0:
        raise StudyError(f"Ic - I1 goes negative ({r['ic'][0] + r['i1'][0]:.3f} uA), "
                         "which no converter can take")
    return r


def cell(sizing):
    values = {}
    for device, (kind, w, l) in sizing["devices"].items():
        values[f"{device}_w"], values[f"{device}_l"] = f"{w:g}", f"{l:g}"
    return CELL.read_text().format(**values)


def bench(title, process, temp, sizing):
    return "\n".join([f"* literal squarer: {title}", spice.lib_line(process), f".temp {temp}",
                      cell(sizing),
                      f"Vdd vdd 0 {kit.VDD}",
                      f"Vsrc src 0 {kit.VDD}",
                      "Vi1 i1c 0 0",
                      "Vic icc 0 0",
                      "Bp src inp I = 1e-6*(v(icc) + v(i1c))",
                      "Bm src inm I = 1e-6*(v(icc) - v(i1c))",
                      "Ib src ibias 1e-6",
                      f"Vout out 0 {common.VOM}",
                      "Xcell vdd inp inm out ibias literal", ""])


def corner_points(r):
    return {"i1lo_iclo": (r["i1"][0], r["ic"][0]), "i1lo_ichi": (r["i1"][0], r["ic"][1]),
            "i1hi_iclo": (r["i1"][1], r["ic"][0]), "i1hi_ichi": common.full_scale_point(r)}


def at(i1, ic):
    return [f"alter vi1 dc = {i1:.9g}", f"alter vic dc = {ic:.9g}", "op"]


def corner_deck(corner, sizing, r):
    process, temp = common.CORNERS[corner]
    step_i1 = (r["i1"][1] - r["i1"][0]) / (common.GRID_POINTS - 1)
    step_ic = (r["ic"][1] - r["ic"][0]) / (common.GRID_POINTS - 1)
    lines = [".control", "set numdgt=10",
             f"dc vic {r['ic'][0]:.9g} {r['ic'][1]:.9g} {step_ic:.9g} "
             f"vi1 {r['i1'][0]:.9g} {r['i1'][1]:.9g} {step_i1:.9g}",
             "let iom = 0 - i(vout)",
             "wrdata grid.txt v(i1c) v(icc) iom v(inp) v(inm)"]
    names = []
    # every op opens a plot of its own, so its values are printed before the next
    for point, (i1, ic) in corner_points(r).items():
        lines += at(i1, ic)
        here = []
        for device, (kind, _, _) in sizing["devices"].items():
            for quantity in ("vds", "vdsat", "id"):
                here.append(f"{point}_{device}_{quantity}")
                lines.append(f"let {here[-1]} = {probe(device, kind, quantity)}")
        lines += [f"let {point}_idd = 0 - i(vdd)", f"let {point}_iom = 0 - i(vout)"]
        here += [f"{point}_idd", f"{point}_iom"]
        lines += [f"print {name}" for name in here]
        names += here
    lines += [".endc", ".end"]
    return bench(f"grid, {corner}", process, temp, sizing) + "\n".join(lines) + "\n", names


def simulate_corner(corner, sizing, r, folder):
    deck, names = corner_deck(corner, sizing, r)
    log = spice.run(deck, folder, corner)
    values = spice.printed(log, names)
    data = spice.wrdata(Path(folder) / "grid.txt", 5, common.GRID_POINTS ** 2)
    i1, ic = common.grid(r)
    if np.max(np.abs(data[:, 0] - i1)) > 1e-6 or np.max(np.abs(data[:, 1] - ic)) > 1e-6:
        raise StudyError(f"{corner}: the swept grid differs from common.grid")
    return {"i1": i1, "ic": ic, "iom": 1e6 * data[:, 2], "v_inputs": data[:, 3:5], "points": values}


def figures(i1, ic, iom):
    """The corner's cell figures, or the bilinear ones alone where no product form fits."""
    try:
        return common.cell_figures(i1, ic, iom), None
    except chain.ChainError as error:
        bilinear = chain.fit_bilinear(i1, ic, iom)
        fig = {key: float(bilinear[key]) for key in ("c0", "c1", "c2", "c3")}
        fig["residual_ua"] = float(bilinear["residual"])
        fig.update(dict.fromkeys(("residual_pct_span", "residual_pct_fs", "a", "x", "y",
                                  "product_residual_pct_fs", "bo")))
        return fig, str(error)


def least(margins):
    """(margin, device, point) of the least entry of {(device, point): margin}; ties keep the first."""
    if not margins:
        raise StudyError("no margins to pick from")
    for key, value in margins.items():
        if not math.isfinite(value):
            raise StudyError(f"margin of {key} is not a number")
    (device, point), value = min(margins.items(), key=lambda item: item[1])
    return value, device, point


def margins(sizing, points):
    """{(device, point): |VDS| - |VDSAT|} over the four grid corners."""
    out = {}
    for point in ("i1lo_iclo", "i1lo_ichi", "i1hi_iclo", "i1hi_ichi"):
        for device in sizing["devices"]:
            out[(device, point)] = (abs(points[f"{point}_{device}_vds"])
                                    - abs(points[f"{point}_{device}_vdsat"]))
    return out


def supply_branches(points):
    """Branches from VDD at full scale, uA; their sum must give I(VDD)."""
    rows = {f"{label} ({device})": 1e6 * abs(points[f"i1hi_ichi_{device}_id"])
            for device, label in SUPPLY_DEVICES.items()}
    total = points["i1hi_ichi_idd"]
    if abs(1e-6 * sum(rows.values()) - total) > SUPPLY_CHECK_A:
        raise StudyError(f"VDD branches sum to {sum(rows.values()):.4f} uA, I(VDD) is {1e6 * total:.4f} uA")
    return rows


def instance(device, kind, copy="xcell"):
    return f"m.{copy}.x{device}.m{kit.device(kind)}"


def sigma_deck(sizing, r):
    """Iom at the sigma point with each gate source, then each device's delvto, stepped by +-1 mV."""
    i1, ic = common.sigma_point(r)
    lines = [".control", "set numdgt=10", *at(i1, ic), "let s0 = 0 - i(vout)", "print s0"]
    names = ["s0"]
    for device, (kind, _, _) in sizing["devices"].items():
        names.append(f"d0_{device}")
        lines += [f"let {names[-1]} = @{instance(device, kind)}[delvto]", f"print {names[-1]}"]
    for device, (kind, _, _) in sizing["devices"].items():
        for sign, tag in ((1, "up"), (-1, "dn")):
            names.append(f"g_{device}_{tag}")
            lines += [f"alter v.xcell.vg{device} dc = {sign * STEP_V:g}", "op",
                      f"let {names[-1]} = 0 - i(vout)", f"print {names[-1]}"]
        lines.append(f"alter v.xcell.vg{device} dc = 0")
        for sign, tag in ((1, "up"), (-1, "dn")):
            names.append(f"t_{device}_{tag}")
            lines += [f"alter {instance(device, kind)} delvto = {sign * STEP_V:g}", "op",
                      f"let {names[-1]} = 0 - i(vout)", f"print {names[-1]}"]
        lines.append(f"alter {instance(device, kind)} delvto = 0")
    lines += [".endc", ".end"]
    title = "gate and threshold steps at the sigma point, tt"
    return bench(title, "tt", 27, sizing) + "\n".join(lines) + "\n", names


def sensitivities(sizing, values, step):
    """{device: (kind, w, l, dIom/dVt in uA/V)} from gate steps (step "g") or delvto steps ("t").

    Vt is the threshold's magnitude. A gate step of +1 mV acts as a threshold step of -1 mV on an nfet
    and +1 mV on a pfet; delvto adds to an nfet's threshold and subtracts from a pfet's magnitude.
    """
    if step not in ("g", "t"):
        raise StudyError(f"unknown step {step!r}")
    for device in sizing["devices"]:
        if values[f"d0_{device}"] != 0:
            raise StudyError(f"{device} has delvto = {values[f'd0_{device}']:g} V at tt, "
                             "so a step from 0 is wrong")
    out = {}
    for device, (kind, w, l) in sizing["devices"].items():
        slope = (values[f"{step}_{device}_up"] - values[f"{step}_{device}_dn"]) / (2 * STEP_V)
        sign = -1 if (kind == "nfet") == (step == "g") else 1
        out[device] = (kind, w, l, 1e6 * sign * slope)
    return out


def mc_deck(sizing, r, seed, copies=MC_COPIES):
    i1, ic = common.sigma_point(r)
    lines = [f"* literal squarer: {copies} mismatch copies at the sigma point, tt_mm, seed {seed}",
             spice.lib_line("tt_mm"), f".options seed={seed}", ".temp 27", cell(sizing),
             f"Vdd vdd 0 {kit.VDD}", f"Vsrc src 0 {kit.VDD}"]
    for k in range(copies):
        lines += [f"Xc{k} vdd inp{k} inm{k} out{k} ibias{k} literal",
                  f"Ip{k} src inp{k} {1e-6 * (ic + i1):.9e}",
                  f"Im{k} src inm{k} {1e-6 * (ic - i1):.9e}",
                  f"Ib{k} src ibias{k} 1e-6",
                  f"Vo{k} out{k} 0 {common.VOM}"]
    names = [f"iom{k}" for k in range(copies)]
    draws = [f"dv{k}_{device}" for k in range(copies) for device in sizing["devices"]]
    lines += [".control", "set numdgt=10", "op"]
    lines += [f"let iom{k} = 0 - i(vo{k})" for k in range(copies)]
    lines += [f"let dv{k}_{device} = @{instance(device, kind, f'xc{k}')}[delvto]"
              for k in range(copies) for device, (kind, _, _) in sizing["devices"].items()]
    lines += [f"print {name}" for name in names + draws] + [".endc", ".end"]
    return "\n".join(lines) + "\n", names, draws


def run_mc(sizing, r, workers, runs=RUNS, decks=MC_DECKS, copies=MC_COPIES):
    """Iom of every copy in uA and each device's drawn threshold shift (magnitude) in V."""
    def job(seed):
        deck, names, draws = mc_deck(sizing, r, seed, copies)
        values = spice.printed(spice.run(deck, runs / f"mc_{seed}", "mc"), names + draws)
        shifts = {device: [values[f"dv{k}_{device}"] * (1 if kind == "nfet" else -1)
                           for k in range(copies)]
                  for device, (kind, _, _) in sizing["devices"].items()}
        return [1e6 * values[name] for name in names], shifts

    seeds = [MC_SEED + k for k in range(decks)]
    results = spice.run_all({f"mc seed {s}": (lambda s=s: job(s)) for s in seeds}, workers)
    samples = [v for s in seeds for v in results[f"mc seed {s}"][0]]
    shifts = {d: np.array([v for s in seeds for v in results[f"mc seed {s}"][1][d]])
              for d in sizing["devices"]}
    return samples, shifts, seeds


def mc_terms(sizing, samples, shifts, slopes, bo):
    """Term by term from the kit's own draws: sampled sigma of each threshold shift, the slope of Iom
    on it by least squares over the samples, and bo x step slope x sampled sigma.
    """
    devices = list(sizing["devices"])
    shift = np.column_stack([shifts[d] for d in devices])
    basis = np.column_stack([np.ones(len(samples)), shift - shift.mean(axis=0)])
    fitted, *_ = np.linalg.lstsq(basis, np.asarray(samples), rcond=None)
    rows = []
    for k, device in enumerate(devices):
        kind, w, l = sizing["devices"][device]
        sigma_vt = float(np.std(shifts[device], ddof=1))
        rows.append([device, kind, w, l, float(fitted[k + 1]), slopes[device][3], 1e3 * sigma_vt,
                     abs(bo * slopes[device][3]) * sigma_vt])
    rows.sort(key=lambda row: -row[-1])
    return rows, math.sqrt(sum(row[-1] ** 2 for row in rows))


def collapsed(fig, error, tt_fig, v_inputs, low):
    """Why a corner's output is no multiplier at all, or None; `low` is (margin, device, point)."""
    if error:
        return f"no product form fits: {error}"
    ratio = fig["c3"] / tt_fig["c3"]
    if not 0.5 <= ratio <= 2:
        return f"c3 is {ratio:.2f} times the tt value"
    if np.max(v_inputs) > kit.VDD:
        return f"a converter input reaches {np.max(v_inputs):.2f} V, above VDD"
    if low[0] < 0:
        return f"{low[1]} leaves saturation at {low[2]}"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/squarer/literal.py")
    parser.add_argument("--mc", action="store_true")
    parser.add_argument("-j", "--workers", type=int, default=None)
    parser.add_argument("--sizing", default=KEEP, choices=sorted(SIZINGS))
    parser.add_argument("--mc-decks", type=int, default=MC_DECKS)
    parser.add_argument("--mc-copies", type=int, default=MC_COPIES)
    parser.add_argument("--name", help="write results/NAME.json, whatever the sizing")
    args = parser.parse_args(argv)
    argv = sys.argv[1:] if argv is None else argv
    workers = min(2, spice.workers(args.workers))
    sizing = SIZINGS[args.sizing]
    runs = (RUNS.parent / args.name if args.name else RUNS) / args.sizing

    # y from a first tt fit
    first = simulate_corner("tt", sizing, ranges(sizing, sizing["y0"]), runs / "first")
    fit, error = figures(first["i1"], first["ic"], first["iom"])
    if error:
        raise StudyError(f"first tt fit: {error}")
    r = ranges(sizing, fit["y"])
    r.update({"y_first": sizing["y0"], "y_fit": fit["y"]})

    jobs = {corner: (lambda c=corner: simulate_corner(c, sizing, r, runs / c)) for corner in common.CORNERS}
    sigma_text, sigma_names = sigma_deck(sizing, r)
    jobs["sigma"] = lambda: spice.printed(spice.run(sigma_text, runs / "sigma", "sigma"), sigma_names)
    sims = spice.run_all(jobs, workers)

    # sigma at tt
    tt_fig, tt_error = figures(sims["tt"]["i1"], sims["tt"]["ic"], sims["tt"]["iom"])
    if tt_error:
        raise StudyError(f"tt fit: {tt_error}")
    data = mismatch.load()
    avt = {kind: data[kind]["avt_mv_um"] for kind in kit.DEVICES}
    bo = tt_fig["bo"]
    terms, pelgrom = common.pelgrom_terms(sensitivities(sizing, sims["sigma"], "g"), avt, bo)
    threshold = sensitivities(sizing, sims["sigma"], "t")
    threshold_terms, threshold_total = common.pelgrom_terms(threshold, avt, bo)
    sigma = {"terms": [list(t) for t in terms], "pelgrom_out_ua": pelgrom,
             "threshold_terms": [list(t) for t in threshold_terms], "threshold_out_ua": threshold_total,
             "mc_out_ua": None, "mc_samples": 0, "mc_seeds": [], "mc_mean_ua": None,
             "mc_terms": None, "mc_terms_out_ua": None,
             "nominal_out_ua": bo * 1e6 * sims["sigma"]["s0"]}
    if args.mc:
        samples, shifts, seeds = run_mc(sizing, r, workers, runs.parent, args.mc_decks, args.mc_copies)
        rows, total = mc_terms(sizing, samples, shifts, threshold, bo)
        outputs = [bo * v for v in samples]
        sigma.update({"mc_out_ua": common.sample_sigma(outputs), "mc_samples": len(outputs),
                      "mc_seeds": seeds, "mc_mean_ua": float(np.mean(outputs)),
                      "mc_terms": rows, "mc_terms_out_ua": total})
    # the standing current is sized on the best estimate at hand, since gate steps read the converters low
    sigma["mapping_sigma_out_ua"] = sigma["mc_out_ua"] or threshold_total
    sigma_iom = sigma["mapping_sigma_out_ua"] / abs(bo)

    # corners
    corners, headroom = {}, {}
    for corner in common.CORNERS:
        sim = sims[corner]
        fig, error = figures(sim["i1"], sim["ic"], sim["iom"])
        every = margins(sizing, sim["points"])
        saturated = {k: v for k, v in every.items() if k[0] not in TRIODE}
        low, device, point = least(saturated)
        why = collapsed(fig, error, tt_fig, sim["v_inputs"], (low, device, point))
        branches = supply_branches(sim["points"])
        row = dict(fig)
        row.update({"collapsed": why, "supply_cell_ua": branches,
                    "input_v_max": float(np.max(sim["v_inputs"])),
                    "iom_fs_ua": 1e6 * sim["points"]["i1hi_ichi_iom"],
                    "margin_min_v": low, "margin_device": device, "margin_point": point,
                    "converter_vds_minus_vdsat_max_v": max(v for k, v in every.items() if k[0] in TRIODE)})
        if why:
            row.update({"mapping": None, "supply_block_rows_ua": None, "supply_block_ua": None})
        else:
            m = common.mapping(fig["a"], fig["x"], fig["y"], r, sigma_iom)
            rows, total = common.block_supply(branches, m, 1e6 * sim["points"]["i1hi_ichi_iom"])
            row.update({"mapping": m, "supply_block_rows_ua": rows, "supply_block_ua": total})
        corners[corner] = row
        if corner in common.COLD:
            headroom[corner] = {d: min(v for (name, _), v in every.items() if name == d)
                                for d in sizing["devices"]}
    stack_top = max(corners[c]["input_v_max"] for c in common.COLD)
    cold = {(d, f"{c} {p}"): v for c in common.COLD
            for (d, p), v in margins(sizing, sims[c]["points"]).items() if d not in TRIODE}
    cold_low, cold_device, cold_point = least(cold)

    sizes = {d: {"kind": kind, "w_um": w, "l_um": l, "role": ROLES[d]}
             for d, (kind, w, l) in sizing["devices"].items()}
    area = sum(w * l for d, (_, w, l) in sizing["devices"].items() if d not in UNMATCHED)
    results = {"name": NAME, "title": TITLE,
               "run": " ".join(["python", "studies/squarer/literal.py", *argv]),
               "sizing": args.sizing, "ib_ua": 1.0,
               "ib_use": "IBIAS ends in an nfet diode, since the converters' gates sit at VDD "
                         "and no branch needs a bias",
               "ranges": r, "sizes": sizes, "matched_area_um2": area, "corners": corners,
               "headroom": headroom, "triode_by_design": list(TRIODE),
               "margin_cold_min": {"margin_v": cold_low, "device": cold_device, "at": cold_point},
               "stack_top_max_v": stack_top, "sigma": sigma, "tried": TRIED}
    if args.name or args.sizing == KEEP:
        print(f"wrote {common.write(args.name or NAME, results)}")
    report(results)
    return 0


def report(results):
    print(f"{'corner':9}{'c3 /uA':>9}{'res %FS':>9}{'supply uA':>11}{'margin V':>10}  {'device':7}"
          f"{'input V':>9}  collapsed")
    for corner, row in results["corners"].items():
        supply = row["supply_block_ua"]
        residual = row["residual_pct_fs"]
        print(f"{corner:9}{row['c3']:9.3f}{'-' if residual is None else f'{residual:.2f}':>9}"
              f"{'-' if supply is None else f'{supply:.1f}':>11}{row['margin_min_v']:10.3f}  "
              f"{row['margin_device']:7}{row['input_v_max']:9.3f}  {row['collapsed'] or ''}")
    sigma = results["sigma"]
    threshold = {row[0]: row for row in sigma["threshold_terms"]}
    drawn = {row[0]: row for row in sigma["mc_terms"] or []}
    print(f"{'device':8}{'gate step uA/V':>16}{'Vt step uA/V':>14}{'A_VT mV':>9}{'out uA':>8}"
          f"{'Vt step out uA':>16}{'drawn mV':>10}{'drawn out uA':>14}")
    for name, _, _, _, slope, svt, out in sigma["terms"]:
        t = threshold[name]
        d = f"{drawn[name][6]:10.3f}{drawn[name][7]:14.4f}" if name in drawn else ""
        print(f"{name:8}{slope:16.3f}{t[4]:14.3f}{svt:9.3f}{out:8.4f}{t[6]:16.4f}{d}")
    mc = "not run" if sigma["mc_out_ua"] is None else (
        f"{sigma['mc_out_ua']:.4f} uA over {sigma['mc_samples']} samples "
        f"(drawn thresholds predict {sigma['mc_terms_out_ua']:.4f} uA)")
    print(f"sigma out: Pelgrom {sigma['pelgrom_out_ua']:.4f} uA by gate steps, "
          f"{sigma['threshold_out_ua']:.4f} uA by threshold steps; Monte Carlo {mc}")
    print(f"matched area {results['matched_area_um2']:.0f} um2; stack top {results['stack_top_max_v']:.3f} V")


if __name__ == "__main__":
    sys.exit(main())
