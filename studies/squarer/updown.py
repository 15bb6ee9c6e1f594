"""Squarer study, candidate 'updown': the alternating nfet translinear loop.

python studies/squarer/updown.py [--mc] [-j N] [--sizing NAME] [--only] [--selftest]
"""
import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import common  # noqa: E402
from sprygm import kit, mismatch, spice, tables  # noqa: E402

NAME = "updown"
TITLE = "alternating (up-down) nfet translinear loop on a held tail, shared M4, flipped voltage followers"
RUNS = ROOT / "build" / "squarer" / NAME
IB = 1.0
STEP_MV = 1.0
MC_DECKS, MC_COPIES, MC_SEED = 6, 50, 3101

# Per squarer (p fed Ic + I1, m fed Ic - I1) the loop is M1 (diode, on the tail t), M2 (lifted), M3
# (lifted), M4 (diode, on t): Vgs1 + Vgs3 = Vgs2 + Vgs4. M2 and M3 share the source s, and M1 and
# M4 share t, so the body effect cancels in pairs. M4 is one diode for both squarers, so g3, its
# bias and its mismatch are common mode. M2 is a flipped voltage follower (its drain d2 drives the
# sink mf at s through the level shift nl), so it carries its bias exactly. M1 is fed with Ix plus
# a copy of I3 from an active pfet mirror (follower nf, sink nfs), so I1 - I3 = Ix and
# I1 + I3 = 2 IB + Ix^2 / (8 IB). The tail t is held at 0.22 to 0.32 V by its own flipped voltage
# follower (mq, mt), which lifts s clear of the sink's knee; a grounded tail (t = 0) needs M2 far
# weaker than the pair for that and pays with a coefficient that drifts with temperature.
# Read-out: the p sum is sunk from out by M3p itself and by M1cp, a copy of M1p. The m sum is
# sourced into out by pom (two copies of I3m) and by the bench's copy of Ic - I1, so
# Iom = sum p - sum m.
Device = namedtuple("Device", "name kind d g s w l nseg par group branch")

GROUNDED = {"loop": (5, 20, 4), "m2": (5, 20, 4, 4), "m4": (5, 20, 12), "pmos": (12, 16, 3),
            "bias_n": (2, 10, 2), "bias_p": (4, 16, 2), "p4_units": 4, "p2_units": 1,
            "mf": (4, 4, 1), "nf": (4, 1, 1), "shift": None, "tail": None,
            "i1_span": 0.78, "ic_span": 0.78, "i01": 0.05}
LIFTED = {"loop": (8, 16, 4), "m2": (8, 16, 4, 1), "m4": (8, 16, 4), "pmos": (12, 16, 3),
          "bias_n": (2, 10, 2), "bias_p": (2, 14, 4), "p4_units": 4, "p2_units": 4,
          "mf": (40, 1, 1), "nf": (4, 1, 1), "shift": (10, 1, 1),
          "tail": {"ref": (2, 20, 3), "follower": (20, 2, 1), "sink": (10, 2, 1)},
          "i1_span": 0.78, "ic_span": 0.78, "i01": 0.05}
SIZINGS = {
    "g0": dict(GROUNDED),
    "g1": dict(GROUNDED, mf=(20, 2, 1), shift=(2, 2, 1)),
    "t1": dict(LIFTED),
    "t2": dict(LIFTED, i1_span=1.2, ic_span=1.2),
    "t3": dict(LIFTED, i1_span=1.2, ic_span=1.2, loop=(4, 16, 2), m2=(4, 16, 2, 1), m4=(4, 16, 2),
               pmos=(6, 12, 2), bias_p=(1, 14, 2)),
    "t4": dict(LIFTED, i1_span=1.2, ic_span=1.2, loop=(6, 16, 3), m2=(6, 16, 3, 1), m4=(6, 16, 3),
               pmos=(9, 12, 3), bias_p=(1.5, 14, 3)),
}
NOTES = {
    "g0": "grounded tail, M2 four units at IB/4, no level shift",
    "g1": "grounded tail, M2 four units at IB/4, level-shifted follower",
    "t1": "lifted tail, every loop device at the pair's current density",
    "t2": "as t1 with I1 and Ic spans of 1.2 uA",
    "t3": "as t2 with a quarter of the area",
    "t4": "as t2 with about half the area",
}
CHOSEN = "t4"


