"""The rival of qsmult: a one-quadrant weak-inversion translinear multiplier-divider,
Iout = Iin (0.6 Io + 0.075 IBIAS) / IBIAS, as the SPICE subcircuit `rival`.

python studies/rival/cell.py [--sizing NAME]
Writes studies/rival/rival.spice from the sizing named (the chosen one by default).
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sprygm import kit  # noqa: E402

HERE = Path(__file__).resolve().parent
PORTS = ("VDD", "VSS", "IIN", "IO", "IBIAS", "IOUT")

# M1 (Iin) and M4 (IBIAS) are diodes on the held tail T, and M2 (the output) and M3 share the
# source S, so I1 I3 = I2 I4 in weak inversion with the body effect cancelled in pairs. S is held by
# a flipped follower: M3, through its cascode, drives the sink MS through the level shift MF, so M3
# carries Iy whatever M2 draws. The cascodes' gate VC sits one diode (NV) above S, so that M2 and M3
# keep their drains a fixed step above S at every corner.
# (group, name, kind, drain, gate, source); the body is VSS for nfet and VDD for pfet
DEVICES = (
    ("reference", "nb", "nfet", "IBIAS", "IBIAS", "VSS"),
    ("reference", "nc", "nfet", "VPB", "IBIAS", "VSS"),
    ("reference", "pb", "pfet", "VPB", "VPB", "VDD"),
    ("loop", "m1", "nfet", "IIN", "IIN", "T"),
    ("loop", "m2", "nfet", "X2", "IIN", "S"),
    ("loop", "m3", "nfet", "X3", "G3", "S"),
    ("loop", "m4", "nfet", "G3", "G3", "T"),
    ("loop", "p4", "pfet", "G3", "VPB", "VDD"),
    ("cascodes", "mc2", "nfet", "OD", "VC", "X2"),
    ("cascodes", "mc3", "nfet", "D3", "VC", "X3"),
    ("cascodes", "pc", "pfet", "VC", "VPB", "VDD"),
    ("cascodes", "nv", "nfet", "VC", "VC", "S"),
    ("tail", "ptr", "pfet", "VR", "VPB", "VDD"),
    ("tail", "mr", "nfet", "VR", "VR", "VSS"),
    ("tail", "ptq", "pfet", "Q", "VPB", "VDD"),
    ("tail", "mq", "nfet", "Q", "VR", "T"),
    ("tail", "mt", "nfet", "T", "Q", "VSS"),
    ("follower", "ms", "nfet", "S", "LS", "VSS"),
    ("follower", "mf", "nfet", "VDD", "D3", "LS"),
    ("follower", "nf", "nfet", "LS", "IBIAS", "VSS"),
    ("iy", "nio", "nfet", "IO", "IO", "VSS"),
    ("iy", "nic", "nfet", "PY", "IO", "VSS"),
    ("iy", "pof", "pfet", "IO", "VPB", "VDD"),
    ("iy", "py", "pfet", "PY", "PY", "VDD"),
    ("iy", "pyc", "pfet", "D3", "PY", "VDD"),
    ("output", "po", "pfet", "OD", "OD", "VDD"),
    ("output", "poc", "pfet", "IOUT", "OD", "VDD"),
)

# devices of one mirror or loop share their W and L, so that unit counts set the ratios
FAMILIES = {"nbias": ("nb", "nc", "nf"), "pbias": ("pb", "p4", "pc", "ptr", "ptq", "pof"),
            "loop": ("m1", "m2", "m3", "m4"), "io": ("nio", "nic"), "iy": ("py", "pyc"),
            "output": ("po", "poc")}

# (W um, L um, units)
FIRST = {
    "nb": (2, 8, 2), "nc": (2, 8, 1), "nf": (2, 8, 1),
    "pb": (1.5, 8, 4), "p4": (1.5, 8, 8), "pc": (1.5, 8, 4), "ptr": (1.5, 8, 2), "ptq": (1.5, 8, 4),
    "pof": (1.5, 8, 1),
    "m1": (10, 4, 8), "m2": (10, 4, 12), "m3": (10, 4, 3), "m4": (10, 4, 2),
    "mc2": (10, 1, 4), "mc3": (10, 1, 1), "nv": (1, 20, 1),
    "mr": (1, 20, 1), "mq": (10, 2, 2), "mt": (10, 1, 4),
    "ms": (10, 1, 2), "mf": (4, 1, 1),
    "nio": (2, 8, 5), "nic": (2, 8, 3),
    "py": (6, 8, 2), "pyc": (6, 8, 2),
    "po": (10, 2, 6), "poc": (10, 2, 6),
}
SIZINGS = {
    "s1": FIRST,
    "s2": dict(FIRST, m1=(10, 4, 16), m2=(10, 4, 24), m3=(10, 4, 6), m4=(10, 4, 4)),
    "s3": dict(FIRST, m1=(10, 4, 24), m2=(10, 4, 36), m3=(10, 4, 6), m4=(10, 4, 4)),
}
NOTES = {
    "s1": "loop of 8, 12, 3 and 2 units of 10/4 um",
    "s2": "every loop device doubled: 16, 24, 6 and 4 units",
    "s3": "M1 and M2 tripled, M3 and M4 doubled: 24, 36, 6 and 4 units",
}
CHOSEN = "s3"


class CellError(ValueError):
    """A sizing that cannot be written as the cell."""


def check(sizes: dict):
    names = [d[1] for d in DEVICES]
    if sorted(sizes) != sorted(names):
        missing = sorted(set(names) - set(sizes))
        extra = sorted(set(sizes) - set(names))
        raise CellError(f"sizing lacks {missing} or holds unknown {extra}")
    for name, size in sizes.items():
        if len(size) != 3:
            raise CellError(f"{name}: a size is (W, L, units), not {size!r}")
        w, l, units = size
        if not (w > 0 and l > 0):
            raise CellError(f"{name}: W and L must be positive, not {w!r} and {l!r}")
        if not isinstance(units, int) or units < 1:
            raise CellError(f"{name}: units must be a whole number of 1 or more, not {units!r}")
    for family, members in FAMILIES.items():
        shapes = {sizes[m][:2] for m in members}
        if len(shapes) > 1:
            raise CellError(f"the {family} devices differ in W and L ({sorted(shapes)}), so their units do not match")


def law(sizes: dict, ibias_ua: float = 1.0) -> dict:
    """c3 (1/uA) and c1 that the unit counts give, with every mirror and the loop ideal."""
    check(sizes)
    n = {name: size[2] for name, size in sizes.items()}
    pfet_unit = ibias_ua * n["nc"] / n["nb"] / n["pb"]
    i4 = pfet_unit * n["p4"]
    offset = pfet_unit * n["pof"]
    gain = n["m2"] * n["m4"] / (n["m1"] * n["m3"]) * n["nic"] / n["nio"] * n["pyc"] / n["py"] * n["poc"] / n["po"]
    return {"c3": gain / i4, "c1": gain * offset / i4, "i4_ua": i4, "offset_ua": offset}


def gate_area(sizes: dict) -> float:
    """Summed W L units of every device, um2."""
    check(sizes)
    return float(sum(w * l * units for w, l, units in sizes.values()))


def netlist(sizes: dict, title: str) -> str:
    check(sizes)
    lines = [f"* {title}", "", f".subckt rival {' '.join(PORTS)}"]
    group = None
    for g, name, kind, d, gate, s in DEVICES:
        if g != group:
            lines.append(f"* {g}")
            group = g
        w, l, units = sizes[name]
        body = "VSS" if kind == "nfet" else "VDD"
        lines.append(f"X{name.upper()} {d} {gate} {s} {body} {kit.device(kind)} W={w:g} L={l:g} nf=1 "
                     f"{kit.multiplier(units)}")
    lines += [".ends rival", ""]
    return "\n".join(lines)


def write(name: str, folder: Path) -> Path:
    if name not in SIZINGS:
        raise CellError(f"no sizing {name!r}: {sorted(SIZINGS)}")
    path = Path(folder) / "rival.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(SIZINGS[name], f"rival: written by studies/rival/cell.py, sizing {name}; do not edit."))
    return path


def main(argv=None):
    p = argparse.ArgumentParser(prog="python studies/rival/cell.py")
    p.add_argument("--sizing", default=CHOSEN)
    args = p.parse_args(argv)
    try:
        path = write(args.sizing, HERE)
    except CellError as error:
        sys.exit(f"rival cell: FAIL: {error}")
    c = law(SIZINGS[args.sizing])
    print(f"wrote {path.relative_to(ROOT)} (sizing {args.sizing}: c3 {c['c3']:.4f} /uA and c1 {c['c1']:.4f} "
          f"from the unit counts)")


if __name__ == "__main__":
    main()
