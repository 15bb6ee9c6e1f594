"""Mismatch terms of the block's unit groups at the sigma point and the dead-band step, per corner.

    python -m sprygm.terms [-j WORKERS] [--corners tt ss_cold ...] [--out design/area.terms.toml]

Each kit device of cells/qsmult.spice has its threshold stepped by 1 mV from its own delvto (the
kit's corners set one), one op at the sigma point (Iin = 0, Io = 1.25 uA, the mc bench) and two at
the dead-band step (Io = 0, Iin = 0 and 0.5 uA, the deadband bench). Parallel units of a device
have the same nets and the same slope, so one of them is stepped for all. A device's term is its
slope times its Pelgrom sigma (build/tables/pelgrom.toml); a group's is the quadrature over its
devices. The groups are the sizing record's unit tables: a group changes area as one.
"""
import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import fit, kit, mismatch, sizing, spice
from .area import AreaError, flatten, parse_cells

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "terms"
OUT = ROOT / "design" / "area.terms.toml"
BENCH = ROOT / "benches" / "mc.sp"
TOP = "qsmult"
INSTANCE = "xdut"
CELLS = sizing.LOOP_GROUPS + (TOP,)
STEP_V = 1e-3
SIGMA_IO_UA = 1.25
DEADBAND_IIN_UA = 0.5
DEADBAND_STEP_UA = 0.037
FIGURES = {"sigma": "uA", "deadband": "A/A"}

# the sizing record's unit table of each device, by its subcircuit and the label above it; the
# drawn groups are their own tables, and P4, the tail's references and the offsets' VPB references
# are units of qsq_bias
UNIT_TABLES = {
    ("sumsub", "i1n"): "gaincell.i1n", ("sumsub", "i1p"): "gaincell.i1p", ("sumsub", "icp"): "gaincell.icp",
    ("squarers", "ref"): "gaincell.ref", ("squarers", "sources"): "qsq_bias",
    ("squarers", "flip"): "gaincell.flip", ("squarers", "sink"): "gaincell.sink",
    ("squarers", "shift"): "gaincell.shift", ("squarers", "follower"): "gaincell.follower",
    ("squarers", "read_follower"): "gaincell.read_follower", ("squarers", "tail_ref"): "gaincell.tail_ref",
    ("squarers", "tail_follower"): "gaincell.tail_follower", ("squarers", "tail_sink"): "gaincell.tail_sink",
    ("squarers", "comp"): "gaincell.comp",
    ("converters", "iin"): "gaincell.i1n", ("converters", "io"): "block.io", ("converters", "cascode"): "io_cascode",
    ("mirrors", "cascode"): "io_cascode",
    ("mirrors", "io"): "block.io", ("mirrors", "nb"): "gaincell.ref", ("mirrors", "offp"): "block.offp",
    ("mirrors", "vpb"): "qsq_bias", ("mirrors", "offn"): "block.offn",
    ("mirrors", "out"): "mapping.output_mirror",
}


# the kit's delvto of nfet_01v8 scales its drawn Vt by these factors of L, W and W L (um); pfet_01v8
# applies its like factors to the corner shift only, so its mismatch is the bare constant
NFET_DELVTO = "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}"


class TermsError(ValueError):
    """A netlist, bench, the kit or a run cannot give the terms."""


def kit_factor(kind: str, w: float, l: float) -> float:
    """The kit's scale on its Vt mismatch constant for a device of W x L um."""
    if kind == "pfet":
        return 1.0
    if kind != "nfet":
        raise TermsError(f"unknown device kind {kind!r}")
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def kit_sigma_vt(device: dict, constants: dict) -> float:
    """Sigma Vt in V of one kit device as the kit's model draws it."""
    factor = kit_factor(device["kind"], device["w_um"], device["l_um"])
    return constants[device["kind"]] * 1e-3 * factor / math.sqrt(device["area_um2"])


def kit_nfet_line() -> None:
    """The kit's nfet_01v8 must still scale its mismatch as kit_factor does."""
    path = kit.pdk_root() / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    text = path.read_text() if path.is_file() else ""
    start = text.find(f".subckt  {kit.NFET} ")
    body = text[start:text.find(".ends", start)] if start >= 0 else ""
    if NFET_DELVTO not in body.replace("+ ", ""):
        raise TermsError(f"{path}: {kit.NFET}'s delvto is not the one kit_factor follows")


