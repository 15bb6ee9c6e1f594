"""python -m sprygm.size REQUEST.toml [--out FILE]"""
import argparse
import functools
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import kit, mismatch, tables as device_tables
from .layout import rules
from .layout.devices import sd_extension
from .sizing import SizingError, nm
from .tables import TableError, load

GM_ID = 6.0                 # 1/V, strong inversion for matching
GM_GDS_MIN = 10.0           # at the output's least VDS
MIN_L_UM = 0.5              # the kit's length bins jump below this
HEADROOM_MARGIN_V = 0.05
VGS_STEP = 0.0025
BISECTIONS = 24
SEARCHES = 20

# W/L of a unit in listed fingers, against the continuous solution's, that still counts as the
# requested inversion level
RATIO_BAND = (0.8, 1.25)

# Every tabled corner, not only the cold ones: at a fixed current Vdsat is largest hot, and a
# stack at high current density is tallest hot. sf and fs are tabled at -40 and 85 C only.
CORNERS = device_tables.CORNERS
NOMINAL = ("tt", 27)
COLD = -40

REQUIRED = ("kind", "unit_ua", "counts", "sigma_pct", "vds_min_v")
OPTIONAL = {"gm_id": GM_ID, "gm_gds_min": GM_GDS_MIN}
GRID_STEPS = 50


@functools.lru_cache(maxsize=None)
def table(kind, process, temp, width_um):
    return load(kind, process, temp, width_um)


def corner_name(process, temp):
    return f"{process}_{temp}"


def worst(values: dict):
    """(key, value) of the largest value; the first such key on a tie."""
    if not values:
        raise SizingError("nothing to pick the worst of")
    key = max(values, key=lambda k: values[k])
    return key, values[key]


def on_grid(um: float) -> float:
    """`um` rounded up to the 5 nm grid."""
    steps = math.ceil(round(um * 1000 / rules.GRID, 6))
    return nm(steps * rules.GRID / 1000) / 1000


def ratio_sigma_pct(gm_id, avt_mv_um, area_um2, n_in, n_out):
    """Pelgrom sigma of dI/I of n_out units against n_in units, in %."""
    return 100 * gm_id * avt_mv_um * 1e-3 * math.sqrt(1 / (n_in * area_um2) + 1 / (n_out * area_um2))


def at_gm_id(t, gm_id, l_um, vds, vsb) -> dict:
    """VGS, ID/W, Vdsat and gm/gds where gm/ID equals `gm_id`, on the strong-inversion side."""
    try:
        point = t.by_gm_id(gm_id, l_um, vds, vsb)
    except TableError as error:
        raise SizingError(str(error)) from None
    point["gm_gds"] = float(t.lookup("gm_gds", l_um, point["vgs"], vds, vsb))
    return point


def vgs_for(t, id_w, l_um, vsb=0.0, vds=None) -> float:
    """VGS at which the device carries `id_w` (A/um); a diode (VDS = VGS) unless `vds` is given."""
    lo = float(t.axes["vds"][0]) if vds is None else float(t.axes["vgs"][0])
    hi = float(t.axes["vgs"][-1])

    def density(v):
        return t.lookup("id_w", l_um, v, v if vds is None else vds, vsb)

    scan = np.linspace(lo, hi, round((hi - lo) / VGS_STEP) + 1)
    found = density(scan)
    if not found[0] < id_w < found[-1]:
        raise SizingError(f"{t.name}: {id_w * 1e6:.4g} uA/um lies outside {found[0] * 1e6:.3g} .. "
                          f"{found[-1] * 1e6:.3g} uA/um at L = {l_um:g} um, VSB = {vsb:g} V")
    j = int(np.flatnonzero(found < id_w)[-1])
    lo, hi = float(scan[j]), float(scan[j + 1])
    for _ in range(BISECTIONS):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if density(mid) < id_w else (lo, mid)
    return (lo + hi) / 2


def avt(kind, pelgrom=None) -> float:
    data = mismatch.load() if pelgrom is None else pelgrom
    return float(data[kind]["avt_mv_um"])


def check_kind(kind, what):
    try:
        kit.device(kind)
    except kit.KitError as error:
        raise SizingError(f"{what}: {error}") from None


def check_positive(what, **values):
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise SizingError(f"{what}: {key} = {value!r} must be a positive number")


def check_counts(what, counts):
    if not isinstance(counts, (list, tuple)) or len(counts) < 2:
        raise SizingError(f"{what}: counts = {counts!r} must list the input and at least one output")
    for n in counts:
        if isinstance(n, bool) or not isinstance(n, int) or n < 1:
            raise SizingError(f"{what}: count {n!r} in {list(counts)} is not a whole number of units >= 1")


