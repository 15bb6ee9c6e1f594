"""Small-signal response of the paper's literal cell from I1 at the corners where its DC run found it
working: |H(f)/H(0)| and its first exit from -3 .. +3 dB, at Iin = 2.5 uA and Io = 0, 1.25 and 2.5 uA.

python studies/squarer/literal_ac.py [--results NAME] [--name NAME] [-j N]
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]
from sprygm import kit, measure, spice  # noqa: E402
import common  # noqa: E402
import literal  # noqa: E402

RUNS = ROOT / "build" / "squarer"
IO_POINTS = (0.0, 1.25, 2.5)
IIN_POINT = 2.5
EVIDENCE = ("c3", "input_v_max", "margin_min_v", "margin_device", "margin_point")


def deck(sizing, r, corner, io):
    process, temp = common.CORNERS[corner]
    i1 = r["i01"] + r["b1"] * IIN_POINT
    ic = r["i0c"] + r["bc"] * io
    return "\n".join([f"* literal squarer: ac from I1, {corner}, Io = {io:g} uA", spice.lib_line(process),
                      f".temp {temp}", literal.cell(sizing),
                      f"Vdd vdd 0 {kit.VDD}",
                      f"Vsrc src 0 {kit.VDD}",
                      f"Ip src inp dc {1e-6 * (ic + i1):.9e} ac 1",
                      f"Im src inm dc {1e-6 * (ic - i1):.9e} ac -1",
                      "Ib src ibias 1e-6",
                      f"Vout out 0 {common.VOM}",
                      "Xcell vdd inp inm out ibias literal",
                      ".control", "ac dec 20 10 100meg", "let h = 0 - i(vout)",
                      "wrdata h.txt real(h) imag(h)", ".endc", ".end", ""])


def response(sizing, r, corner, io, folder):
    spice.run(deck(sizing, r, corner, io), folder, "ac")
    return measure.read_response(folder / "h.txt")


def main(argv=None):
    p = argparse.ArgumentParser(prog="studies/squarer/literal_ac.py")
    p.add_argument("--results", default=literal.NAME, help="the literal cell's DC run, results/RESULTS.json")
    p.add_argument("--name", default="literal_ac")
    p.add_argument("-j", type=int, default=1)
    args = p.parse_args(argv)
    argv = sys.argv[1:] if argv is None else argv
    done = json.loads((common.RESULTS / f"{args.results}.json").read_text())
    sizing = literal.SIZINGS[done["sizing"]]
    r = done["ranges"]
    working = [c for c in common.CORNERS if done["corners"][c]["collapsed"] is None]
    if not working:
        raise SystemExit(f"literal_ac: {args.results} finds the cell collapsed at every corner")

    runs = RUNS / args.name
    jobs = {f"{c} io{io:g}": (lambda c=c, io=io: response(sizing, r, c, io, runs / f"{c}_io{io:g}"))
            for c in working for io in IO_POINTS}
    got = spice.run_all(jobs, spice.workers(args.j))

    out = {"name": args.name, "run": " ".join(["python studies/squarer/literal_ac.py", *argv]),
           "measure": "sprygm.measure.first_exit: lowest frequency at which |H(f)/H(0)| leaves -3 .. +3 dB",
           "drive": "ac 1 into inp and -1 into inm (I1), out held at 0.9 V",
           "iin_ua": IIN_POINT, "ranges_from": args.results, "ranges": r, "corners": {}}
    for c in common.CORNERS:
        row = done["corners"][c]
        if row["collapsed"] is not None:
            out["corners"][c] = {"collapsed": row["collapsed"], "io_ua": None,
                                 "evidence": {key: row[key] for key in EVIDENCE},
                                 "c3_over_tt": row["c3"] / done["corners"]["tt"]["c3"]}
            print(f"{c:8} collapsed: {row['collapsed']}")
            continue
        points = {}
        for io in IO_POINTS:
            f, h = got[f"{c} io{io:g}"]
            points[f"{io:g}"] = {"h0": float(abs(h[0])), "first_exit_hz": measure.first_exit(f, h),
                                 "peak_db": measure.peak_db(h)}
            print(f"{c:8} Io = {io:4.2f} uA: |H(0)| = {abs(h[0]):.4f}, first exit at "
                  f"{points[f'{io:g}']['first_exit_hz'] / 1e3:.1f} kHz, peak {points[f'{io:g}']['peak_db']:+.1f} dB")
        out["corners"][c] = {"collapsed": None, "io_ua": points}
    print(f"wrote {common.write(args.name, out)}")


if __name__ == "__main__":
    main()
