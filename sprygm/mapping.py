"""The mapping solver: the block's mirrors and offsets from the gain cell's fit.

    python -m sprygm.mapping [--record FILE] [--fit FILE] [--out FILE]

The block (plan section 1.1, the paper's equations 14 to 16, with the standing leg of case S1):

    I1 = b1 Iin + I01        Ic = bc Io + I0c        Ialpha6 = bo (Iom + Ik) - I0o - b11 Io

and the gain cell's bilinear fit Iom = c0 + c1 I1 + c2 Ic + c3 I1 Ic = a (I1 + x)(Ic + y) + (c0 - a x y),
with a = c3, x = c2 / c3 and y = c1 / c3. Put together, the block's coefficients are

    C3 = bo b1 bc c3                       C1 = bo b1 (c1 + c3 I0c) = bo a b1 (I0c + y)
    C2 = bo bc (c2 + c3 I01) - b11         C0 = bo (c0 + c1 I01 + c2 I0c + c3 I01 I0c + Ik) - I0o

and the four conditions of the target law (C3 = 0.59264 /uA, C1 = 0.074, C2 = C0 = 0) give bo,
I0c, b11 and I0o once b1, bc and I01 are chosen (the record's spans and I01). Ik lifts the current
into the output mirror at Iin = 0 to standing_sigmas x sigma_out_ua / bo at every corner, at Io = 0
and at 2.5 uA (second review, case S1). Every gain is a ratio of whole unit counts and every offset
a ratio of IBIAS, each side at most max_units: the one with the fewest units whose effect on the
coefficient it sets stays inside that coefficient's share at every corner.
"""
import argparse
import math
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

import numpy as np

from . import gaincell, kit, size, sizing, tables

ROOT = Path(__file__).resolve().parent.parent
FIT = ROOT / "design" / "gaincell.fit.toml"
OUT = ROOT / "design" / "mapping.sizing.toml"

K_PRODUCT = 0.59264     # /uA, the law's Io Iin coefficient
K_IIN = 0.074           # the law's Iin coefficient
IO_OFFSET = gaincell.IO_OFFSET   # 0.12487 uA: Ic + y = bc (Io + 0.12487)
IIN_MAX, IO_MAX = 5.0, 2.5
FULL_SCALE = 7.778
VOUT = 0.9              # the IOUT pin in every bench
NOMINAL = "tt"
SHARES = {"c3": "c3_share_pct", "c1": "c1_share_pct", "c2": "c2_share_pct_fs", "c0": "c0_share_pct_fs"}
SETTINGS = ("max_units", "sigma_out_ua", "standing_sigmas", "supply_budget_ua", "references",
            "output_sigma_pct") + tuple(SHARES.values())
COEFFICIENTS = ("c0", "c1", "c2", "c3")
SCALES = {"c3": K_PRODUCT, "c1": K_IIN, "c2": FULL_SCALE / IO_MAX, "c0": FULL_SCALE}
SETS = {"bo": "c3", "i0c": "c1", "b11": "c2", "ik": "c0", "i0o": "c0"}
SHOWN = {"c3": "c3", "c1": "c1", "c2": "c2 x 2.5 uA", "c0": "c0"}
SCALE_NAMES = {"c3": "of 0.59264 /uA", "c1": "of 0.074", "c2": "FS", "c0": "FS"}
OFFSETS = ("i01", "i0c", "ik", "i0o")
SPAN_TOLERANCE = 1e-9


class MappingError(ValueError):
    """The fit or the settings cannot be read, or no mapping meets a constraint."""


def _number(v) -> bool:
    return not isinstance(v, bool) and isinstance(v, (int, float)) and math.isfinite(v)


def least_outputs(lo: float, hi: float, q: int, max_units: int):
    """The fewest output units p (at most max_units) with lo <= p/q <= hi, or None."""
    slack = 1e-12 * max(1.0, abs(hi))
    p = max(0, math.ceil((lo - slack) * q))
    return p if p <= max_units and p <= (hi + slack) * q else None