def worst_process(values: dict) -> dict:
    """{temp: (corner, value)}: the corner of the largest value among the processes at each
    temperature, from values keyed by corner names "process_temp"."""
    if not values:
        raise SizingError("nothing to pick the worst of")
    by_temp = {}
    for corner, value in values.items():
        process, _, temp = corner.rpartition("_")
        if not process or not temp.lstrip("-").isdigit():
            raise SizingError(f"{corner!r} is not a corner name process_temp")
        by_temp.setdefault(int(temp), {})[corner] = value
    return {temp: worst(group) for temp, group in sorted(by_temp.items())}


def headroom(what, vdsat_v: dict, vds_min_v):
    """The worst process at each temperature, and the corner of the largest Vdsat of those; refused if
    it plus the margin exceeds vds_min_v."""
    corner, vdsat = worst(dict(worst_process(vdsat_v).values()))
    if vdsat + HEADROOM_MARGIN_V > vds_min_v:
        raise SizingError(f"{what}: Vdsat {vdsat:.3f} V at {corner} plus {HEADROOM_MARGIN_V:g} V "
                          f"exceeds vds_min_v = {vds_min_v:g} V")
    return corner, vdsat


def continuous(nominal, current, n_in, outputs, sigma_pct, gm_id, gm_gds_min, vds_min_v, a_vt, what):
    """(W, L, predicted) of the least-area unit at the requested gm/ID with W not yet in fingers:
    the shortest L with the output resistance, then W and L grown together until sigma is met."""
    l_max = float(nominal.axes["l_um"][-1])
    for l0 in (float(l) for l in nominal.axes["l_um"] if l >= MIN_L_UM):
        start = at_gm_id(nominal, gm_id, l0, vds_min_v, 0.0)
        if start["gm_gds"] >= gm_gds_min:
            break
    else:
        raise SizingError(f"{what}: gm/gds stays below {gm_gds_min:g} at gm/ID = {gm_id:g} /V and "
                          f"VDS = {vds_min_v:g} V up to L = {l_max:g} um")
    w0 = current / start["id_w"]

    def predicted(w, l):
        vgs = vgs_for(nominal, current / w, l)
        ratio = float(nominal.lookup("gm_id", l, vgs, vgs, 0.0))
        sigmas = {f"output {i + 1}": ratio_sigma_pct(ratio, a_vt, w * l, n_in, n)
                  for i, n in enumerate(outputs)}
        return worst(sigmas)[1], ratio, vgs

    def scaled(k):
        # W/L held while the area grows. Past the longest tabled L only W grows, so the unit leaves
        # the requested inversion level (gm_id_tt shows where it lands).
        if k * l0 <= l_max:
            return k * w0, k * l0
        return k * k * w0 * l0 / l_max, l_max

    def meets(k):
        w, l = scaled(k)
        return predicted(w, l)[0] <= sigma_pct

    need = max(ratio_sigma_pct(gm_id, a_vt, 1.0, n_in, n) for n in outputs) ** 2 / sigma_pct ** 2
    low = max(1.0, math.sqrt(need / (w0 * l0)))
    if not meets(low):
        high = 2 * low
        for _ in range(SEARCHES):
            if meets(high):
                break
            low, high = high, 2 * high
        else:
            raise SizingError(f"{what}: no area up to {high * high * w0 * l0:.4g} um2 per unit meets "
                              f"sigma {sigma_pct:g} %")
        for _ in range(BISECTIONS):
            mid = (low + high) / 2
            low, high = (low, mid) if meets(mid) else (mid, high)
        low = high
    w, l = scaled(low)
    return w, l, predicted


def in_fingers(wf, w, l, l_max, sigma_pct, predicted):
    """Candidates of `w` in whole fingers of `wf`: for the counts either side of w / wf, the least
    L on the grid, no shorter than holds the continuous W/L, that meets sigma."""
    out = []
    for n in sorted({max(1, math.floor(w / wf)), max(1, math.ceil(w / wf))}):
        width = n * wf
        lo = min(on_grid(width * l / w), l_max)
        try:
            if lo < MIN_L_UM or predicted(width, l_max)[0] > sigma_pct:
                continue
        except SizingError:
            # the current density lies outside the tables at this count
            continue
        if predicted(width, lo)[0] > sigma_pct:
            hi = l_max
            for _ in range(BISECTIONS):
                mid = (lo + hi) / 2
                lo, hi = (lo, mid) if predicted(width, mid)[0] <= sigma_pct else (mid, hi)
            lo = hi
        length = min(on_grid(lo), l_max)
        for _ in range(GRID_STEPS):
            sigma, ratio, vgs = predicted(width, length)
            if sigma <= sigma_pct or length >= l_max:
                break
            length = min(on_grid(length + rules.GRID / 1000), l_max)
        if sigma <= sigma_pct:
            out.append({"w_finger_um": wf, "fingers": n, "l_um": length, "sigma": sigma, "gm_id": ratio,
                        "vgs": vgs, "ratio": (width / length) / (w / l)})
    return out