def unit_table(device: dict) -> str:
    """The sizing record's unit table that sets this device's size."""
    drawn = device["group"].split("/")[-1]
    if drawn in sizing.LOOP_GROUPS:
        return drawn
    key = (device["subcircuit"], device["label"])
    if key not in UNIT_TABLES:
        raise TermsError(f"{device['path']}: no unit table for {key[1]!r} in {key[0]}")
    return UNIT_TABLES[key]


def signature(device: dict) -> tuple:
    """Parallel units of one device share this: nets inside the device (its series segments' joins,
    named after it) stand as their position in the stack."""
    inner = re.compile(rf"{re.escape(device['device'].lower())}(?:_\d+)*_(\d+)")
    nets = tuple(f"#{m.group(1)}" if (m := inner.fullmatch(net)) else net for net in device["nets"][:3])
    return (device["group"], device["device"], nets, device["w_um"], device["l_um"], device["mult"])


def classes(devices: list) -> list:
    """[{"rep", "count", "table"}]: one stepped device for each set of parallel units."""
    found = {}
    for d in devices:
        found.setdefault(signature(d), []).append(d)
    out = []
    for members in found.values():
        tables = {unit_table(d) for d in members}
        if len(tables) != 1:
            raise TermsError(f"{members[0]['path']} and its parallel units fall in {sorted(tables)}")
        out.append({"rep": members[0], "count": len(members), "table": tables.pop()})
    return out


def pelgrom_avt(path=None) -> dict:
    """{kind: Avt in V um} from the Pelgrom file; a constant that is not positive fails."""
    data = mismatch.load(path) if path is not None else mismatch.load()
    out = {kind: data[kind]["avt_mv_um"] * 1e-3 for kind in kit.DEVICES}
    if not all(v > 0 and math.isfinite(v) for v in out.values()):
        raise TermsError(f"the Pelgrom file's Vt constants must be positive: {out}")
    return out


def sigma_vt(device: dict, avt: dict) -> float:
    return avt[device["kind"]] / math.sqrt(device["area_um2"])


def bench_circuit(text: str) -> list:
    """The mc bench's circuit lines: title, control block and .end left out."""
    lines, control = [], False
    for line in text.splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif word and not control and word != ".end":
            lines.append(line.strip())
    names = {line.split()[0].upper() for line in lines}
    if not {"XDUT", "VOUT", "IIN", "IIO"} <= names:
        raise TermsError("the mc bench lacks XDUT, VOUT, IIN or IIO")
    return lines


def point_lines(tag: str) -> list:
    """The sigma point and the dead-band pair, each printed with its loop check; the sources end
    where they began (Iin = 0, Io = 1.25 uA)."""
    live = fit.live_expression(f"{INSTANCE}.")
    out = []
    for name, io, iin in (("s", SIGMA_IO_UA, 0.0), ("z", 0.0, 0.0), ("h", 0.0, DEADBAND_IIN_UA)):
        out += [f"alter IIO dc = {io:g}u", f"alter IIN dc = {iin:g}u", "op",
                f"let {name}{tag} = i(vout)", f"print {name}{tag}", f"let l{name}{tag} = {live}", f"print l{name}{tag}"]
    return out + ["alter IIN dc = 0", f"alter IIO dc = {SIGMA_IO_UA:g}u"]