def fewest(value: float, within: float, max_units: int) -> tuple:
    """(p, q): the ratio p/q with the fewest units p + q (0 <= p, 1 <= q, each at most max_units) that
    lies within `within` of value.

    p + q is the pair's whole gate. The simplest fraction inside a window has both the least p and
    the least q, so it is the only one with the fewest units, and counting the larger side alone
    would pick it too."""
    if not (_number(value) and value >= 0 and _number(within) and within >= 0):
        raise MappingError(f"a ratio of unit counts cannot be {value!r} within {within!r}")
    best = None
    for q in range(1, max_units + 1):
        p = least_outputs(value - within, value + within, q, max_units)
        if p is not None and (best is None or p + q < sum(best)):
            best = (p, q)
    if best is None:
        raise MappingError(f"no ratio of at most {max_units} units lies within {within:.4g} of {value:.6g}")
    return best


def exact_ratio(what: str, value: float, max_units: int) -> Fraction:
    """A design choice that must already be a unit-count ratio."""
    try:
        f = Fraction(*fewest(value, SPAN_TOLERANCE, max_units))
    except MappingError:
        raise MappingError(f"{what} = {value:g} is no ratio of at most {max_units} units") from None
    if f == 0:
        raise MappingError(f"{what} must be above zero")
    return f


def window(fit: dict, m: dict, key: str, share_pct: float) -> float:
    """How far m[key] may move before its effect on the coefficient it sets leaves share_pct of that
    coefficient's scale at some corner. Every block coefficient is linear in each quantity."""
    term = SETS[key]
    slope = max(abs(coefficients(fit[c], {**m, key: m[key] + 1.0})[term] - coefficients(fit[c], m)[term])
                for c in kit.SIGNOFF_CORNERS)
    if not slope > 0:
        raise MappingError(f"{key} does not move {term}: no share to hold it to")
    return share_pct / 100 * SCALES[term] / slope


def settings(rec: dict) -> dict:
    m = rec.get("mapping")
    if not isinstance(m, dict):
        raise MappingError("sizing record has no [mapping]")
    for key in SETTINGS:
        if not _number(m.get(key)) or m[key] <= 0:
            raise MappingError(f"[mapping] {key} must be a number above zero")
    for key in ("max_units", "references"):
        if not isinstance(m[key], int):
            raise MappingError(f"[mapping] {key} must be a whole number")
    return m


def read_fit(path: Path) -> dict:
    """The fit of the gain cell (sprygm.fit): {corner: {c0..c3, idd_max}} with its [made_at]."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"no fit at {path}: run make fit")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MappingError(f"{path} cannot be read: {error}") from None
    return check_fit(data, str(path))


def check_fit(data: dict, where: str = "fit") -> dict:
    made = data.get("made_at")
    if not isinstance(made, dict):
        raise MappingError(f"{where} has no [made_at]")
    missing = [c for c in kit.SIGNOFF_CORNERS if c not in data]
    if missing:
        raise MappingError(f"{where} lacks the corners {', '.join(missing)}")
    for c in kit.SIGNOFF_CORNERS:
        for key in COEFFICIENTS + ("idd_max",):
            if not _number(data[c].get(key)):
                raise MappingError(f"{where} [{c}] {key} is missing or not a finite number")
        if data[c]["c3"] <= 0:
            raise MappingError(f"{where} [{c}] c3 = {data[c]['c3']:g}: no product to map")
    for key in ("i1_checked", "ic_checked"):
        r = made.get(key)
        if not (isinstance(r, list) and len(r) == 2 and all(_number(v) for v in r) and r[0] < r[1]):
            raise MappingError(f"{where} [made_at] {key} must be [low, high]")
    return data


def same_settings(fit: dict, g: dict):
    """A fit made at other gain-cell settings than the record's is stale."""
    made = fit["made_at"]
    for key in gaincell.SETTINGS + (gaincell.OFFSET_KEY, gaincell.GUARD_KEY):
        if not _number(made.get(key)) or abs(made[key] - g[key]) > 1e-6 * max(1.0, abs(g[key])):
            raise MappingError(f"the fit was made at {key} = {made.get(key)!r}, the record holds {g[key]!r}: "
                               "run make fit")