def drawn_area(c) -> float:
    """Estimated layout area of a unit in um2: each finger a diffusion island of its own, its gate
    and contacts along x with the island spacing, and its poly end caps along y."""
    pitch = c["l_um"] + (2 * sd_extension() + rules.DIFFTAP_SPACE) / 1000
    return c["fingers"] * pitch * (c["w_finger_um"] + 2 * rules.POLY_ENDCAP / 1000)


def choose(candidates):
    """The least drawn area among candidates that hold W/L within RATIO_BAND of the continuous
    solution's; failing that, the candidate of the nearest W/L."""
    def rank(c):
        if RATIO_BAND[0] <= c["ratio"] <= RATIO_BAND[1]:
            return (0, drawn_area(c), -c["w_finger_um"])
        return (1, round(abs(math.log(c["ratio"])), 9), drawn_area(c), -c["w_finger_um"])
    if not candidates:
        raise SizingError("no whole number of listed fingers meets sigma")
    return min(candidates, key=rank)


def mirror(kind, unit_ua, counts, sigma_pct, vds_min_v, gm_id=GM_ID, gm_gds_min=GM_GDS_MIN,
           tables=table, pelgrom=None, name="mirror", widths=None) -> dict:
    """The unit device of a mirror of whole unit counts, input first, as a record. Its finger width
    is one of the tabled widths (or `widths`), and every figure is read from that width's tables."""
    what = f"mirror {name}"
    check_kind(kind, what)
    check_positive(what, unit_ua=unit_ua, sigma_pct=sigma_pct, vds_min_v=vds_min_v, gm_id=gm_id,
                   gm_gds_min=gm_gds_min)
    check_counts(what, counts)
    if vds_min_v >= kit.VDD:
        raise SizingError(f"{what}: vds_min_v = {vds_min_v:g} V leaves nothing of VDD = {kit.VDD:g} V")
    current = unit_ua * 1e-6
    n_in, outputs = counts[0], list(counts[1:])
    a_vt = avt(kind, pelgrom)
    listed = device_tables.widths(kind) if widths is None else tuple(widths)

    candidates, refusals = [], []
    for wf in listed:
        nominal = tables(kind, *NOMINAL, wf)
        l_max = float(nominal.axes["l_um"][-1])
        try:
            w, l, predicted = continuous(nominal, current, n_in, outputs, sigma_pct, gm_id, gm_gds_min,
                                         vds_min_v, a_vt, what)
            found = in_fingers(wf, w, l, l_max, sigma_pct, predicted)
        except SizingError as error:
            refusals.append(f"W = {wf:g} um: {str(error).removeprefix(what + ': ')}")
            continue
        for c in found:
            c["gm_gds"] = float(nominal.lookup("gm_gds", c["l_um"], c["vgs"], vds_min_v, 0.0))
            if c["gm_gds"] >= gm_gds_min:
                candidates.append(c)
    if not candidates:
        reason = refusals[0] if refusals else (f"no whole number of fingers meets sigma {sigma_pct:g} % "
                                               f"with gm/gds {gm_gds_min:g}")
        raise SizingError(f"{what}: no listed finger width ({', '.join(f'{v:g}' for v in listed)} um) "
                          f"serves; {reason}")
    best = choose(candidates)
    wf, fingers, l = best["w_finger_um"], best["fingers"], best["l_um"]
    w = wf * fingers

    # headroom at every corner, the worst process at each temperature
    vdsat, vgs_at = {}, {}
    for process, temp in CORNERS:
        t = tables(kind, process, temp, wf)
        v = vgs_for(t, current / w, l)
        corner = corner_name(process, temp)
        vgs_at[corner] = v
        vdsat[corner] = float(t.lookup("vdsat", l, v, vds_min_v, 0.0))
    corner, vdsat_worst = headroom(what, vdsat, vds_min_v)
    cold_corner, vgs_cold = worst_process(vgs_at)[COLD]

    return {"kind": kind, "unit_ua": float(unit_ua), "counts": list(counts),
            "w_finger_um": wf, "fingers": fingers, "l_um": l, "area_um2": w * l,
            "gm_id": float(gm_id), "gm_id_tt": best["gm_id"], "gm_gds_tt": best["gm_gds"],
            "vgs_tt_v": best["vgs"], "vdsat_tt_v": vdsat[corner_name(*NOMINAL)],
            "vgs_cold_v": vgs_cold, "cold_corner": cold_corner, "vdsat_cold_v": vdsat[cold_corner],
            "vdsat_worst_v": vdsat_worst, "worst_corner": corner, "vds_min_v": float(vds_min_v),
            "sigma_pct": best["sigma"], "sigma_limit_pct": float(sigma_pct)}


