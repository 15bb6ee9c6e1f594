"""Gate area of the block's schematic: W x L x mult of every kit device, by subcircuit and label.

    python -m sprygm.area [--top CELL] [NETLIST ...]     (make area)
"""
import argparse
import math
import re
import sys
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent
TOP = "qsmult"
INSTANCE = "xdut"
NETLISTS = tuple(ROOT / "cells" / f"{cell}.spice" for cell in ("qsmult", "qsq_loop", "qsq_bias", "qsq_read", "qsq_reg"))

DEVICE_LINE = re.compile(r"^X(\S+)((?:\s+\S+){4})\s+([^\s=]+)((?:\s+\w+=\S*)+)\s*$", re.I)
CELL_LINE = re.compile(r"^X(\S+)((?:\s+\S+)+?)\s+(\w+)\s*$", re.I)


class AreaError(ValueError):
    """A netlist is missing or garbled, or cannot be flattened into kit devices."""


def device_values(params: str, at: str) -> tuple:
    """(W, L, mult) of a kit instance's parameters. Without mult= and m= a line is one device. ngspice
    repeats the device m times while the kit draws its mismatch from mult, so the two must agree."""
    values = {}
    for word in params.split():
        key, value = word.split("=", 1)
        values[key.lower()] = value
    try:
        w, l = float(values["w"]), float(values["l"])
        mult = int(values.get("mult", "1"))
        m = int(values.get("m", "1"))
    except (KeyError, ValueError):
        raise AreaError(f"{at}: W, L, mult or m missing or not a number") from None
    if m != mult:
        raise AreaError(f"{at}: m={m} but mult={mult}; the kit draws by mult")
    if not (math.isfinite(w) and math.isfinite(l) and w > 0 and l > 0 and mult >= 1):
        raise AreaError(f"{at}: W, L and mult must be positive")
    return w, l, mult


def parse_cells(texts, names=None) -> dict:
    """{subcircuit: {"ports", "devices", "instances"}} from netlist texts, `names` naming them in errors.

    A device is (name, nets, kind, W, L, mult, label), with label the comment line above it; an
    instance is (name, nets, subcircuit).
    """
    kinds = {model: kind for kind, model in kit.DEVICES.items()}
    cells, current, label = {}, None, ""
    for index, text in enumerate(texts):
        for number, raw in enumerate(text.splitlines(), 1):
            at = f"{names[index]}, line {number}" if names else f"line {number}"
            line = raw.strip()
            if not line:
                continue
            if line.startswith("*"):
                label = line[1:].split(":")[0].strip()
                continue
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if current is not None or len(words) < 2:
                    raise AreaError(f"{at}: .subckt inside {current} or without a name")
                current = words[1].lower()
                if current in cells:
                    raise AreaError(f"subcircuit {current} defined twice")
                cells[current] = {"ports": [w.lower() for w in words[2:]], "devices": [], "instances": []}
                label = ""
            elif head == ".ends":
                if current is None:
                    raise AreaError(f"{at}: .ends outside a subcircuit")
                current = None
            elif current is None:
                raise AreaError(f"{at}: {line[:60]!r} outside a subcircuit")
            elif device := DEVICE_LINE.match(line):
                name, nets, model, params = device.groups()
                if model.lower() not in kinds:
                    raise AreaError(f"{at}: {model} is not a device of this project")
                w, l, mult = device_values(params, at)
                cells[current]["devices"].append((name.lower(), nets.lower().split(), kinds[model.lower()],
                                                  w, l, mult, label))
            elif instance := CELL_LINE.match(line):
                name, nets, cell = instance.groups()
                cells[current]["instances"].append((name.lower(), nets.lower().split(), cell.lower()))
            else:
                raise AreaError(f"{at}: {line[:60]!r} cannot be read")
    if current is not None:
        raise AreaError(f"subcircuit {current} has no .ends")
    return cells


def device_name(instance: str) -> str:
    """The device a kit instance belongs to: its unit and segment suffixes dropped."""
    return re.sub(r"(_\d+)+$", "", instance).upper()