def coefficients(cell: dict, m: dict) -> dict:
    """The block's C0..C3 from one corner's cell fit and a mapping (exact for a bilinear cell)."""
    c0, c1, c2, c3 = (cell[k] for k in COEFFICIENTS)
    return {"c3": m["bo"] * m["b1"] * m["bc"] * c3,
            "c1": m["bo"] * m["b1"] * (c1 + c3 * m["i0c"]),
            "c2": m["bo"] * m["bc"] * (c2 + c3 * m["i01"]) - m["b11"],
            "c0": m["bo"] * (c0 + c1 * m["i01"] + c2 * m["i0c"] + c3 * m["i01"] * m["i0c"] + m["ik"]) - m["i0o"]}


def law_errors(c: dict) -> dict:
    """How far block coefficients lie from the law: c3 and c1 in % of the law's, c0 and c2 x 2.5 uA
    in % of full scale."""
    return {"c3_pct": 100 * (c["c3"] / K_PRODUCT - 1), "c1_pct": 100 * (c["c1"] / K_IIN - 1),
            "c0_pct_fs": 100 * abs(c["c0"]) / FULL_SCALE, "c2_pct_fs": 100 * abs(c["c2"]) * IO_MAX / FULL_SCALE}


def cell_iom(cell: dict, i1, ic):
    return cell["c0"] + cell["c1"] * i1 + cell["c2"] * ic + cell["c3"] * i1 * ic


def standing(cell: dict, m: dict, ik: float = 0.0) -> float:
    """The least current into the output mirror at Iin = 0 over Io in 0..2.5 uA (linear in Io)."""
    return min(cell_iom(cell, m["i01"], m["bc"] * io + m["i0c"]) + ik for io in (0.0, IO_MAX))


def least_input(cell: dict, m: dict) -> float:
    """The least current into the output mirror over the whole grid (bilinear: at a grid corner)."""
    return min(cell_iom(cell, m["b1"] * iin + m["i01"], m["bc"] * io + m["i0c"]) + m["ik"]
               for iin in (0.0, IIN_MAX) for io in (0.0, IO_MAX))


def supply(cell: dict, m: dict, ibias: float, references: int) -> dict:
    """The block's supply at full scale, branch by branch, as the block draws it (the supply bench
    measures it): the cell's largest simulated current into VDD (summer-subtractor, with Ic drawn
    from its own diode, and squarers), I01 / b1 sourced into IIN's converter (Iin and Io come from
    their pins), the output mirror's input and output at the largest Iom, a reference branch of
    IBIAS for each offset diode, and IBIAS."""
    iom_max = max(cell_iom(cell, m["b1"] * iin + m["i01"], m["bc"] * io + m["i0c"])
                  for iin in (0.0, IIN_MAX) for io in (0.0, IO_MAX))
    rows = {"cell, largest over the grid (simulated)": cell["idd_max"],
            "I01 / b1 into IIN's converter": m["i01"] / m["b1"],
            "output mirror input Iom + Ik": iom_max + m["ik"],
            "output mirror output bo (Iom + Ik)": m["bo"] * (iom_max + m["ik"]),
            f"references of the offsets, {references} x IBIAS": references * ibias,
            "IBIAS": ibias}
    return rows