def stack(kind, ib_ua, w_um, l_um, source_vdsat_v, tables=table, corners=CORNERS) -> dict:
    """Top of two diodes in series carrying ib_ua, the upper one's source on the lower one's gate.
    Each diode is one finger of a tabled width w_um."""
    what = f"stack of {kind} W/L = {w_um:g}/{l_um:g} at {ib_ua:g} uA"
    check_kind(kind, what)
    check_positive(what, ib_ua=ib_ua, w_um=w_um, l_um=l_um)
    check_positive(what, source_vdsat_v=source_vdsat_v)
    id_w = ib_ua * 1e-6 / w_um
    lows, tops = {}, {}
    for process, temp in corners:
        t = tables(kind, process, temp, w_um)
        corner = corner_name(process, temp)
        low = vgs_for(t, id_w, l_um)
        vsb_max = float(t.axes["vsb"][-1])
        if low > vsb_max:
            # the upper device's VGS only grows with its VSB, so the top is at least this
            least = low + vgs_for(t, id_w, l_um, vsb_max)
            if least + source_vdsat_v > kit.VDD:
                raise SizingError(f"{what}: top at least {least:.3f} V at {corner} plus source "
                                  f"Vdsat {source_vdsat_v:g} V exceeds VDD = {kit.VDD:g} V")
            raise SizingError(f"{what}: the lower VGS {low:.3f} V at {corner} lies past the "
                              f"tables' VSB of {vsb_max:g} V, so the top cannot be found")
        lows[corner] = low
        tops[corner] = low + vgs_for(t, id_w, l_um, low)
    corner, top = worst(tops)
    if top + source_vdsat_v > kit.VDD:
        raise SizingError(f"{what}: top {top:.3f} V at {corner} plus source Vdsat {source_vdsat_v:g} V "
                          f"exceeds VDD = {kit.VDD:g} V")
    return {"kind": kind, "ib_ua": float(ib_ua), "w_um": float(w_um), "l_um": float(l_um),
            "source_vdsat_v": float(source_vdsat_v), "top_v": top, "worst_corner": corner,
            "tops_v": tops, "vgs_low_v": lows}


def read_request(path) -> dict:
    """{name: keyword arguments of mirror()} from a request file of [mirror.NAME] tables."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"request file missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"request file {path} cannot be read: {error}") from None
    extra = sorted(set(data) - {"mirror"})
    if extra:
        raise SizingError(f"request file {path}: unknown section {extra[0]!r}, only [mirror.NAME]")
    mirrors = data.get("mirror")
    if not isinstance(mirrors, dict) or not mirrors:
        raise SizingError(f"request file {path} holds no [mirror.NAME] table")
    requests = {}
    for name, entry in mirrors.items():
        if not isinstance(entry, dict):
            raise SizingError(f"request file {path}: mirror.{name} is not a table")
        unknown = sorted(set(entry) - set(REQUIRED) - set(OPTIONAL))
        if unknown:
            raise SizingError(f"request file {path}: [mirror.{name}] has unknown key {unknown[0]!r}")
        missing = [key for key in REQUIRED if key not in entry]
        if missing:
            raise SizingError(f"request file {path}: [mirror.{name}] lacks {', '.join(missing)}")
        if not isinstance(entry["kind"], str):
            raise SizingError(f"request file {path}: [mirror.{name}] kind must be a string")
        requests[name] = dict(OPTIONAL, **entry)
    return requests


def record(name, result: dict) -> str:
    return "\n".join([f"[{name}]"] + [f"{key} = {mismatch.toml_value(value)}"
                                      for key, value in result.items()])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sprygm.size")
    parser.add_argument("request")
    parser.add_argument("--out", default=None)
    parser.add_argument("--prefix", default="", help="table name prefix, e.g. gaincell for [gaincell.NAME]")
    args = parser.parse_args(argv)
    prefix = f"{args.prefix}." if args.prefix else ""
    try:
        sections = [record(prefix + name, mirror(name=name, **request))
                    for name, request in read_request(args.request).items()]
    except (SizingError, TableError, mismatch.MismatchError, kit.KitError) as error:
        print(f"size: FAIL: {error}", file=sys.stderr)
        return 1

    text = f"# generated by sprygm.size from {args.request}; do not edit\n\n" + "\n\n".join(sections) + "\n"
    if args.out:
        Path(args.out).write_text(text)
        print(f"wrote {args.out}")
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