def flatten(cells: dict, top: str = TOP, path: str = INSTANCE, dummies: bool = False) -> list:
    """Every kit device under `top` as a dict. Dummies (all four terminals on one net) are left out
    unless `dummies` is set. "nets" are the device's own subcircuit's names; "block_nets" are the
    names at `top`, where a subcircuit's inner net keeps its local name, prefixed by its instance
    path where two instances would share it."""
    if top not in cells:
        raise AreaError(f"no subcircuit {top}")
    out, owner = [], {}

    def block_name(local, prefix):
        name = local.upper()
        where = prefix[len(path):].lstrip(".")
        return name if owner.setdefault(name, where) == where else f"{where.replace('.', '_').upper()}_{name}"

    def walk(cell, prefix, chain, mapped):
        if cell in chain:
            raise AreaError(f"subcircuit {cell} instantiates itself")
        for name, nets, kind, w, l, mult, label in cells[cell]["devices"]:
            dummy = len(set(nets)) == 1
            if dummy and not dummies:
                continue
            out.append({"path": f"{prefix}.x{name}", "model": f"m.{prefix}.x{name}.m{kit.device(kind)}",
                        "subcircuit": (chain + (cell,))[1] if chain else cell,
                        "group": "/".join((chain + (cell,))[1:]) or cell, "label": label,
                        "device": device_name(name), "kind": kind, "w_um": w, "l_um": l, "mult": mult,
                        "area_um2": w * l * mult, "dummy": dummy, "nets": nets, "cell": cell,
                        "block_nets": tuple(mapped.get(n) or block_name(n, prefix) for n in nets)})
        for name, nets, sub in cells[cell]["instances"]:
            if sub not in cells:
                raise AreaError(f"{cell} instantiates {sub}, which is not defined")
            if len(nets) != len(cells[sub]["ports"]):
                raise AreaError(f"{cell}.{name}: {len(nets)} nets on {sub}'s {len(cells[sub]['ports'])} ports")
            inner = {p: mapped.get(n) or block_name(n, prefix) for p, n in zip(cells[sub]["ports"], nets)}
            walk(sub, f"{prefix}.x{name}", chain + (cell,), inner)

    walk(top, path, (), {p: p.upper() for p in cells[top]["ports"]})
    if not out:
        raise AreaError(f"no kit devices under {top}")
    return out


def shown(path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def area(netlists=NETLISTS, top: str = TOP) -> dict:
    """Gate area (um2) under `top`: per group (a subcircuit under its parents, such as
    squarers/qsq_loop), per label within each group, dummies apart, and the totals."""
    texts, names = [], []
    for path in map(Path, netlists):
        if not path.is_file():
            raise AreaError(f"{path}: no such netlist")
        try:
            texts.append(path.read_text())
        except UnicodeDecodeError:
            raise AreaError(f"{path}: not a text netlist") from None
        names.append(shown(path))
    devices = flatten(parse_cells(texts, names), top, dummies=True)

    groups = {}
    for d in devices:
        g = groups.setdefault(d["group"], {"subcircuit": d["subcircuit"], "instances": set(), "devices": 0,
                                           "area_um2": 0.0, "dummies": 0, "dummy_area_um2": 0.0, "labels": {}})
        g["instances"].add(".".join(d["path"].split(".")[1:-1]))
        if d["dummy"]:
            g["dummies"] += 1
            g["dummy_area_um2"] += d["area_um2"]
            continue
        g["devices"] += 1
        g["area_um2"] += d["area_um2"]
        label = g["labels"].setdefault(d["label"] or "(no label)", {"devices": 0, "area_um2": 0.0})
        label["devices"] += 1
        label["area_um2"] += d["area_um2"]
    for g in groups.values():
        g["instances"] = sorted(g["instances"])

    subcircuits = {}
    for g in groups.values():
        s = subcircuits.setdefault(g["subcircuit"], {"area_um2": 0.0, "dummy_area_um2": 0.0})
        s["area_um2"] += g["area_um2"]
        s["dummy_area_um2"] += g["dummy_area_um2"]
    active = sum(g["area_um2"] for g in groups.values())
    dummy = sum(g["dummy_area_um2"] for g in groups.values())
    return {"top": top, "netlists": [str(p) for p in netlists], "groups": groups, "subcircuits": subcircuits,
            "devices": sum(g["devices"] for g in groups.values()),
            "dummies": sum(g["dummies"] for g in groups.values()), "dummy_area_um2": dummy,
            "area_um2": active, "total_um2": active + dummy}


def table(report: dict) -> list:
    lines = [f"gate area W x L x mult under {report['top']}, from {', '.join(map(shown, report['netlists']))}",
             f"{'group':37} {'kit devices':>11} {'gate um2':>10}  path"]
    for name, g in report["groups"].items():
        where = ", ".join(g["instances"]) or report["top"]
        lines.append(f"{name:37} {g['devices']:11d} {g['area_um2']:10,.1f}  {where}")
        for label, part in g["labels"].items():
            lines.append(f"  {label:35} {part['devices']:11d} {part['area_um2']:10,.1f}")
        if g["dummies"]:
            lines.append(f"  {'dummies':35} {g['dummies']:11d} {g['dummy_area_um2']:10,.1f}")
    lines += [f"{'dummies':37} {report['dummies']:11d} {report['dummy_area_um2']:10,.1f}",
              f"{'total without dummies':37} {report['devices']:11d} {report['area_um2']:10,.1f}",
              f"{'total with dummies':37} {report['devices'] + report['dummies']:11d} {report['total_um2']:10,.1f}"]
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sprygm.area")
    parser.add_argument("--top", default=TOP, help="the subcircuit to flatten")
    parser.add_argument("netlists", nargs="*", type=Path,
                        help="SPICE netlists (default: the block's and its drawn groups')")
    args = parser.parse_args(argv)
    try:
        report = area(args.netlists or NETLISTS, args.top.lower())
    except (AreaError, OSError) as error:
        print(f"area: FAIL: {error}")
        return 1
    print("\n".join(table(report)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