def devices(z):
    loop, pmos, bn, bp = z["loop"], z["pmos"], z["bias_n"], z["bias_p"]
    tail = "t" if z["tail"] else "0"
    d = [Device("nb0", "nfet", "ibias", "ibias", "0", *bn, 4, "bias", None),
         Device("nb1", "nfet", "vpb", "ibias", "0", *bn, 1, "bias", None),
         Device("pb0", "pfet", "vpb", "vpb", "vdd", *bp, 1, "bias", "bias reference"),
         Device("p4", "pfet", "g3", "vpb", "vdd", *bp, z["p4_units"], "bias", "M4 bias source"),
         Device("m4", "nfet", "g3", "g3", tail, *z["m4"], 1, "loop", None)]
    if z["tail"]:
        t = z["tail"]
        d += [Device("mr", "nfet", "vr", "vr", "0", *t["ref"], 1, "tail", None),
              Device("ptr", "pfet", "vr", "vpb", "vdd", *bp, 1, "tail", "tail reference"),
              Device("mq", "nfet", "q", "vr", "t", *t["follower"], 1, "tail", None),
              Device("ptq", "pfet", "q", "vpb", "vdd", *bp, 1, "tail", "tail reference"),
              Device("mt", "nfet", "t", "q", "0", *t["sink"], 1, "tail", None)]
    for s in "pm":
        sink_gate = f"d2{s}"
        if z["shift"]:
            sink_gate = f"ls{s}"
            d += [Device(f"nl{s}", "nfet", "vdd", f"d2{s}", f"ls{s}", *z["shift"], 1, "follower", "followers"),
                  Device(f"nls{s}", "nfet", f"ls{s}", "ibias", "0", *bn, 1, "follower", None)]
        d += [Device(f"m1{s}", "nfet", f"g1{s}", f"g1{s}", tail, *loop, 1, "loop", None),
              Device(f"m2{s}", "nfet", f"d2{s}", f"g1{s}", f"s{s}", *z["m2"], "loop", None),
              Device(f"m3{s}", "nfet", "out" if s == "p" else "xm", "g3", f"s{s}", *loop, 1, "loop", None),
              Device(f"mf{s}", "nfet", f"s{s}", sink_gate, "0", *z["mf"], 1, "follower", None),
              Device(f"p2{s}", "pfet", f"d2{s}", "vpb", "vdd", *bp, z["p2_units"], "bias",
                     f"{s} squarer bias source"),
              Device(f"nf{s}", "nfet", "vdd", f"x{s}", f"pg{s}", *z["nf"], 1, "follower", "followers"),
              Device(f"nfs{s}", "nfet", f"pg{s}", "ibias", "0", *bn, 1, "follower", None),
              Device(f"pi{s}", "pfet", f"x{s}", f"pg{s}", "vdd", *pmos, 1, "flip", f"{s} flip mirror"),
              Device(f"pc{s}", "pfet", f"g1{s}", f"pg{s}", "vdd", *pmos, 1, "flip", f"{s} flip mirror")]
    d += [Device("m3cp", "nfet", "xp", "g3", "sp", *loop, 1, "flip", None),
          Device("m1cp", "nfet", "out", "g1p", tail, *loop, 1, "read-out", None),
          Device("pom", "pfet", "out", "pgm", "vdd", *pmos, 2, "subtraction", "m sum onto out")]
    return d


def segments(dev):
    """(instance, drain, source, unit, position) of every kit device of `dev`, drain end first."""
    out = []
    for k in range(dev.par):
        nodes = [dev.d] + [f"{dev.name}_{k}_{j}" for j in range(1, dev.nseg)] + [dev.s]
        for j in range(dev.nseg):
            out.append((f"{dev.name}_{k}_{j}", nodes[j], nodes[j + 1], k, j))
    return out


def supply_node(dev):
    return "vdd_" + dev.branch.lower().replace(" ", "_") if dev.branch else "vdd"


