"""Small-signal response of the stacked study cell from I1, at tt: |H(f)/H(0)| and its first exit
from -3 .. +3 dB, at Iin = 2.5 uA and Io = 0, 1.25 and 2.5 uA.

python studies/squarer/stacked_ac.py [--corners all] [--ranges RESULTS] [--name NAME] [-j N]
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import common  # noqa: E402
import stacked  # noqa: E402
from sprygm import measure, spice  # noqa: E402

RUNS = ROOT / "build" / "squarer" / "stacked_ac"
IO_POINTS = (0.0, 1.25, 2.5)
IIN_POINT = 2.5


def first_exit(f, h):
    """Lowest frequency where |h/h0| leaves -3 .. +3 dB, interpolated in log f; None if never."""
    db = 20 * np.log10(np.abs(h / h[0]))
    out = np.flatnonzero(np.abs(db) > 3)
    if not len(out):
        return None
    k = out[0]
    edge = 3 if db[k] > 0 else -3
    t = (edge - db[k - 1]) / (db[k] - db[k - 1])
    return float(10 ** (np.log10(f[k - 1]) + t * (np.log10(f[k]) - np.log10(f[k - 1]))))


def response(devs, r, corner, io, folder):
    k = 11 / 12
    i1 = r["i01"] + r["b1"] * IIN_POINT
    ic = r["i0c"] + r["bc"] * io
    lines = stacked.header("stacked ac", corner) + stacked.cell(devs)
    lines += [f"IBIAS 0 ibias 1u",
              f"IXP 0 bp dc {(ic + i1) * 1e-6:.6e} ac 1",
              f"IXM 0 bm dc {(ic - i1) * 1e-6:.6e} ac -1",
              f"IADD 0 om dc {k * i1 * 1e-6:.6e} ac {k:.6f}",
              f"VOM om 0 {common.VOM}",
              ".control", "ac dec 20 10 100meg", "let h = -i(vom)", "wrdata h.txt real(h) imag(h)",
              ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "ac")
    data = np.loadtxt(folder / "h.txt")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def main(argv=None):
    p = argparse.ArgumentParser(prog="studies/squarer/stacked_ac.py")
    p.add_argument("--corners", nargs="+", default=["tt"], help="corner names, or all for the nine")
    p.add_argument("--ranges", help="take I1 and Ic ranges from results/RANGES.json")
    p.add_argument("--name", help="write results/NAME.json, band exits by sprygm.measure")
    p.add_argument("-j", type=int, default=1)
    args = p.parse_args(argv)
    argv = sys.argv[1:] if argv is None else argv
    corners = list(common.CORNERS) if args.corners == ["all"] else args.corners
    unknown = [c for c in corners if c not in common.CORNERS]
    if unknown:
        raise SystemExit(f"stacked_ac: unknown corner {unknown[0]}")

    devs = stacked.devices(20, 20, 8, 20, 4, 20, 8, 8, ib=stacked.IB)
    if args.ranges:
        r = json.loads((common.RESULTS / f"{args.ranges}.json").read_text())["ranges"]
    else:
        span = (2.5 * stacked.IB - 0.1) / 2.05
        r = common.ranges(span, span, 0.1, 0.0)
    runs = RUNS.parent / args.name if args.name else RUNS

    # the tt run keeps its folders of before
    def folder(corner, io):
        return runs / (f"io{io:g}" if corner == "tt" and not args.name else f"{corner}_io{io:g}")

    jobs = {f"{c} io{io:g}": (lambda c=c, io=io: response(devs, r, c, io, folder(c, io)))
            for c in corners for io in IO_POINTS}
    got = spice.run_all(jobs, spice.workers(args.j))

    out = {"name": args.name, "run": " ".join(["python studies/squarer/stacked_ac.py", *argv]),
           "measure": "sprygm.measure.first_exit: lowest frequency at which |H(f)/H(0)| leaves -3 .. +3 dB",
           "drive": "ac 1 into Bp, -1 into Bm and 11/12 into OM (I1 and its add-back), OM held at 0.9 V",
           "iin_ua": IIN_POINT, "ranges": r, "ranges_from": args.ranges, "corners": {}}
    for c in corners:
        points = {}
        for io in IO_POINTS:
            f, h = got[f"{c} io{io:g}"]
            bw = first_exit(f, h)
            db = 20 * np.log10(np.abs(h / h[0]))
            print(f"{c:8} Io = {io:4.2f} uA: |H(0)| = {abs(h[0]):.4f}, first exit from -3 .. +3 dB at "
                  f"{bw / 1e3 if bw else float('nan'):.1f} kHz, peak {db.max():+.1f} dB")
            if args.name:
                points[f"{io:g}"] = {"h0": float(abs(h[0])), "first_exit_hz": measure.first_exit(f, h),
                                     "peak_db": measure.peak_db(h)}
        out["corners"][c] = {"collapsed": None, "io_ua": points}
    if args.name:
        print(f"wrote {common.write(args.name, out)}")


if __name__ == "__main__":
    main()
