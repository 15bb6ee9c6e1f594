"""The gain cell as it was before the read-out repair (commit dc1e4fb), probed as sprygm.probe probes
the present one: Iin = 2.5 uA through b1 and I01, Io = 0, 1.25 and 2.5 uA through bc and I0c, OM on
the output mirror's diode with its bo units into IOUT at 0.9 V and the standing leg Ik from OM.

python studies/readout/old_readout.py [-j N]
Writes studies/readout/results/old_readout.json.
"""
import argparse
import json
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sprygm import kit, measure, spice  # noqa: E402

COMMIT = "dc1e4fb"
RUNS = ROOT / "build" / "readout" / "old"
RESULTS = Path(__file__).resolve().parent / "results"
CELLS = ("qsq_loop", "qsq_bias", "gaincell")


def old(path: str) -> str:
    return subprocess.run(["git", "show", f"{COMMIT}:{path}"], cwd=ROOT, check=True, capture_output=True,
                          text=True).stdout


def deck(corner, io, m, unit):
    process, temp = kit.SIGNOFF_CORNERS[corner]
    value = {k: a / b for k, (a, b) in m.items()}
    size = f"{kit.device(unit['kind'])} W={unit['w_finger_um']:g} L={unit['l_um']:g} nf=1 {kit.multiplier(unit['fingers'])}"
    lines = [f"* gain cell before the read-out repair, {corner}, Io = {io:g} uA", spice.lib_line(process),
             f".temp {temp}"] + [f".include {c}.spice" for c in CELLS] + [
             "VDD vdd 0 1.8", "VSRC vsrc 0 1.8",
             f"II1 vsrc i1 dc {value['i01'] + value['b1'] * 2.5:.9g}u ac {value['b1']:.9g}u",
             f"IIC vsrc ic {value['i0c'] + value['bc'] * io:.9g}u", "IBIAS vsrc ibias 1u",
             "XG vdd 0 i1 ic ibias om gaincell", f"IK om 0 {value['ik']:.9g}u", "VOUT out 0 0.9",
             f"XPO0 om om vdd vdd {size}"]
    lines += [f"XPO{k} out om vdd vdd {size}" for k in range(1, unit["counts"][1] + 1)]
    lines += [".control", "op", "ac dec 20 100 100meg", "let h = -i(vout)", "wrdata h.txt real(h) imag(h)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    p = argparse.ArgumentParser()
    p.add_argument("-j", type=int)
    args = p.parse_args(argv)
    mapping = tomllib.loads(old("design/mapping.sizing.toml"))["mapping"]
    texts = {c: old(f"cells/{c}.spice") for c in CELLS}

    def one(corner, io):
        folder = RUNS / f"{corner}_io{io:g}"
        folder.mkdir(parents=True, exist_ok=True)
        for c, text in texts.items():
            (folder / f"{c}.spice").write_text(text)
        spice.run(deck(corner, io, mapping["solved"], mapping["output_mirror"]), folder, "probe")
        f, h = measure.read_response(folder / "h.txt")
        return measure.first_exit(f, h) / 1e3

    jobs = {(c, io): (lambda c=c, io=io: one(c, io)) for c in kit.SIGNOFF_CORNERS for io in (0.0, 1.25, 2.5)}
    got = spice.run_all(jobs, spice.workers(args.j))
    out = {"run": "python studies/readout/old_readout.py", "commit": COMMIT,
           "first_exit_khz": {c: {f"{io:g}": got[(c, io)] for io in (0.0, 1.25, 2.5)} for c in kit.SIGNOFF_CORNERS}}
    RESULTS.mkdir(exist_ok=True)
    (RESULTS / "old_readout.json").write_text(json.dumps(out, indent=1) + "\n")
    for c in kit.SIGNOFF_CORNERS:
        print(f"{c:9} " + " ".join(f"{out['first_exit_khz'][c][k]:8.1f}" for k in ("0", "1.25", "2.5")))


if __name__ == "__main__":
    main()