def solve(rec: dict, fit: dict) -> dict:
    """The mapping, its constraints' figures and the predicted block coefficients at every corner.

    Raises MappingError naming the first constraint that no mapping of these choices meets."""
    s = settings(rec)
    g = gaincell.check(rec)
    same_settings(fit, g)
    units, ibias = s["max_units"], g["ib_ua"]
    tt = fit[NOMINAL]
    a, x, y = tt["c3"], tt["c2"] / tt["c3"], tt["c1"] / tt["c3"]

    # the choices: spans and I01 (unit-count ratios of the inputs and of IBIAS)
    f = {"b1": exact_ratio("b1 = i1_span_ua / 5 uA", g["i1_span_ua"] / IIN_MAX, units),
         "bc": exact_ratio("bc = ic_span_ua / 2.5 uA", g["ic_span_ua"] / IO_MAX, units),
         "i01": exact_ratio("I01 / IBIAS", g["i01_ua"] / ibias, units)}
    b1, bc, i01 = float(f["b1"]), float(f["bc"]), float(f["i01"]) * ibias

    # the four conditions and the standing leg in turn, each from the values already rounded, so that
    # b11, Ik and I0o take up the rounding of bo and I0c where they can; C3 and C1 keep it
    m = {"b1": b1, "bc": bc, "bo": 0.0, "i01": i01, "i0c": 0.0, "b11": 0.0, "ik": 0.0, "i0o": 0.0}
    pairs, shares = {}, {}

    def take(key, value, scale=1.0):
        share = s[SHARES[SETS[key]]]
        m[key] = value
        within = window(fit, m, key, share)
        pairs[key] = fewest(value / scale, within / scale, units)
        m[key] = pairs[key][0] / pairs[key][1] * scale
        shares[key] = {"exact": value, "term": SETS[key], "share_pct": share,
                       "effect_pct": share * abs(m[key] - value) / within}

    take("bo", K_PRODUCT / (a * b1 * bc))
    take("i0c", IO_OFFSET * bc - y, ibias)
    b11 = m["bo"] * a * bc * (i01 + x)
    if b11 < 0:
        raise MappingError(f"b11 = {b11:.4g} < 0 (I01 + x = {i01 + x:.4g} uA): the Io term would need a source; "
                           "raise I01")
    take("b11", b11)
    bo, i0c = m["bo"], m["i0c"]

    # the standing leg: the least current into the output mirror at Iin = 0, at every corner
    need = s["standing_sigmas"] * s["sigma_out_ua"] / bo
    short = max(need - standing(fit[c], m) for c in kit.SIGNOFF_CORNERS)
    ik = max(short, 0.0)
    i0o = bo * (tt["c0"] + tt["c1"] * i01 + tt["c2"] * i0c + tt["c3"] * i01 * i0c)
    if i0o + bo * ik < 0:
        raise MappingError(f"I0o = {i0o + bo * ik:.4g} uA < 0: the constant term would need a source")

    # Ik and I0o on one diode, so that their errors cancel in c0 and one IBIAS branch feeds both. The
    # diode takes the input count with the fewest units in all, I0o taking up Ik's rounding on each.
    # Ik moves no coefficient once I0o takes it up, so its excess over the need is held to c0's share
    # as though I0o did not.
    m["ik"], m["i0o"] = ik, i0o + bo * ik
    within = {key: window(fit, m, key, s[SHARES["c0"]]) / ibias for key in ("ik", "i0o")}
    best = None
    for q in range(1, units + 1):
        pk = least_outputs(ik / ibias, ik / ibias + within["ik"], q, units)
        if pk is None:
            continue
        centre = (i0o + bo * pk / q * ibias) / ibias
        po = least_outputs(centre - within["i0o"], centre + within["i0o"], q, units)
        if po is not None and (best is None or q + pk + po < sum(best)):
            best = (pk, po, q)
    if best is None:
        raise MappingError(f"no input count of at most {units} units holds Ik and I0o in c0's share")
    pk, po, q = best
    pairs["ik"], pairs["i0o"] = (pk, q), (po, q)
    for key, exact, count in (("ik", ik, pk), ("i0o", i0o + bo * pk / q * ibias, po)):
        m[key] = count / q * ibias
        shares[key] = {"exact": exact, "term": "c0", "share_pct": s[SHARES["c0"]],
                       "effect_pct": s[SHARES["c0"]] * abs(m[key] - exact) / (within[key] * ibias)}
    f.update((key, Fraction(*pairs[key])) for key in pairs)
    pairs.update((key, (f[key].numerator, f[key].denominator)) for key in ("b1", "bc", "i01"))

    # constraints
    made = fit["made_at"]
    ranges = {"i1": (i01, i01 + b1 * IIN_MAX), "ic": (i0c, i0c + bc * IO_MAX)}
    for key, (lo, hi) in ranges.items():
        c_lo, c_hi = made[f"{key}_checked"]
        if lo < c_lo or hi > c_hi:
            raise MappingError(f"{key.upper()} spans {lo:.4g} .. {hi:.4g} uA, outside the range the gain cell was "
                               f"fitted and checked over ({c_lo:.4g} .. {c_hi:.4g} uA): squarer headroom or "
                               "weak-side current unproven")
    corners = {}
    for c in kit.SIGNOFF_CORNERS:
        cell = fit[c]
        rows = supply(cell, m, ibias, s["references"])
        coef = coefficients(cell, m)
        corners[c] = {**coef, **law_errors(coef),
                      "standing_out_ua": bo * standing(cell, m, m["ik"]),
                      "least_input_ua": least_input(cell, m),
                      "supply_ua": sum(rows.values()), "supply_rows": rows}
        if corners[c]["standing_out_ua"] < need * bo * (1 - 1e-9):
            raise MappingError(f"{c}: standing output {corners[c]['standing_out_ua']:.4g} uA below "
                               f"{s['standing_sigmas']:g} sigma ({need * bo:.4g} uA)")
        if corners[c]["least_input_ua"] <= 0:
            raise MappingError(f"{c}: the output mirror's input falls to {corners[c]['least_input_ua']:.4g} uA")
        if corners[c]["supply_ua"] > s["supply_budget_ua"]:
            raise MappingError(f"{c}: supply estimate {corners[c]['supply_ua']:.4g} uA past the budget of "
                               f"{s['supply_budget_ua']:g} uA")
    return {"ratios": f, "units": pairs, "shares": shares, "values": m, "fit": {"a": a, "x": x, "y": y},
            "ranges": ranges,
            "checked": {k: tuple(made[f"{k}_checked"]) for k in ranges},
            "need_out_ua": need * bo, "corners": corners}