def cell(devs, gate_sources=False, suffix=""):
    """Instances of one cell; with gate_sources every kit device's gate is reached through a 0 V
    source of its own, so that its Vt can be stepped alone."""
    def net(n):
        if n == "0":
            return n
        return n + suffix
    lines, branches = [], []
    for dev in devs:
        for inst, dr, src, _, _ in segments(dev):
            if dev.branch and src == "vdd":
                src = supply_node(dev)
            if dev.branch and dr == "vdd":
                dr = supply_node(dev)
            body = "0" if dev.kind == "nfet" else "vdd"
            gate = net(dev.g)
            if gate_sources:
                lines.append(f"Vg{inst}{suffix} {gate} gg{inst}{suffix} 0")
                gate = f"gg{inst}{suffix}"
            lines.append(f"X{inst}{suffix} {net(dr)} {gate} {net(src)} {net(body)} {kit.device(dev.kind)} "
                         f"W={dev.w:g} L={dev.l:g} nf=1")
        if dev.branch and supply_node(dev) not in branches:
            branches.append(supply_node(dev))
    lines += [f"V{b}{suffix} {net('vdd')} {net(b)} 0" for b in branches]
    return lines


def branch_names(devs):
    names = {}
    for dev in devs:
        if dev.branch:
            names.setdefault(supply_node(dev), dev.branch)
    return names


def bench(i1, ic, suffix=""):
    """The bench's ideal sources on their own rail: IBIAS, the two squarer inputs and the read-out's
    copy of Ic - I1; out is held at VOM."""
    return [f"VDD{suffix} vdd{suffix} 0 {kit.VDD}",
            f"VSRC{suffix} vsrc{suffix} 0 {kit.VDD}",
            f"IBIAS{suffix} vsrc{suffix} ibias{suffix} {IB * 1e-6:.6e}",
            f"IXP{suffix} vsrc{suffix} g1p{suffix} {(ic + i1) * 1e-6:.6e}",
            f"IXM{suffix} vsrc{suffix} g1m{suffix} {(ic - i1) * 1e-6:.6e}",
            f"IADD{suffix} vsrc{suffix} out{suffix} {(ic - i1) * 1e-6:.6e}",
            f"VOUT{suffix} out{suffix} 0 {common.VOM}"]


def set_point(i1, ic, suffix=""):
    return [f"alter IXP{suffix} dc = {(ic + i1) * 1e-6:.9e}",
            f"alter IXM{suffix} dc = {(ic - i1) * 1e-6:.9e}",
            f"alter IADD{suffix} dc = {(ic - i1) * 1e-6:.9e}"]


def probe(inst, kind, q):
    return f"@m.x{inst.lower()}.m{kit.device(kind)}[{q}]"


def header(title, process, temp):
    return [f"* {title}", spice.lib_line(process), f".temp {temp}",
            ".options reltol=1e-6 abstol=1e-15 vntol=1e-9"]


STACK_TOPS = {"g3": "p4", "g1p": "pcp", "g1m": "pcm"}
LIVE = (("g1p", 0.5), ("g1m", 0.5), ("sp", 0.05), ("sm", 0.05))


def live(prefix=""):
    """1 where the loop is on; the loop also has a dead solution (M1 off, g1 pulled low)."""
    return " * ".join(f"(v({prefix}{n}) gt {v:g})" for n, v in LIVE)
NODES = ("g3", "g1p", "g1m", "sp", "sm", "d2p", "d2m", "xp", "xm", "pgp", "pgm", "vpb")


def node_list(devs):
    nets = {n for d in devs for n in (d.d, d.g, d.s)}
    return [n for n in NODES + ("t", "q", "vr", "lsp", "lsm") if n in nets]


def tops(devs):
    """The drain-end kit device of every unit, which is saturated when the whole unit is."""
    return [(dev, inst) for dev in devs for inst, _, _, _, j in segments(dev) if j == 0]


