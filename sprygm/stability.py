"""Phase margin of the squarers' five follower loops at nine corners and five DC points.

    python -m sprygm.stability [--record FILE] [--runs DIR] [-j WORKERS]     (make check-stability)

The block's schematic, written from the record, is fed as the dcgrid bench feeds it (IOUT at 0.9 V,
IBIAS 1 uA). Each loop is broken where its follower drives the gates it controls: the follower's
source and its sink move to NODE_F, a 0 V source runs from NODE to NODE_F and a current source
feeds NODE_F. One ac run injects through the voltage source, one through the current source, and
Middlebrook's general formula gives the return ratio T = (Tv Ti - 1) / (Tv + Ti + 2), which holds
whatever the impedances on either side of the break. A loop is judged at every crossing of |T| = 1.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from . import fit, kit, netlist, sizing, spice

ROOT = sizing.ROOT
RUNS = ROOT / "build" / "stability"
PM_MIN_DEG = 45.0
T0_MIN_DB = 20.0
SWEEP = "dec 20 100 1g"
# (Iin, Io) in uA: the grid's corners and the bandwidth row's point, where the margins were least
POINTS = ((0.0, 0.0), (5.0, 0.0), (0.0, 2.5), (5.0, 2.5), (2.5, 0.0))
# loop: (follower, its sink, the node it drives), in the squarers subcircuit
LOOPS = {
    "flip_p": ("XNFP", "XNFSP", "PGP"),
    "flip_m": ("XNFM", "XNFSM", "PGM"),
    "read": ("XNFR", "XNFSR", "PGR"),
    "shift_p": ("XNLP", "XNLSP", "LSP"),
    "shift_m": ("XNLM", "XNLSM", "LSM"),
}

DECK = """\
* follower loops' return ratios, {corner}, Iin = {iin:g} uA, Io = {io:g} uA
{lib}
.temp {temp}
{includes}
XDUT vdd 0 iin io ibias iout qsmult
VDD vdd 0 1.8
VSRC vsrc 0 1.8
IIN vsrc iin {iin:g}u
IIO vsrc io {io:g}u
IBIAS vsrc ibias 1u
VOUT iout 0 0.9
.control
op
let live = {live}
print live
{runs}
.endc
.end
"""

RUN = """\
alter @v.xdut.xsq.vbreak_{n}[acmag] = {v}
alter @i.xdut.xsq.ibreak_{n}[acmag] = {i}
ac {sweep}
let va = v(xdut.xsq.{n}_f)
let vb = v(xdut.xsq.{n})
let iv = i(v.xdut.xsq.vbreak_{n})
wrdata {loop}_{kind}.txt va vb iv"""


class StabilityError(RuntimeError):
    """A loop cannot be broken, simulated or judged."""


def broken(text: str) -> str:
    """The block's netlist with every loop broken at its follower's source, no source active."""
    lines, found = [], {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "squarers"]:
            inside = True
        elif words[:2] == [".ends", "squarers"]:
            inside = False
            for loop, (_, _, node) in LOOPS.items():
                lines += [f"VBREAK_{node} {node} {node}_F dc 0 ac 0", f"IBREAK_{node} 0 {node}_F dc 0 ac 0"]
        elif inside and words:
            for loop, (follower, sink, node) in LOOPS.items():
                base = words[0].rsplit("_", 1)[0] if words[0].rsplit("_", 1)[-1].isdigit() else words[0]
                if words[0] == follower:
                    if words[3] != node:
                        raise StabilityError(f"{follower}'s source is on {words[3]}, not {node}")
                    words[3] = f"{node}_F"
                    found.setdefault(loop, set()).add("follower")
                elif base == sink:
                    if words[1] != node:
                        raise StabilityError(f"{words[0]}'s drain is on {words[1]}, not {node}")
                    words[1] = f"{node}_F"
                    found.setdefault(loop, set()).add("sink")
            line = " ".join(words)
        lines.append(line)
    missing = [loop for loop in LOOPS if found.get(loop) != {"follower", "sink"}]
    if missing:
        raise StabilityError(f"the squarers have no follower and sink of {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def deck(corner: str, iin: float, io: float) -> str:
    process, temp = kit.SIGNOFF_CORNERS[corner]
    includes = "\n".join(f".include {c}.spice" for c in sizing.LOOP_GROUPS + ("qsmult",))
    runs = []
    for loop, (_, _, node) in LOOPS.items():
        n = node.lower()
        for kind, v, i in (("v", 1, 0), ("i", 0, 1)):
            runs.append(RUN.format(n=n, v=v, i=i, sweep=SWEEP, loop=loop, kind=kind))
        runs.append(f"alter @i.xdut.xsq.ibreak_{n}[acmag] = 0")
    return DECK.format(corner=corner, iin=iin, io=io, lib=spice.lib_line(process), temp=temp,
                       includes=includes, live=fit.live_expression("xdut."), runs="\n".join(runs))


def read_run(path) -> tuple:
    """Frequencies and the complex va, vb, iv of one wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise StabilityError(f"ngspice wrote no {path.name}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise StabilityError(f"{path} cannot be read: {error}") from None
    if table.shape[1] != 9 or table.shape[0] < 3 or not np.all(np.isfinite(table)):
        raise StabilityError(f"{path} is not three complex vectors over three or more frequencies")
    f = table[:, 0]
    if np.any(table[:, 3] != f) or np.any(table[:, 6] != f) or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise StabilityError(f"{path}: the frequencies are not one rising sweep")
    return f, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(3)]