def deck(corner: str, circuit: list, reps: list) -> str:
    process, temp = kit.SIGNOFF_CORNERS[corner]
    lines = [f"* qsmult threshold steps at {corner}", spice.lib_line(process), f".temp {temp}",
             f".param vdd={kit.VDD:g}"] + [f".include {cell}.spice" for cell in CELLS] + circuit
    lines += [".control", "set numdgt=12"] + point_lines("n")
    for k, d in enumerate(reps):
        model = d["model"]
        # a vector goes with its plot, so the starting value is kept as a variable
        lines += [f"let d = @{model}[delvto]", "set start = $&d",
                  f"let d = d + {STEP_V:g}", f"alter {model} delvto = $&d"]
        lines += point_lines(str(k)) + [f"alter {model} delvto = $start"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run_part(folder: Path, corner: str, circuit: list, reps: list) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        shutil.copy(ROOT / "cells" / f"{cell}.spice", folder)
    log = spice.run(deck(corner, circuit, reps), folder, "steps")
    tags = ["n"] + [str(k) for k in range(len(reps))]
    names = [f"{q}{t}" for t in tags for q in ("s", "z", "h", "ls", "lz", "lh")]
    got = spice.printed(log, names)
    if fit.dead_points([got[f"l{q}{t}"] for t in tags for q in "szh"]):
        raise fit.FitError(f"{folder.name}: a point settled with the loop off")
    return {t: {"s": got[f"s{t}"], "step": (got[f"h{t}"] - got[f"z{t}"]) / (DEADBAND_STEP_UA * 1e-6)} for t in tags}


# the decks of one corner solve the same nominal circuit, so they agree to the solver's last digits
SAME_NOMINAL = {"s": 1e-15, "step": 1e-7}


def agreed(nominals: list, corner: str) -> dict:
    """The nominal point that every step deck of a corner found; decks that differ fail."""
    if not nominals:
        raise TermsError(f"{corner}: no step deck ran")
    for key, tolerance in SAME_NOMINAL.items():
        values = [n[key] for n in nominals]
        if max(values) - min(values) > tolerance:
            raise TermsError(f"{corner}: the step decks disagree on the nominal point ({key}: {min(values):.6g} "
                             f"to {max(values):.6g})")
    return nominals[0]


def slopes(nominal: dict, stepped: dict) -> dict:
    """Output change per volt of threshold: sigma point in uA/V, step ratio in 1/V."""
    return {"sigma": (stepped["s"] - nominal["s"]) * 1e6 / STEP_V, "deadband": (stepped["step"] - nominal["step"]) / STEP_V}


def quadrature(values) -> float:
    values = [float(v) for v in values]
    if not all(math.isfinite(v) for v in values):
        raise TermsError("a term is not finite")
    return math.sqrt(sum(v * v for v in values))


def group_terms(rows: list) -> dict:
    """{table: {"kind", "area_um2", figure: term}} from rows of one corner, each
    {"table", "kind", "count", "area_um2", "sigma_vt_v", "sigma", "deadband"} (slopes per device)."""
    out = {}
    for r in rows:
        g = out.setdefault(r["table"], {"kind": r["kind"], "area_um2": 0.0, **{f: [] for f in FIGURES}})
        if g["kind"] != r["kind"]:
            raise TermsError(f"unit table {r['table']} holds both nfets and pfets")
        g["area_um2"] += r["count"] * r["area_um2"]
        for f in FIGURES:
            g[f] += [r[f] * r["sigma_vt_v"]] * r["count"]
    for g in out.values():
        for f in FIGURES:
            g[f] = quadrature(g[f])
    return out


def git(*words) -> str:
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def toml_text(result: dict, command: str, commit: str) -> str:
    corners = result["corners"]
    lines = [f"# generated by `{command}` at {commit} from cells/qsmult.spice; do not edit",
             "# Each group's term at its present area per corner: the quadrature over its devices of the",
             f"# output's change for a {STEP_V * 1e3:g} mV threshold step times the device's Pelgrom sigma",
             "# (build/tables/pelgrom.toml); kit_total takes the kit's own sigmas instead.",
             f"commit = \"{commit}\"", f"run = \"{command}\"",
             "corners = [" + ", ".join(f'"{c}"' for c in corners) + "]", ""]
    for f, unit in FIGURES.items():
        lines += [f"[figure.{f}]", f'unit = "{unit}"',
                  "nominal = { " + ", ".join(f"{c} = {result['nominal'][c][f]:.6g}" for c in corners) + " }",
                  "total = { " + ", ".join(f"{c} = {result['total'][c][f]:.6g}" for c in corners) + " }",
                  "kit_total = { " + ", ".join(f"{c} = {result['kit_total'][c][f]:.6g}" for c in corners) + " }", ""]
    for name, g in result["groups"].items():
        lines += [f'[group."{name}"]', f'kind = "{g["kind"]}"', f"area_um2 = {g['area_um2']:.6g}",
                  f"devices = {g['devices']}"]
        for f in FIGURES:
            lines.append(f"{f} = {{ " + ", ".join(f"{c} = {g[f][c]:.6g}" for c in corners) + " }")
        lines.append("")
    return "\n".join(lines)


def measure(corners, workers: int, runs: Path = RUNS) -> dict:
    cells = parse_cells([(ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS])
    devices = flatten(cells, TOP, INSTANCE)
    avt = pelgrom_avt()
    kit_nfet_line()
    kit_avt = {kind: mismatch.kit_avt(kind) for kind in kit.DEVICES}
    found = classes(devices)
    circuit = bench_circuit(BENCH.read_text())
    reps = [c["rep"] for c in found]
    parts = max(1, min(len(reps), -(-workers * 2 // max(1, len(corners)))))
    chunks = [list(range(k, len(reps), parts)) for k in range(parts)]
    jobs = {}
    for corner in corners:
        for k, chunk in enumerate(chunks):
            jobs[(corner, k)] = (lambda corner=corner, k=k, chunk=chunk: run_part(
                runs / f"{corner}_{k}", corner, circuit, [reps[i] for i in chunk]))
    got = spice.run_all(jobs, workers)
    result = {"corners": list(corners), "nominal": {}, "total": {}, "kit_total": {}, "groups": {}, "classes": len(found),
              "devices": len(devices)}
    per_corner = {}
    for corner in corners:
        nominal = agreed([got[(corner, k)]["n"] for k in range(parts)], corner)
        result["nominal"][corner] = {"sigma": nominal["s"] * 1e6, "deadband": nominal["step"]}
        rows = []
        for k, chunk in enumerate(chunks):
            for j, i in enumerate(chunk):
                c = found[i]
                rows.append({"table": c["table"], "kind": c["rep"]["kind"], "count": c["count"],
                             "area_um2": c["rep"]["area_um2"], "sigma_vt_v": sigma_vt(c["rep"], avt),
                             "kit_sigma_vt_v": kit_sigma_vt(c["rep"], kit_avt),
                             **slopes(got[(corner, k)]["n"], got[(corner, k)][str(j)])})
        per_corner[corner] = group_terms(rows)
        result["total"][corner] = {f: quadrature(g[f] for g in per_corner[corner].values()) for f in FIGURES}
        # the same slopes with the kit's own per-device sigmas, which its mismatch sections draw
        result["kit_total"][corner] = {f: quadrature(r[f] * r["kit_sigma_vt_v"] * math.sqrt(r["count"]) for r in rows)
                                       for f in FIGURES}
    for name in sorted(per_corner[corners[0]], key=lambda n: -per_corner[corners[0]][n]["sigma"]):
        first = per_corner[corners[0]][name]
        result["groups"][name] = {"kind": first["kind"], "area_um2": first["area_um2"],
                                  "devices": sum(c["count"] for c in found if c["table"] == name),
                                  **{f: {c: per_corner[c][name][f] for c in corners} for f in FIGURES}}
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sprygm.terms")
    parser.add_argument("-j", type=int, default=None)
    parser.add_argument("--corners", nargs="+", default=list(kit.SIGNOFF_CORNERS))
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    command = " ".join(["python -m sprygm.terms"] + (sys.argv[1:] if argv is None else argv))
    try:
        unknown = [c for c in args.corners if c not in kit.SIGNOFF_CORNERS]
        if unknown:
            raise TermsError(f"unknown corners {unknown}: {sorted(kit.SIGNOFF_CORNERS)}")
        result = measure(args.corners, spice.workers(args.j))
        dirty = git("status", "--porcelain", "--", "cells", "benches/mc.sp")
        commit = git("rev-parse", "--short", "HEAD") + ("+changes" if dirty else "")
    except (AreaError, TermsError, mismatch.MismatchError, kit.KitError, spice.SpiceError, fit.FitError,
            OSError, subprocess.CalledProcessError) as error:
        print(f"terms: FAIL: {error}", file=sys.stderr)
        return 1
    args.out.write_text(toml_text(result, command, commit))
    corners = result["corners"]
    print(f"{result['devices']} devices in {result['classes']} stepped sets")
    print("group".ljust(26) + "".join(c.rjust(9) for c in corners))
    for name, g in result["groups"].items():
        print(name.ljust(26) + "".join(f"{g['sigma'][c]:9.4f}" for c in corners))
    print("sigma (uA)".ljust(26) + "".join(f"{result['total'][c]['sigma']:9.4f}" for c in corners))
    print("sigma, kit's own (uA)".ljust(26) + "".join(f"{result['kit_total'][c]['sigma']:9.4f}" for c in corners))
    print("dead band (A/A)".ljust(26) + "".join(f"{result['total'][c]['deadband']:9.4f}" for c in corners))
    print("step ratio".ljust(26) + "".join(f"{result['nominal'][c]['deadband']:9.4f}" for c in corners))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