def solved(rec: dict) -> dict:
    """The mapping's values from the record's [mapping.solved] (make map): gains, and offsets in uA."""
    table = rec.get("mapping", {}).get("solved")
    if not isinstance(table, dict):
        raise MappingError("sizing record has no [mapping.solved]: run make map")
    ibias = gaincell.check(rec)["ib_ua"]
    out = {}
    for key in ("b1", "bc", "bo", "b11", "i01", "i0c", "ik", "i0o"):
        pair = table.get(key)
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(n, int) and not isinstance(n, bool)
                                                                  for n in pair) and pair[0] >= 0 and pair[1] > 0):
            raise MappingError(f"[mapping.solved] {key} = {pair!r} is not [units out, units in]")
        out[key] = pair[0] / pair[1] * (ibias if key in OFFSETS else 1.0)
    return out


def output_mirror(result: dict, rec: dict, tables=size.table) -> dict:
    """Output compliance: the output mirror (pfet, bo = p / q units) sized from the tables for its
    largest current, with VDD - VOUT = 0.9 V across its output device at every tabled corner."""
    s = settings(rec)
    f = result["ratios"]["bo"]
    largest = max(c["supply_rows"]["output mirror input Iom + Ik"] for c in result["corners"].values())
    try:
        return size.mirror("pfet", largest / f.denominator, [f.denominator, f.numerator], s["output_sigma_pct"],
                           kit.VDD - VOUT, tables=tables, name="bo")
    except size.SizingError as error:
        raise MappingError(f"output compliance: {error}") from None


def record(result: dict, out_mirror: dict, fit_path: Path, record_path: Path) -> str:
    pairs = result["units"]
    lines = [f"# generated by `python -m sprygm.mapping` from design/{record_path.name} and "
             f"design/{fit_path.name}; do not edit",
             "# The block's mappings: I1 = b1 Iin + I01, Ic = bc Io + I0c, Ialpha6 = bo (Iom + Ik) - I0o - b11 Io.",
             "# Gains are [output, input] unit counts; offsets [units of IBIAS out, units in], so that the",
             "# value is IBIAS x out / in. The fit's tt coefficients give the values; `python -m sprygm.mapping`",
             "# prints the constraints and the predicted block coefficients at every corner.",
             "[mapping.solved]"]
    for key in ("b1", "bc", "bo", "b11", "i01", "i0c", "ik", "i0o"):
        lines.append(f"{key} = [{pairs[key][0]}, {pairs[key][1]}]")
    lines += ["", "# the output mirror's unit (output compliance at IOUT = 0.9 V), from the device tables",
              "[mapping.output_mirror]"]
    for key in ("kind", "unit_ua", "counts", "w_finger_um", "fingers", "l_um", "vdsat_worst_v", "worst_corner"):
        v = out_mirror[key]
        lines.append(f"{key} = " + (f'"{v}"' if isinstance(v, str) else
                                    (f"[{', '.join(str(n) for n in v)}]" if isinstance(v, list) else f"{v:.6g}")))
    return "\n".join(lines) + "\n"


