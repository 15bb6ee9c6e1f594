"""Saturation margins (|VDS| - |VDSAT|) of every device of the gain cell over its grid.

    python -m sprygm.margins [--record FILE] [--runs DIR] [-j WORKERS]     (make check-readout)

The cell is swept over the fit's grid with OM on the output mirror's input device, as in make fit.
A unit of series segments is judged by its drain-end segment, the one that saturates; dummies are
left out. Every margin must be above zero at ss, sf and fs at -40 C, and the read-out follower's
sink (NFSR) must keep 0.1 V above its knee at sf -40 C, the kit's slowest pfet, where the m sum's
mirror puts its gate node lowest.
"""
import argparse
import re
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from . import fit, gaincell, kit, mapping, netlist, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "margins"
COLD = ("ss_cold", "sf_cold", "fs_cold")
SINK = ".xg.xsq.xnfsr"
SINK_CORNER = "sf_cold"
SINK_MARGIN_V = 0.1


class MarginError(RuntimeError):
    """The margins cannot be read or judged."""


def subcircuits(texts) -> dict:
    """{name: (ports, [instance words])} of every .subckt in the texts."""
    subs, current = {}, None
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                subs[current] = (words[2:], [])
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                subs[current][1].append(words)
    return subs


def saturating(subs: dict, top: str, path: str) -> list:
    """(path, kit model) of every drain-end segment under `top`, dummies left out."""
    ports, lines = subs[top]
    model = {id(w): [t for t in w[1:] if "=" not in t][-1] for w in lines}
    ends = Counter()
    for w in lines:
        if model[id(w)].startswith("sky130_fd_pr__"):
            ends[w[1]] += 1
            ends[w[3]] += 1
    out = []
    for w in lines:
        if not model[id(w)].startswith("sky130_fd_pr__"):
            out += saturating(subs, model[id(w)], f"{path}.{w[0].lower()}")
            continue
        drain, source = w[1], w[3]
        if drain == source:
            continue
        # an inner node of a series unit joins exactly one drain and one source and is no port
        inner = drain not in ports and ends[drain] == 2 and re.search(r"_\d+$", drain)
        if not inner:
            out.append((f"{path}.{w[0].lower()}", model[id(w)]))
    return out


def devices(rec: dict) -> list:
    texts = [gaincell.spice(rec)] + [netlist.cell_spice(c, rec) for c in sizing.LOOP_GROUPS]
    found = saturating(subcircuits(texts), "gaincell", ".xg")
    found.append((".xpo0", kit.device(rec["mapping"]["output_mirror"]["kind"])))
    return found


def expression(path: str, model: str) -> str:
    probe = f"@m{path}.m{model}"
    return f"abs({probe}[vds]) - abs({probe}[vdsat])"


def deck(rec: dict, corner: str, found: list) -> str:
    g = gaincell.check(rec)
    text = fit.deck(corner, fit.ranges(rec), fit.POINTS, g["ib_ua"], om=fit.load(rec))
    # a device's operating values stay vectors over a sweep only where they are saved
    saves = ".save all " + " ".join(f"@m{p}.m{m}[{q}]" for p, m in found for q in ("vds", "vdsat"))
    lets = [f"let mg{k} = {expression(p, m)}" for k, (p, m) in enumerate(found)]
    body = "\n".join(lets) + "\nset filetype=binary\nwrite margins.raw " + " ".join(f"mg{k}" for k in range(len(found))) + " live"
    text = re.sub(r"wrdata iom\.txt .*", lambda _: body, text)
    return text.replace(".control", saves + "\n.control", 1)


def sweep(rec: dict, corner: str, folder: Path) -> dict:
    """{device path: least margin over the grid, V} at one corner."""
    folder = Path(folder)
    fit.write_cells(rec, folder)
    found = devices(rec)
    spice.run(deck(rec, corner, found), folder, "margins")
    values = spice.raw(folder / "margins.raw", [f"mg{k}" for k in range(len(found))] + ["live"], fit.POINTS ** 2)
    alive(corner, values[:, -1])
    return {p: float(np.min(values[:, k])) for k, (p, _) in enumerate(found)}


def alive(corner: str, live):
    """Margins of a grid point where the loop settled off mean nothing."""
    dead = fit.dead_points(live)
    if dead:
        raise MarginError(f"{corner}: {len(dead)} grid points settled with the loop off, the first at row {dead[0]}")


def judge(results: dict) -> list:
    misses = []
    for c in COLD:
        path, least = min(results[c].items(), key=lambda kv: kv[1])
        if least <= 0:
            misses.append(f"{c}: {path} at {least:+.3f} V, out of saturation")
    sink = [v for p, v in results[SINK_CORNER].items() if p.startswith(SINK)]
    if not sink:
        raise MarginError(f"no {SINK} among the devices")
    if min(sink) < SINK_MARGIN_V:
        misses.append(f"{SINK_CORNER}: {SINK} {min(sink):.3f} V above its knee, under {SINK_MARGIN_V:g} V")
    return misses


def table(results: dict) -> str:
    lines = [f"{'corner':9} {'least margin':>13}  device          {'NFSR':>6}"]
    for c, r in results.items():
        path, least = min(r.items(), key=lambda kv: kv[1])
        sink = min(v for p, v in r.items() if p.startswith(SINK))
        lines.append(f"{c:9} {least:+12.3f}V  {path.removeprefix('.'):22} {sink:+6.3f}")
    return "\n".join(lines)


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m sprygm.margins")
    p.add_argument("--record", type=Path, default=sizing.RECORD)
    p.add_argument("--runs", type=Path, default=RUNS)
    p.add_argument("-j", type=int)
    args = p.parse_args(argv)
    try:
        rec = sizing.load(args.record)
        results = spice.run_all({c: (lambda c=c: sweep(rec, c, args.runs / c)) for c in kit.SIGNOFF_CORNERS},
                                spice.workers(args.j))
        results = {c: results[c] for c in kit.SIGNOFF_CORNERS}
        misses = judge(results)
    except (MarginError, fit.FitError, mapping.MappingError, spice.SpiceError, sizing.SizingError) as error:
        print(f"margins: FAIL: {error}")
        return 1
    print(table(results))
    for line in misses:
        print(f"  miss: {line}")
    print(f"margins: {'FAIL' if misses else 'PASS'}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