def return_ratio(voltage_run, current_run) -> tuple:
    """(f, T) from the two injections. The voltage source runs from the gates (b) to the follower's
    side (a), the current source feeds a; T > 0 at low frequency is negative feedback."""
    f, (va1, vb1, _) = voltage_run
    f2, (_, _, iv2) = current_run
    if f.shape != f2.shape or np.any(f != f2):
        raise StabilityError("the two injections swept different frequencies")
    if np.any(vb1 == 0) or np.any(iv2 == 0):
        raise StabilityError("an injection reached no side of the break")
    tv = -va1 / vb1
    into_gates = -iv2
    ti = -(into_gates - 1) / into_gates
    return f, (tv * ti - 1) / (tv + ti + 2)


def margins(f, t) -> dict:
    """{'t0_db', 'crossings': [(f_Hz, phase margin in degrees)]} of a return ratio; the phase is
    unwrapped from the lowest frequency, where a negative-feedback loop starts near 0 degrees."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or t.shape != f.shape or f.size < 3 or not np.all(np.isfinite(t)):
        raise StabilityError("a return ratio needs finite values at three or more frequencies")
    mag_db = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360 * np.round(phase[0] / 360)
    crossings = []
    for k in np.flatnonzero(np.diff(np.sign(mag_db)) != 0):
        x0, x1 = np.log10(f[k]), np.log10(f[k + 1])
        x = x0 + (0 - mag_db[k]) * (x1 - x0) / (mag_db[k + 1] - mag_db[k])
        crossings.append((float(10 ** x), float(180 + np.interp(x, [x0, x1], phase[k:k + 2]))))
    return {"t0_db": float(mag_db[0]), "crossings": crossings}


def simulate(rec: dict, corner: str, iin: float, io: float, folder: Path) -> dict:
    """{loop: margins()} at one corner and grid point."""
    folder = Path(folder)
    netlist.write_block(rec, folder)
    (folder / "qsmult.spice").write_text(broken((folder / "qsmult.spice").read_text()))
    log = spice.run(deck(corner, iin, io), folder, "loops")
    if fit.dead_points([spice.printed(log, ["live"])["live"]]):
        raise StabilityError(f"{corner} Iin = {iin:g} Io = {io:g} uA: the loop settled off")
    return {loop: margins(*return_ratio(read_run(folder / f"{loop}_v.txt"), read_run(folder / f"{loop}_i.txt")))
            for loop in LOOPS}


def judge(results: dict) -> list:
    """Every miss: a loop whose gain at the lowest frequency is under T0_MIN_DB (the break found
    no loop), that never crosses 0 dB, or that crosses with less than PM_MIN_DEG of margin."""
    misses = []
    for (corner, point), loops in results.items():
        for loop, m in loops.items():
            where = f"{loop} at {corner}, Iin = {point[0]:g} Io = {point[1]:g} uA"
            if m["t0_db"] < T0_MIN_DB:
                misses.append(f"{where}: {m['t0_db']:.1f} dB at the lowest frequency, under {T0_MIN_DB:g} dB")
            elif not m["crossings"]:
                misses.append(f"{where}: the loop gain never falls to 0 dB")
            for fu, pm in m["crossings"]:
                if pm < PM_MIN_DEG:
                    misses.append(f"{where}: {pm:.1f} degrees at {fu / 1e3:.0f} kHz, under {PM_MIN_DEG:g}")
    return misses


def least(results: dict) -> dict:
    """{loop: (margin, corner, point, crossing in Hz)} of each loop's least margin."""
    out = {}
    for (corner, point), loops in results.items():
        for loop, m in loops.items():
            for fu, pm in m["crossings"]:
                if loop not in out or pm < out[loop][0]:
                    out[loop] = (pm, corner, point, fu)
    return out


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m sprygm.stability")
    p.add_argument("--record", type=Path, default=sizing.RECORD)
    p.add_argument("--runs", type=Path, default=RUNS)
    p.add_argument("-j", type=int)
    args = p.parse_args(argv)
    try:
        rec = sizing.load(args.record)
        jobs = {(c, pt): (lambda c=c, pt=pt: simulate(rec, c, *pt, args.runs / f"{c}_{pt[0]:g}_{pt[1]:g}"))
                for c in kit.SIGNOFF_CORNERS for pt in POINTS}
        results = spice.run_all(jobs, spice.workers(args.j))
        misses = judge(results)
    except (StabilityError, spice.SpiceError, sizing.SizingError, fit.FitError) as error:
        print(f"check-stability: FAIL: {error}")
        return 1
    print(f"{'loop':8} {'least margin':>12} {'at':>10} {'crossing':>10}  corner, Iin/Io (uA)")
    for loop, (pm, corner, point, fu) in sorted(least(results).items()):
        print(f"{loop:8} {pm:10.1f} deg {fu / 1e3:9.0f} kHz  {corner}, {point[0]:g}/{point[1]:g}")
    for line in misses:
        print(f"  miss: {line}")
    print(f"check-stability: {'FAIL' if misses else 'PASS'} (at least {PM_MIN_DEG:g} degrees at every "
          f"crossing, nine corners, {len(POINTS)} grid points)")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
