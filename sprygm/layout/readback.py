"""Read a built cell's GDS back and compare its devices with the sizing record, or for the groups
of design/groups.toml with their netlists cells/<group>.spice.

Each extracted transistor is named by its terminal nets as sprygm.netlist.group_nets names the
record's devices (a dummy has gate, source and drain on the supply), or, in a group of series
units, by the gate and end nets of the chain it lies in; then its kind, W per finger
and L must be the record's, and each device must have as many fingers as the record's pattern
gives it, dummies included. A group of design/groups.toml is read the same way against its
netlist: each unit by its gate and end nets and segment count, each device's fingers counted
(a kit instance of mult k is k units), and the dummies matched one for one by W and L.

    python -m sprygm.layout.readback [--gds DIR] [--record FILE] [CELL ...]
"""
import argparse
import sys
from collections import Counter
from pathlib import Path

from .. import netlist, sizing
from . import rules as R
from .build import CHANNEL, RECORD, cells
from .checks import NETLISTS, CheckError, group_netlist, is_dummy, read, series, unit_map, units

# Sizes are drawn on the 5 nm grid, so a drawn size either equals the record's or is at least one
# grid step off: half a step separates the two whatever the extractor's float rounding.
SIZE_TOL_NM = R.GRID / 2


def identify(dev, nets: dict, unit: tuple = None, segments: int = None) -> str:
    """The record's letter for an extracted device ('D' for a dummy, '' if none fits). A segment of
    a series unit is known by its unit (see checks.units)."""
    if is_dummy(dev):
        return "D"
    for k, n in nets.items():
        if unit is not None:
            if unit == (frozenset([n["g"]]), frozenset([n["d"], n["s"]]), segments):
                return k
        elif dev.nets["g"] == n["g"] and dev.sd() == {n["s"], n["d"]}:
            return k
    return ""


def readback(gds, cell: str, rec: dict, netlists=NETLISTS) -> list:
    """Failure strings (empty = the drawn cell is the record's, or its netlist's in `netlists` for
    a group of design/groups.toml)."""
    if cell not in CHANNEL + RECORD:
        return group_readback(gds, cell, netlists)
    try:
        ex = read(gds)
    except CheckError as e:
        return [str(e)]
    g = rec[cell]
    fails = [] if ex.name == cell else [f"top cell is {ex.name}, expected {cell}"]
    nets = netlist.group_nets(cell, rec)
    want_w, want_l = sizing.nm(g["w_finger_um"]), sizing.nm(g["l_um"])
    chain = series(cell, rec)
    of = units(ex, chain) if chain else {}
    count = {}
    for d in ex.devices:
        k = identify(d, nets, *((of[id(d)], chain.segments) if chain else ()))
        if not k:
            fails.append(f"{d.describe()} is no device of [{cell}]" +
                         (" (its unit is not a chain of the record's segments)" if chain else ""))
            continue
        count[k] = count.get(k, 0) + 1
        if d.kind != g["kind"]:
            fails.append(f"{d.describe()} is {d.kind}, record says {g['kind']}")
        for what, got, want in (("W", d.w, want_w), ("L", d.l, want_l)):
            if abs(got - want) > SIZE_TOL_NM:
                fails.append(f"{d.describe()} {what} = {got / 1000:.4f} um, record says {want / 1000:.4f} um")
    fingers = sizing.letters(g)
    for k in sorted(set(fingers)):
        want = fingers.count(k)
        if count.get(k, 0) != want:
            who = "dummies" if k == "D" else f"fingers of {k}"
            fails.append(f"{count.get(k, 0)} {who} drawn, record's pattern {g['pattern']} gives {want}")
    return fails


def _grid(v: float) -> int:
    return R.GRID * round(v / R.GRID)


def group_readback(gds, cell: str, netlists=NETLISTS) -> list:
    """Failure strings (empty = the drawn group is its netlist's)."""
    try:
        ex = read(gds)
        net = group_netlist(cell, netlists)
        sigs = net.signatures()
    except CheckError as e:
        return [str(e)]
    fails = [] if ex.name == cell else [f"top cell is {ex.name}, expected {cell}"]
    want = {}
    for d in net.devices:
        if not is_dummy(d):
            want.setdefault(sigs[d.name], []).append(d)
    for sig, parts in want.items():
        if len({(d.kind, d.w, d.l) for d in parts}) != 1:
            names = sorted({d.name for d in parts})
            fails.append(f"{' and '.join(names)} in {net.path} share their nets but not their size")
    if fails:
        return fails
    drawn = unit_map(ex.devices, net.ports)
    count = Counter()
    for d in ex.devices:
        if is_dummy(d):
            continue
        parts = want.get(drawn[id(d)])
        if parts is None:
            fails.append(f"{d.describe()} is no device of {net.path} (its unit's nets and segments fit none)")
            continue
        count[drawn[id(d)]] += 1
        ref = parts[0]
        if d.kind != ref.kind:
            fails.append(f"{d.describe()} is {d.kind}, {net.path} says {ref.kind}")
        for what, got, size in (("W", d.w, ref.w), ("L", d.l, ref.l)):
            if abs(got - size) > SIZE_TOL_NM:
                fails.append(f"{d.describe()} {what} = {got / 1000:.4f} um, {net.path} says {size / 1000:.4f} um")
    for sig, parts in want.items():
        if count[sig] != len(parts):
            names = " and ".join(sorted({d.name for d in parts}))
            fails.append(f"{count[sig]} fingers of {names} drawn, {net.path} gives {len(parts)}")
    got = Counter((d.kind, _grid(d.w), _grid(d.l)) for d in ex.devices if is_dummy(d))
    need = Counter((d.kind, _grid(d.w), _grid(d.l)) for d in net.devices if is_dummy(d))
    for (kind, w, l), n in sorted((got - need).items()):
        fails.append(f"{n} {kind} dummies of {w / 1000:g}/{l / 1000:g} um drawn that {net.path} does not list")
    for (kind, w, l), n in sorted((need - got).items()):
        fails.append(f"{n} {kind} dummies of {w / 1000:g}/{l / 1000:g} um of {net.path} not drawn")
    return fails


def main(argv) -> int:
    ap = argparse.ArgumentParser(prog="python -m sprygm.layout.readback")
    ap.add_argument("--gds", type=Path, default=sizing.ROOT / "build" / "gds", help="folder of <cell>.gds")
    ap.add_argument("--record", type=Path, default=sizing.RECORD)
    ap.add_argument("cells", nargs="*", help="cells to read back (default: every drawn cell)")
    a = ap.parse_args(argv)
    drawn = cells()
    unknown = sorted(set(a.cells) - set(drawn))
    if unknown:
        ap.error(f"no such cell: {' '.join(unknown)}")
    try:
        rec = sizing.load(a.record)
    except sizing.SizingError as e:
        print(f"FAIL record: {e}")
        return 1
    bad = 0
    for cell in a.cells or drawn:
        fails = readback(a.gds / f"{cell}.gds", cell, rec)
        bad += bool(fails)
        print(f"FAIL {cell} readback: {'; '.join(fails)}" if fails else f"PASS {cell} readback")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