def report(result: dict, out_mirror: dict) -> str:
    pairs, m, fit = result["units"], result["values"], result["fit"]
    out = [f"fit at tt: a = {fit['a']:.5f} /uA, x = {fit['x']:.5f} uA, y = {fit['y']:.5f} uA",
           "mapping (gains as output/input units; offsets as IBIAS x out/in):"]
    for key, unit in (("b1", ""), ("bc", ""), ("bo", ""), ("b11", ""), ("i01", " uA"), ("i0c", " uA"),
                      ("ik", " uA"), ("i0o", " uA")):
        ratio = f"{pairs[key][0]}/{pairs[key][1]}"
        share = result["shares"].get(key)
        used = (f"   from {share['exact']:.5g}{unit}, moves {SHOWN[share['term']]} by {share['effect_pct']:.3f} of "
                f"{share['share_pct']:g} % {SCALE_NAMES[share['term']]}" if share else "")
        out.append(f"  {key:4} = {ratio:>6} = {m[key]:.5g}{unit}{used}")
    out.append(f"ranges: I1 {result['ranges']['i1'][0]:.4g} .. {result['ranges']['i1'][1]:.4g} uA, "
               f"Ic {result['ranges']['ic'][0]:.4g} .. {result['ranges']['ic'][1]:.4g} uA")
    out.append(f"standing output at Iin = 0 held to {result['need_out_ua']:.4g} uA")
    out.append(f"output mirror: pfet {out_mirror['counts']} units of W {out_mirror['w_finger_um']:g} x "
               f"{out_mirror['fingers']} / L {out_mirror['l_um']:g} um, Vdsat {out_mirror['vdsat_worst_v']:.3f} V "
               f"at {out_mirror['worst_corner']} against {kit.VDD - VOUT:g} V")
    out.append(f"{'corner':9} {'C3 (/uA)':>9} {'C3 %':>6} {'C1':>8} {'C1 %':>6} {'C0 %FS':>7} {'C2 %FS':>7} "
               f"{'stand uA':>8} {'supply':>7}")
    for c, r in result["corners"].items():
        out.append(f"{c:9} {r['c3']:9.5f} {r['c3_pct']:+6.2f} {r['c1']:8.5f} {r['c1_pct']:+6.2f} {r['c0_pct_fs']:7.3f} "
                   f"{r['c2_pct_fs']:7.3f} {r['standing_out_ua']:8.4f} {r['supply_ua']:7.2f}")
    return "\n".join(out)


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m sprygm.mapping")
    p.add_argument("--record", type=Path, default=sizing.RECORD)
    p.add_argument("--fit", type=Path, default=FIT)
    p.add_argument("--out", type=Path, default=OUT)
    args = p.parse_args(argv)
    try:
        rec = sizing.load(args.record)
        result = solve(rec, read_fit(args.fit))
        mirror = output_mirror(result, rec)
    except (MappingError, sizing.SizingError, tables.TableError) as error:
        print(f"mapping: FAIL: {error}", file=sys.stderr)
        return 1
    print(report(result, mirror))
    args.out.write_text(record(result, mirror, args.fit, args.record))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