def grid_deck(devs, r, corner):
    process, temp = common.CORNERS[corner]
    i1s, ics = common.grid(r)
    points = check_points(r)
    lines = header(f"updown grid {corner}", process, temp) + cell(devs) + bench(i1s[0], ics[0])
    lines += [".control", "set numdgt=12"]
    state = live()
    names = []
    for k, (i1, ic) in enumerate(zip(i1s, ics)):
        lines += set_point(i1, ic) + ["op", f"let iom_{k} = -i(vout)*1e6", f"print iom_{k}",
                                      f"let live_{k} = {state}", f"print live_{k}"]
        names += [f"iom_{k}", f"live_{k}"]
    for p, (i1, ic) in enumerate(points):
        lines += set_point(i1, ic) + ["op"]
        for dev, inst in tops(devs):
            v = f"mg_{inst}_{p}"
            lines += [f"let {v} = abs({probe(inst, dev.kind, 'vds')}) - abs({probe(inst, dev.kind, 'vdsat')})",
                      f"print {v}"]
            names.append(v)
        for n in node_list(devs):
            lines += [f"let v_{n}_{p} = v({n})", f"print v_{n}_{p}"]
            names.append(f"v_{n}_{p}")
        if p == 0:
            lines += ["let iom_fs = -i(vout)*1e6", "print iom_fs", "let idd = -i(vdd)*1e6", "print idd",
                      f"let weak = {probe('m3p_0_0', 'nfet', 'id')}*1e6", "print weak"]
            names += ["iom_fs", "idd", "weak"]
            for b in branch_names(devs):
                lines += [f"let i_{b} = i(v{b})*1e6", f"print i_{b}"]
                names.append(f"i_{b}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def check_points(r):
    """The full-scale point first, then the other three corners of the grid."""
    (a, b), (c, d) = r["i1"], r["ic"]
    return [(b, d), (a, c), (a, d), (b, c)]


def run_corner(devs, r, corner, folder):
    deck, names = grid_deck(devs, r, corner)
    log = spice.run(deck, folder / corner, "grid")
    got = spice.printed(log, names)
    i1s, ics = common.grid(r)
    dead = dead_points([got[f"live_{k}"] for k in range(len(i1s))])
    if dead:
        raise spice.SpiceError(f"{corner}: {len(dead)} grid points settled with the loop off, "
                               f"first at I1 {i1s[dead[0]]:.3f}, Ic {ics[dead[0]]:.3f} uA")
    iom = np.array([got[f"iom_{k}"] for k in range(len(i1s))])
    figures = common.cell_figures(i1s, ics, iom)
    branches = {name: got[f"i_{b}"] for b, name in branch_names(devs).items()}
    check_branches(branches, got["idd"], corner)
    margins = {}
    for dev, inst in tops(devs):
        for p in range(len(check_points(r))):
            margins.setdefault(dev.name, []).append(got[f"mg_{inst}_{p}"])
    nodes = {n: [got[f"v_{n}_{p}"] for p in range(len(check_points(r)))] for n in node_list(devs)}
    return {"figures": figures, "iom": iom, "branches": branches, "iom_fs": got["iom_fs"], "weak": got["weak"],
            "margins": {name: min(v) for name, v in margins.items()}, "nodes": nodes}


def dead_points(flags):
    """Indices of grid points whose state flag is not exactly 1."""
    return [k for k, f in enumerate(flags) if f != 1]


def check_branches(branches, total, where, tolerance=1e-3):
    """The supply branches must add up to the VDD source's current, within `tolerance` uA."""
    if not branches:
        raise spice.SpiceError(f"{where}: no supply branches")
    if not all(math.isfinite(v) for v in branches.values()) or not math.isfinite(total):
        raise spice.SpiceError(f"{where}: a supply current is not finite")
    if abs(sum(branches.values()) - total) > tolerance:
        raise spice.SpiceError(f"{where}: branches sum to {sum(branches.values()):.4f} uA, "
                               f"VDD gives {total:.4f} uA")


def gm_id_at(kind, process, temp, w, l, current_ua):
    """gm/ID of a device of W/L = w/l at `current_ua`, read from the tables of its finger width w at
    L = 16 um and scaled in L to the same W/L (VDS 0.6 V, VSB 0)."""
    table = tables.load(kind, process, temp, w)
    vgs = np.arange(0.2, 1.8, 0.0025)
    density = table.lookup("id_w", 16.0, vgs, 0.6, 0.0) * table.width_um / (16.0 * w / l)
    if not density[0] < current_ua * 1e-6 < density[-1]:
        raise ValueError(f"{current_ua} uA lies outside the table for W/L {w}/{l}")
    v = float(np.interp(current_ua * 1e-6, density, vgs))
    return float(table.lookup("gm_id", 16.0, v, 0.6, 0.0))


def least(values):
    """(name, value) of the least value; an empty or non-finite set fails."""
    if not values:
        raise ValueError("no values to compare")
    if not all(math.isfinite(v) for v in values.values()):
        raise ValueError("a value is not finite")
    name = min(values, key=lambda n: values[n])
    return name, values[name]


def greatest(values):
    name, v = least({k: -x for k, x in values.items()})
    return name, -v


def sensitivity_deck(devs, point):
    """Iom at the point with each kit device's gate stepped by +-STEP_MV, one at a time."""
    i1, ic = point
    lines = header("updown sensitivities tt", "tt", 27) + cell(devs, gate_sources=True) + bench(i1, ic)
    lines += [".control", "set numdgt=12", "op", "let iom0 = -i(vout)*1e6", "print iom0",
              f"let live0 = {live()}", "print live0"]
    names = ["iom0", "live0"]
    step = STEP_MV * 1e-3
    for dev in devs:
        for inst, *_ in segments(dev):
            lines += [f"alter vg{inst} dc = {step:g}", "op", f"let up_{inst} = -i(vout)*1e6",
                      f"print up_{inst}", f"alter vg{inst} dc = {-step:g}", "op",
                      f"let dn_{inst} = -i(vout)*1e6", f"print dn_{inst}", f"alter vg{inst} dc = 0"]
            names += [f"up_{inst}", f"dn_{inst}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def sigma_terms(devs, got, avt, bo):
    """Pelgrom terms per kit device (each has its own Vt draw), gathered per device of the cell."""
    per = {}
    for dev in devs:
        for inst, *_ in segments(dev):
            # a gate step up is a Vt step down
            slope = (got[f"dn_{inst}"] - got[f"up_{inst}"]) / (2e-3 * STEP_MV)
            per[inst] = (dev.kind, dev.w, dev.l, slope)
    rows, total = common.pelgrom_terms(per, avt, bo)
    by_inst = {row[0]: row for row in rows}
    terms, groups = [], {}
    for dev in devs:
        insts = [inst for inst, *_ in segments(dev)]
        out = math.sqrt(sum(by_inst[i][-1] ** 2 for i in insts))
        shift = sum(by_inst[i][4] for i in insts)
        length = dev.l * dev.nseg
        sigma_vt = avt[dev.kind] / math.sqrt(dev.w * length * dev.par)
        terms.append([dev.name, dev.kind, dev.w, length, shift, sigma_vt, out])
        groups[dev.group] = math.sqrt(groups.get(dev.group, 0) ** 2 + out ** 2)
    terms.sort(key=lambda t: -t[-1])
    return terms, groups, total


def mc_deck(devs, point, seed, copies):
    i1, ic = point
    sub = [".subckt updown_cell vdd ibias g1p g1m out"]
    sub += cell(devs)
    sub += [".ends"]
    lines = [f"* updown monte carlo seed {seed}", spice.lib_line("tt_mm"), ".temp 27",
             f".options seed={seed} reltol=1e-6 abstol=1e-15 vntol=1e-9"] + sub
    for c in range(copies):
        x = f"_{c}"
        lines += bench(i1, ic, x)
        lines.append(f"Xc{c} vdd{x} ibias{x} g1p{x} g1m{x} out{x} updown_cell")
    lines += [".control", "set numdgt=12", "op"]
    names = []
    for c in range(copies):
        state = live(f"xc{c}.").replace(f"xc{c}.g1p", f"g1p_{c}").replace(f"xc{c}.g1m", f"g1m_{c}")
        lines += [f"let iom_{c} = -i(vout_{c})*1e6", f"print iom_{c}", f"let live_{c} = {state}", f"print live_{c}"]
        names += [f"iom_{c}", f"live_{c}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def area(devs):
    every = sum(d.w * d.l * d.nseg * d.par for d in devs)
    matched = sum(d.w * d.l * d.nseg * d.par for d in devs if d.group not in ("follower", "tail"))
    return every, matched


def describe(z):
    w, l, n = z["loop"]
    pw, pl, pn = z["pmos"]
    return (f"loop nfet W/L {w:g}/{l * n:g}, M2 {z['m2'][0]:g}/{z['m2'][1] * z['m2'][2]:g} x{z['m2'][3]}, "
            f"pfet mirrors {pw:g}/{pl * pn:g}, I1 span {z['i1_span']:g} uA, Ic span {z['ic_span']:g} uA")


def evaluate(name, z, workers, mc=False):
    folder = RUNS / name
    devs = devices(z)
    first = common.ranges(z["i1_span"], z["ic_span"], z["i01"], 0.0)
    tt0 = run_corner(devs, first, "tt", folder / "first")
    y = tt0["figures"]["y"]
    r = common.ranges(z["i1_span"], z["ic_span"], z["i01"], y) if abs(y) > 0.005 else first
    r["y_first"] = y

    jobs = {c: (lambda c=c: run_corner(devs, r, c, folder)) for c in common.CORNERS}
    point = common.sigma_point(r)
    deck, names = sensitivity_deck(devs, point)
    jobs["sigma"] = lambda: spice.printed(spice.run(deck, folder / "sigma", "sens"), names)
    if mc:
        for k in range(MC_DECKS):
            mdeck, mnames = mc_deck(devs, point, MC_SEED + k, MC_COPIES)
            jobs[f"mc{k}"] = (lambda mdeck=mdeck, mnames=mnames, k=k:
                              spice.printed(spice.run(mdeck, folder / f"mc{k}", "mc"), mnames))
    done = spice.run_all(jobs, workers)

    if dead_points([done["sigma"]["live0"]]):
        raise spice.SpiceError("the sensitivity deck settled with the loop off")
    tt = done["tt"]["figures"]
    avt = {kind: mismatch.load()[kind]["avt_mv_um"] for kind in kit.DEVICES}
    terms, groups, total = sigma_terms(devs, done["sigma"], avt, tt["bo"])
    m = common.mapping(tt["a"], tt["x"], tt["y"], r, total / tt["bo"])
    corners, headroom = {}, {}
    tops_v, reach_v = {}, {}
    for c in common.CORNERS:
        res = done[c]
        cell_rows = dict(res["branches"])
        rows, block = common.block_supply(cell_rows, m, res["iom_fs"])
        device, margin = least(res["margins"])
        corners[c] = dict(res["figures"], supply_cell_ua=cell_rows, supply_block_rows_ua=rows,
                          supply_block_ua=block, iom_fs_ua=res["iom_fs"],
                          margin_min_v=margin, margin_device=device,
                          nodes_v={n: [min(v), max(v)] for n, v in res["nodes"].items()})
        if c in common.COLD:
            headroom[c] = res["margins"]
        for n, source in STACK_TOPS.items():
            tops_v[(n, c)] = max(res["nodes"][n])
            # the node plus its source's vdsat is VDD less the source's margin
            reach_v[(n, c)] = kit.VDD - res["margins"][source]
    (tn, tc), tv = greatest(tops_v)
    (rn, rc), rv = greatest(reach_v)

    sigma = {"point": list(point), "iom_ua": done["sigma"]["iom0"], "bo": tt["bo"],
             "avt_mv_um": avt, "step_mv": STEP_MV, "terms": terms, "groups_ua": groups,
             "terms_columns": ["device", "kind", "w_um", "l_um (all segments)",
                               "dIom/dVt for the whole device, uA/V", "sigma Vt of the whole device, mV",
                               "out_ua, root-sum-square over its kit devices, each with its own draw"],
             "pelgrom_out_ua": total, "mc_out_ua": None, "mc_samples": 0, "mc_seeds": [],
             "mc_mean_ua": None}
    if mc:
        for k in range(MC_DECKS):
            got = done[f"mc{k}"]
            dead = dead_points([got[f"live_{c}"] for c in range(MC_COPIES)])
            if dead:
                raise spice.SpiceError(f"monte carlo seed {MC_SEED + k}: {len(dead)} copies settled with the loop off")
        samples = [tt["bo"] * done[f"mc{k}"][f"iom_{c}"] for k in range(MC_DECKS) for c in range(MC_COPIES)]
        sigma.update(mc_out_ua=common.sample_sigma(samples), mc_samples=len(samples),
                     mc_seeds=[MC_SEED + k for k in range(MC_DECKS)],
                     mc_mean_ua=float(np.mean(samples)), nominal_out_ua=tt["bo"] * done["sigma"]["iom0"])
    w, l, n = z["loop"]
    weak = {"i3p_ua": done["tt"]["weak"], "of_ib": done["tt"]["weak"] / IB,
            "gm_id_tt": gm_id_at("nfet", "tt", 27, w, l * n, done["tt"]["weak"])}
    every, matched = area(devs)
    return {"devices": devs, "ranges": r, "corners": corners, "headroom": headroom,
            "stack_top": {"v": tv, "node": tn, "corner": tc, "plus_source_vdsat_v": rv,
                          "plus_source_vdsat_node": rn, "plus_source_vdsat_corner": rc}, "sigma": sigma,
            "mapping": m, "area_um2": every, "matched_area_um2": matched, "weak_side": weak}


def summary(name, z, e):
    c3 = [e["corners"][c]["c3"] for c in common.CORNERS]
    c3tt = e["corners"]["tt"]["c3"]
    spread = (100 * (min(c3) / c3tt - 1), 100 * (max(c3) / c3tt - 1))
    cold = min(e["corners"][c]["margin_min_v"] for c in common.COLD)
    worst = least({c: e["corners"][c]["margin_min_v"] for c in common.CORNERS})
    where = f"{e['corners'][worst[0]]['margin_device']} at {worst[0]}"
    half = 100 * (max(c3) - min(c3)) / (max(c3) + min(c3))
    return (f"{name} ({NOTES[name]}): {describe(z)}: c3 {spread[0]:+.1f} to {spread[1]:+.1f} % of tt ({c3tt:.4f} /uA), "
            f"+-{half:.1f} % about its middle, "
            f"residual up to {max(e['corners'][c]['residual_pct_fs'] for c in common.CORNERS):.2f} % FS, "
            f"block supply up to {max(e['corners'][c]['supply_block_ua'] for c in common.CORNERS):.1f} uA, "
            f"least cold margin {cold:+.3f} V, least margin {worst[1]:+.3f} V ({where}), "
            f"stack top {e['stack_top']['v']:.3f} V, "
            f"Pelgrom output sigma {e['sigma']['pelgrom_out_ua']:.3f} uA (bo {e['sigma']['bo']:.1f}), "
            f"matched area {e['matched_area_um2']:.0f} um2")


def report(e):
    print("supply at full scale, tt (uA):")
    for k, v in e["corners"]["tt"]["supply_block_rows_ua"].items():
        print(f"  {k:58}{v:8.3f}")
    print(f"{'corner':9}{'c3 /uA':>9}{'resid %FS':>11}{'block uA':>10}{'margin V':>10}  device")
    for c, v in e["corners"].items():
        print(f"{c:9}{v['c3']:9.4f}{v['residual_pct_fs']:11.3f}{v['supply_block_ua']:10.2f}"
              f"{v['margin_min_v']:10.3f}  {v['margin_device']}")
    s = e["sigma"]
    print(f"sigma at Iin = 0 (I1 {s['point'][0]:.3f}, Ic {s['point'][1]:.3f} uA), bo {s['bo']:.2f}: "
          f"Pelgrom {s['pelgrom_out_ua']:.4f} uA"
          + (f", Monte Carlo {s['mc_out_ua']:.4f} uA over {s['mc_samples']}" if s["mc_out_ua"] else ""))
    for g, v in sorted(s["groups_ua"].items(), key=lambda kv: -kv[1]):
        print(f"  {g:12}{v:8.4f} uA")
    for t in s["terms"][:12]:
        print(f"  {t[0]:6}{t[1]:5} {t[2]:g}/{t[3]:g}  dIom/dVt {t[4]:9.3f} uA/V  sigma Vt {t[5]:.3f} mV  "
              f"out {t[6]:.4f} uA")
    print(f"stack top {e['stack_top']['v']:.3f} V ({e['stack_top']['node']}, {e['stack_top']['corner']}), "
          f"with its source's vdsat {e['stack_top']['plus_source_vdsat_v']:.3f} V, "
          f"matched area {e['matched_area_um2']:.0f} um2")
    k = e["weak_side"]
    print(f"weak side at full scale, tt: I3p {k['i3p_ua']:.3f} uA ({k['of_ib']:.2f} IB), gm/ID {k['gm_id_tt']:.1f} /V")


def results(name, z, e, tried, command):
    devs = e["devices"]
    return {"name": NAME, "title": TITLE, "run": command, "sizing": name, "ib_ua": IB,
            "ranges": e["ranges"],
            "sizes": {d.name: {"kind": d.kind, "w_um": d.w, "l_um": d.l * d.nseg, "segments": d.nseg,
                               "units": d.par, "group": d.group} for d in devs},
            "matched_area_um2": e["matched_area_um2"], "area_all_um2": e["area_um2"],
            "readout_adds_back": "Ic - I1, sourced into out (a copy of Ic and of I1)",
            "corners": e["corners"], "headroom": e["headroom"],
            "stack_top_max_v": e["stack_top"]["v"], "stack_top": e["stack_top"],
            "weak_side_full_scale_tt": e["weak_side"],
            "mapping_tt": e["mapping"], "sigma": e["sigma"], "tried": tried}


def selftest():
    def fails(fn, *args):
        try:
            fn(*args)
        except (ValueError, spice.SpiceError, tables.TableError):
            return True
        return False

    assert least({"a": 0.2, "b": 0.1}) == ("b", 0.1)
    assert least({"b": 0.1, "a": 0.2}) == ("b", 0.1)
    assert least({"a": -0.001, "b": 0.0}) == ("a", -0.001)
    assert greatest({"a": 1.2, "b": 1.3}) == ("b", 1.3)
    assert greatest({"b": 1.3, "a": 1.2}) == ("b", 1.3)
    assert fails(least, {}) and fails(least, {"a": float("nan"), "b": 0.1})
    assert dead_points([1.0, 1.0, 0.0, 1.0]) == [2] and dead_points([1.0, 1.0]) == []
    check_branches({"a": 1.0, "b": 2.0}, 3.0009, "case")
    assert fails(check_branches, {"a": 1.0, "b": 2.0}, 3.0011, "case")
    assert fails(check_branches, {"a": 1.0, "b": 2.0}, 2.9989, "case")
    assert fails(check_branches, {}, 0.0, "case")
    assert fails(check_branches, {"a": float("nan")}, 1.0, "case")
    assert fails(gm_id_at, "nfet", "tt", 27, 6, 48, 1e6)
    assert fails(gm_id_at, "nfet", "nokit", 27, 6, 48, 1.0)
    d = Device("x", "nfet", "d", "g", "s", 1, 2, 3, 2, "loop", None)
    seg = segments(d)
    assert len(seg) == 6 and seg[0][1] == "d" and seg[2][2] == "s" and seg[0][2] == seg[1][1]
    print("selftest passed")


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mc", action="store_true")
    ap.add_argument("-j", type=int, default=None)
    ap.add_argument("--sizing", default=CHOSEN, choices=sorted(SIZINGS))
    ap.add_argument("--only", action="store_true", help="leave out the other sizings")
    ap.add_argument("--selftest", action="store_true")
    args = ap.parse_args(argv)
    if args.selftest:
        selftest()
        return 0
    workers = min(2, spice.workers(args.j))
    names = [args.sizing] if args.only else [args.sizing] + [n for n in SIZINGS if n != args.sizing]
    tried, chosen = [], None
    for n in names:
        e = evaluate(n, SIZINGS[n], workers, mc=args.mc and n == args.sizing)
        tried.append(summary(n, SIZINGS[n], e) + (" (kept)" if n == args.sizing else ""))
        if n == args.sizing:
            chosen = e
    report(chosen)
    for t in tried:
        print(t)
    command = "python studies/squarer/updown.py " + " ".join(argv)
    path = common.write(NAME, results(args.sizing, SIZINGS[args.sizing], chosen, tried, command.strip()))
    print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
