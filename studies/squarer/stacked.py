"""Squarer study, candidate 'stacked': the stacked nfet translinear loop with M3's drain on VDD.

python studies/squarer/stacked.py [--mc] [-j N] [--loop W L] [--frac F]
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import common  # noqa: E402
from sprygm import kit, mismatch, spice  # noqa: E402

NAME = "stacked"
RUNS = ROOT / "build" / "squarer" / NAME
IB = 1.5

# device: (kind, drain, gate, source, body, w, l); the gate net is reached through a 0 V source
# named after the device, so that a Vt step can be applied to it alone
def devices(loop_w, loop_l, bias_w, bias_l, flip_w, flip_l, ref_w, ref_l, ib=IB):
    d = {
        "MB0": ("nfet", "ibias", "ibias", "0", "0", ref_w, ref_l),
        "MB1": ("nfet", "pb", "ibias", "0", "0", ref_w, ref_l),
        "MPB": ("pfet", "pb", "pb", "vdd", "vdd", bias_w, bias_l),
        "MPBp": ("pfet", "ap", "pb", "vdd", "vdd", bias_w * ib, bias_l),
        "MPBm": ("pfet", "am", "pb", "vdd", "vdd", bias_w * ib, bias_l),
        "MPR": ("pfet", "pr", "pr", "vdd", "vdd", flip_w * ib, flip_l),
        "MPRo": ("pfet", "om", "pr", "vdd", "vdd", flip_w * ib, flip_l),
    }
    for s in "pm":
        d[f"M1{s}"] = ("nfet", f"a{s}", f"a{s}", f"c{s}", "0", loop_w, loop_l)
        d[f"M2{s}"] = ("nfet", f"c{s}", f"c{s}", "0", "0", loop_w, loop_l)
        d[f"M3{s}"] = ("nfet", "vdd", f"a{s}", f"b{s}", "0", loop_w, loop_l)
        d[f"M4{s}"] = ("nfet", f"b{s}", f"b{s}", "0", "0", loop_w, loop_l)
        d[f"M5{s}"] = ("nfet", "om" if s == "p" else "pr", f"b{s}", "0", "0", loop_w, loop_l)
    return d


def cell(devs, suffix=""):
    """Instances of one cell; nets get `suffix` so that copies can share a deck."""
    def net(n):
        return n if n in ("0", "vdd") else n + suffix
    lines = []
    for name, (kind, dr, g, s, b, w, l) in devs.items():
        lines.append(f"V{name}{suffix} {net(g)} g{name}{suffix} 0")
        lines.append(f"X{name}{suffix} {net(dr)} g{name}{suffix} {net(s)} {net(b)} {kit.device(kind)} W={w:g} L={l:g} nf=1")
    return lines


ADDBACK = 1.0


def sources(i1, ic, suffix=""):
    return [f"IBIAS{suffix} 0 ibias{suffix} 1u",
            f"IXP{suffix} 0 bp{suffix} {(ic + i1) * 1e-6:.6e}",
            f"IXM{suffix} 0 bm{suffix} {(ic - i1) * 1e-6:.6e}",
            f"IADD{suffix} 0 om{suffix} {ADDBACK * i1 * 1e-6:.6e}",
            f"VOM{suffix} om{suffix} 0 {common.VOM}"]


def set_point(i1, ic, suffix=""):
    return [f"alter IXP{suffix} dc = {(ic + i1) * 1e-6:.6e}",
            f"alter IXM{suffix} dc = {(ic - i1) * 1e-6:.6e}",
            f"alter IADD{suffix} dc = {ADDBACK * i1 * 1e-6:.6e}"]


def probe(name, kind, q):
    return f"@m.x{name.lower()}.m{kit.device(kind)}[{q}]"


def header(title, corner):
    process, temp = common.CORNERS[corner]
    return [f"* {title} {corner}", spice.lib_line(process), f".temp {temp}", "VDD vdd 0 1.8"]


def grid_deck(devs, r, corner, points):
    """Iom over the grid; device biases at the four grid corners and the full-scale point."""
    i1s, ics = common.grid(r)
    lines = header("stacked grid", corner) + cell(devs) + sources(i1s[0], ics[0]) + [".control"]
    check = {0, len(i1s) - 1, common.GRID_POINTS - 1, len(i1s) - common.GRID_POINTS}
    for k, (i1, ic) in enumerate(zip(i1s, ics)):
        lines += set_point(i1, ic) + ["op", f"let iom_{k} = -i(vom)", f"print iom_{k}"]
        if k in check:
            for name, (kind, *_) in devs.items():
                for q in ("vds", "vdsat", "id"):
                    lines.append(f"let {q}_{name.lower()}_{k} = {probe(name, kind, q)}")
                    lines.append(f"print {q}_{name.lower()}_{k}")
            for n in ("ap", "am"):
                lines.append(f"let v_{n}_{k} = v({n})")
                lines.append(f"print v_{n}_{k}")
    fs = common.full_scale_point(r)
    lines += set_point(*fs) + ["op", "let iom_fs = -i(vom)", "print iom_fs", "let idd_fs = -i(vdd)", "print idd_fs"]
    for name, (kind, *_) in devs.items():
        lines += [f"let id_{name.lower()}_fs = abs({probe(name, kind, 'id')})", f"print id_{name.lower()}_fs"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", check


def sens_deck(devs, r, corner="tt"):
    i1, ic = common.sigma_point(r)
    lines = header("stacked sensitivity", corner) + cell(devs) + sources(i1, ic) + [".control", "op",
             "let iom_0 = -i(vom)", "print iom_0"]
    for name in devs:
        lines += [f"alter V{name} dc = 1m", "op", f"let iom_{name.lower()} = -i(vom)", f"print iom_{name.lower()}",
                  f"alter V{name} dc = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mc_deck(devs, r, copies, seed):
    i1, ic = common.sigma_point(r)
    process, temp = "tt_mm", 27
    lines = [f"* stacked monte carlo seed {seed}", spice.lib_line(process), f".options seed={seed}",
             f".temp {temp}", "VDD vdd 0 1.8"]
    for c in range(copies):
        lines += cell(devs, f"_{c}") + sources(i1, ic, f"_{c}")
    lines += [".control", "op"]
    lines += [f"let iom_{c} = -i(vom_{c})\nprint iom_{c}" for c in range(copies)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def branches(values, devs):
    get = lambda n: values[f"id_{n.lower()}_fs"] * 1e6
    return {"bias reference (MB0 from IBIAS, MB1 into MPB)": get("MB1"),
            "squarer p stack (MPBp)": get("MPBp"), "squarer m stack (MPBm)": get("MPBm"),
            "squarer p M3 drain": get("M3p"), "squarer m M3 drain": get("M3m"),
            "read-out m into flip (MPR)": get("MPR"), "subtraction output (MPRo)": get("MPRo")}


def run(args):
    global ADDBACK
    ADDBACK = args.addback
    loop_w, loop_l = args.loop
    devs = devices(loop_w, loop_l, *args.bias, *args.flip, *args.ref, ib=args.ib)
    runs = RUNS.parent / (args.name or NAME)
    # Ic + I1 peaks at I01 + 2.05 S - y; y = c1 / c3 of a first tt run sets I0c as the mapping will
    r = common.ranges((args.frac * args.ib - args.i01) / 2.05, (args.frac * args.ib - args.i01) / 2.05, args.i01, 0.0)
    if args.y_iterate:
        deck, _ = grid_deck(devs, r, "tt", common.GRID_POINTS)
        v = spice.printed(spice.run(deck, runs / "first", "grid"), [f"iom_{k}" for k in range(common.GRID_POINTS ** 2)])
        i1s, ics = common.grid(r)
        first = common.cell_figures(i1s, ics, np.array([v[f"iom_{k}"] for k in range(len(i1s))]) * 1e6)
        y = first["c1"] / first["c3"]
        span = (args.frac * args.ib - args.i01 + y) / 2.05
        r = common.ranges(span, span, args.i01, y)

    def corner_job(corner):
        deck, check = grid_deck(devs, r, corner, common.GRID_POINTS)
        log = spice.run(deck, runs / corner, "grid")
        n = common.GRID_POINTS ** 2
        names = [f"iom_{k}" for k in range(n)] + ["iom_fs", "idd_fs"]
        names += [f"{q}_{d.lower()}_{k}" for d in devs for k in check for q in ("vds", "vdsat", "id")]
        names += [f"v_{a}_{k}" for a in ("ap", "am") for k in check]
        names += [f"id_{d.lower()}_fs" for d in devs]
        v = spice.printed(log, names)
        return v, check

    results = spice.run_all({c: (lambda c=c: corner_job(c)) for c in common.CORNERS}, spice.workers(args.j))
    i1s, ics = common.grid(r)
    # y from the tt fit sets I0c; the grid is run again once with it
    out = {"name": NAME, "title": "stacked nfet loop, M3 drain on VDD, sum read from the grounded diode",
           "run": " ".join(["python studies/squarer/stacked.py"] + sys.argv[1:]), "ib_ua": args.ib,
           "ranges": r, "sizes": {d: {"kind": k, "w_um": w, "l_um": l} for d, (k, *_, w, l) in devs.items()},
           "corners": {}, "headroom": {}}
    out["matched_area_um2"] = sum(w * l for d, (k, *_, w, l) in devs.items() if d[:2] in ("M1", "M2", "M3", "M4", "M5", "MP"))
    iom_fs_tt = None
    for corner, (v, check) in results.items():
        iom = np.array([v[f"iom_{k}"] for k in range(len(i1s))]) * 1e6
        fig = common.cell_figures(i1s, ics, iom)
        margins = {d: min(abs(v[f"vds_{d.lower()}_{k}"]) - abs(v[f"vdsat_{d.lower()}_{k}"]) for k in check) for d in devs}
        worst = min(margins, key=margins.get)
        fig.update({"margin_min_v": margins[worst], "margin_device": worst,
                    "stack_top_v": max(v[f"v_{a}_{k}"] for a in ("ap", "am") for k in check),
                    "supply_cell_ua": branches(v, devs), "iom_fs_ua": v["iom_fs"] * 1e6,
                    "idd_cell_fs_ua": v["idd_fs"] * 1e6})
        out["corners"][corner] = fig
        if corner in common.COLD:
            out["headroom"][corner] = margins
    out["stack_top_max_v"] = max(f["stack_top_v"] for f in out["corners"].values())

    # sigma by term at tt
    tt = out["corners"]["tt"]
    log = spice.run(sens_deck(devs, r), runs / "sens", "sens")
    v = spice.printed(log, ["iom_0"] + [f"iom_{d.lower()}" for d in devs])
    sens = {d: (devs[d][0], devs[d][5], devs[d][6], (v[f"iom_{d.lower()}"] - v["iom_0"]) * 1e6 / 1e-3) for d in devs}
    avt = {k: mismatch.load()[k]["avt_mv_um"] for k in ("nfet", "pfet")}
    terms, total = common.pelgrom_terms(sens, avt, tt["bo"])
    sigma_iom = total / tt["bo"]
    out["sigma"] = {"terms": terms, "pelgrom_out_ua": total, "iom_sigma_point_ua": v["iom_0"] * 1e6,
                    "mc_out_ua": None, "mc_samples": 0, "mc_seeds": [], "mc_mean_ua": None}
    for corner, fig in out["corners"].items():
        m = common.mapping(fig["a"], fig["x"], fig["y"], r, sigma_iom)
        rows, total_supply = common.block_supply(fig["supply_cell_ua"], m, fig["iom_fs_ua"])
        fig["mapping"] = m
        fig["supply_block_rows"] = rows
        fig["supply_block_ua"] = total_supply

    if args.mc:
        seeds = [2101 + k for k in range(args.mc_decks)]
        jobs = {f"mc{s}": (lambda s=s: spice.printed(spice.run(mc_deck(devs, r, args.mc_copies, s), runs / f"mc{s}", "mc"),
                                                    [f"iom_{c}" for c in range(args.mc_copies)])) for s in seeds}
        got = spice.run_all(jobs, spice.workers(args.j))
        samples = np.array([vals[f"iom_{c}"] for vals in got.values() for c in range(args.mc_copies)]) * 1e6
        out["sigma"].update({"mc_out_ua": tt["bo"] * common.sample_sigma(samples), "mc_samples": len(samples),
                             "mc_seeds": seeds, "mc_mean_ua": tt["bo"] * float(np.mean(samples))})

    path = common.write(args.name or NAME, out)
    print(f"{'corner':9} {'c3':>7} {'res%FS':>7} {'x':>7} {'y':>7} {'bo':>6} {'supply':>7} {'margin':>7} {'device':>6} {'top':>5}")
    for c, f in out["corners"].items():
        print(f"{c:9} {f['c3']:7.4f} {f['residual_pct_fs']:7.3f} {f['x']:7.3f} {f['y']:7.3f} {f['bo']:6.2f} "
              f"{f['supply_block_ua']:7.2f} {f['margin_min_v']:7.3f} {f['margin_device']:>6} {f['stack_top_v']:5.3f}")
    for row in terms[:8]:
        print(f"  {row[0]:6} {row[1]} {row[2]:g}/{row[3]:g} dIom/dVt {row[4]:8.2f} uA/V  out {row[6]:.4f} uA")
    print(f"sigma out: Pelgrom {total:.4f} uA, MC {out['sigma']['mc_out_ua']}")
    print(f"wrote {path}")


def main(argv=None):
    p = argparse.ArgumentParser()
    p.add_argument("--mc", action="store_true")
    p.add_argument("--mc-decks", type=int, default=6)
    p.add_argument("--mc-copies", type=int, default=50)
    p.add_argument("-j", type=int, default=2)
    p.add_argument("--loop", type=float, nargs=2, default=(20, 20))
    p.add_argument("--bias", type=float, nargs=2, default=(8, 20))
    p.add_argument("--flip", type=float, nargs=2, default=(4, 20))
    p.add_argument("--ref", type=float, nargs=2, default=(8, 8))
    p.add_argument("--frac", type=float, default=2.5)
    p.add_argument("--ib", type=float, default=IB)
    p.add_argument("--addback", type=float, default=11 / 12, help="gain of the I1 copy added back into OM")
    p.add_argument("--no-y", dest="y_iterate", action="store_false", help="keep y = 0 in the ranges")
    p.add_argument("--i01", type=float, default=0.1)
    p.add_argument("--name")
    run(p.parse_args(argv))


if __name__ == "__main__":
    main()