def markdown(result: dict, out_mirror: dict, rec: dict) -> str:
    """The mapping's section of the design chain report."""
    pairs, m, fit = result["units"], result["values"], result["fit"]
    s = settings(rec)
    names = {"b1": "b1, Iin to I1", "bc": "bc, Io to Ic", "bo": "bo, Iom + Ik to IOUT", "b11": "b11, Io removed at IOUT",
             "i01": "I01 (uA)", "i0c": "I0c (uA)", "ik": "Ik, the standing leg (uA)", "i0o": "I0o (uA)"}
    terms = {"c3": "c3, % of 0.59264 /uA", "c1": "c1, % of 0.074", "c2": "c2 x 2.5 uA, % FS", "c0": "c0, % FS"}
    out = ["## The mapping", "",
           f"The gain cell's bilinear fit at tt gives a = c3 = {fit['a']:.5f} /uA, x = c2 / c3 = {fit['x']:.5f} uA "
           f"and y = c1 / c3 = {fit['y']:.5f} uA. b1, bc and I01 are the record's choices. bo, I0c, b11, Ik and I0o "
           "are solved in that order from the four conditions and the standing-current constraint, each from the "
           "values already rounded. Each takes the ratio with the fewest units (output plus input, at most "
           f"{s['max_units']} on either side, offsets as ratios of IBIAS = {gaincell.check(rec)['ib_ua']:g} uA) whose "
           "effect on the coefficient it sets stays inside that coefficient's share at every corner: "
           f"c3 within {s['c3_share_pct']:g} %, c1 within {s['c1_share_pct']:g} %, c2 x 2.5 uA within "
           f"{s['c2_share_pct_fs']:g} % and c0 within {s['c0_share_pct_fs']:g} % of 7.778 uA. Ik is rounded up and "
           "held to c0's share as though I0o did not take it up. Ik and I0o stand on one diode, whose input count "
           "gives the two the fewest units in all.", "",
           "| quantity | ratio (units out / in) | value | unrounded | sets | rounding's effect | share |",
           "|---|---|---|---|---|---|---|"]
    for k in names:
        row = f"| {names[k]} | {pairs[k][0]} / {pairs[k][1]} | {m[k]:.5g} |"
        share = result["shares"].get(k)
        out.append(row + (f" {share['exact']:.5g} | {terms[share['term']]} | {share['effect_pct']:.3f} | "
                          f"{share['share_pct']:g} |" if share else " | | | |"))
    r = result["ranges"]
    worst_supply = max(result["corners"], key=lambda c: result["corners"][c]["supply_ua"])
    least_standing = min(result["corners"], key=lambda c: result["corners"][c]["standing_out_ua"])
    out += ["", "Constraints:", "",
            f"- Squarer headroom and weak-side current: I1 spans {r['i1'][0]:.4f} .. {r['i1'][1]:.4f} uA and Ic "
            f"{r['ic'][0]:.4f} .. {r['ic'][1]:.4f} uA, inside the range the gain cell was fitted and checked live over "
            f"at nine corners (I1 {result['checked']['i1'][0]:.4f} .. {result['checked']['i1'][1]:.4f} uA, Ic "
            f"{result['checked']['ic'][0]:.4f} .. {result['checked']['ic'][1]:.4f} uA).",
            f"- Standing current: bo (Iom + Ik) at Iin = 0 is at least {s['standing_sigmas']:g} x {s['sigma_out_ua']:g} = "
            f"{result['need_out_ua']:.3f} uA at Io = 0 and 2.5 uA at every corner; the least is "
            f"{result['corners'][least_standing]['standing_out_ua']:.4f} uA at {least_standing}.",
            f"- Supply: the estimate below is at most {result['corners'][worst_supply]['supply_ua']:.2f} uA "
            f"({worst_supply}) against a budget of {s['supply_budget_ua']:g} uA.",
            f"- Output compliance: the output mirror, pfet {out_mirror['counts'][0]} : {out_mirror['counts'][1]} units of "
            f"W = {out_mirror['w_finger_um']:g} um x {out_mirror['fingers']}, L = {out_mirror['l_um']:g} um (device "
            f"tables, ratio sigma {s['output_sigma_pct']:g} %), has its largest Vdsat {out_mirror['vdsat_worst_v']:.3f} V "
            f"({out_mirror['worst_corner']}) against {kit.VDD - VOUT:g} V across it at IOUT = {VOUT:g} V.",
            "", "Predicted block coefficients (exact for a bilinear cell; each corner's own cell fit with the tt "
            "mapping): c3 and c1 against the law's 0.59264 /uA and 0.074, c0 and c2 x 2.5 uA in % of 7.778 uA.", "",
            "| corner | c3 (1/uA) | c3 error | c1 | c1 error | c0 (% FS) | c2 x 2.5 uA (% FS) | standing out (uA) | supply estimate (uA) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for c, v in result["corners"].items():
        out.append(f"| {c} | {v['c3']:.5f} | {v['c3_pct']:+.2f} % | {v['c1']:.5f} | {v['c1_pct']:+.2f} % | "
                   f"{v['c0_pct_fs']:.3f} | {v['c2_pct_fs']:.3f} | {v['standing_out_ua']:.4f} | {v['supply_ua']:.2f} |")
    out += ["", f"Supply estimate at {worst_supply}, branch by branch (full scale; the cell's figure is simulated, the "
            "rest computed from the mapping; the block's supply bench measures the whole):", "", "| branch | uA |", "|---|---|"]
    out += [f"| {k} | {v:.3f} |" for k, v in result["corners"][worst_supply]["supply_rows"].items()]
    return "\n".join(out) + "\n"
