"""The psrr bench's figure at 1 kHz against finite differences of the DC operating point, tt, 27 C.

python studies/psrr/dc_check.py
At Iin = 2.5 uA, Io = 1.25 uA and IOUT held at 0.9 V, IOUT is solved with Iin and VDD each stepped
by a small amount in both senses; the central differences give dIout/dIin and dIout/dVDD at DC.
The same deck runs the bench's two ac analyses at 1 kHz. Writes studies/psrr/results/dc_check.json.
"""
import json
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sprygm import kit, netlist, sizing, spice  # noqa: E402

RUNS = ROOT / "build" / "psrr" / "dc_check"
RESULTS = Path(__file__).resolve().parent / "results"
IIN_STEP = 0.05e-6
VDD_STEP = 0.01
FULL_SIGNAL = 5e-6


def psrr_db(signal: float, supply: float) -> float:
    """20 log10 of (|dIout/dIin| x 5 uA) over (|dIout/dVDD| x 1 V), as the locked row words it."""
    if not (math.isfinite(signal) and math.isfinite(supply)) or signal == 0 or supply == 0:
        raise ValueError(f"cannot form a ratio of {signal} and {supply}")
    return 20 * math.log10(abs(signal) * FULL_SIGNAL / abs(supply))


def deck() -> str:
    points = [("iin_up", 2.5e-6 + IIN_STEP, kit.VDD), ("iin_down", 2.5e-6 - IIN_STEP, kit.VDD),
              ("vdd_up", 2.5e-6, kit.VDD + VDD_STEP), ("vdd_down", 2.5e-6, kit.VDD - VDD_STEP)]
    ops = []
    for name, iin, vdd in points:
        ops += [f"alter IIN dc = {iin:.6e}", f"alter VDD dc = {vdd:.6f}", "op", f"let {name} = i(vout)", f"print {name}"]
    return "\n".join([
        "* qsmult supply rejection, dc differences and the bench's ac point", spice.lib_line("tt"), ".temp 27",
        *[f".include {cell}.spice" for cell in sizing.LOOP_GROUPS + ("qsmult",)],
        "XDUT vdd 0 iin io ibias iout qsmult", f"VDD vdd 0 dc {kit.VDD:g} ac 0", f"VSRC vsrc 0 {kit.VDD:g}",
        "IIN vsrc iin dc 2.5u ac 1", "IIO vsrc io 1.25u", "IBIAS vsrc ibias 1u", "VOUT iout 0 0.9",
        ".control", "set numdgt=12", *ops,
        f"alter IIN dc = 2.5u", f"alter VDD dc = {kit.VDD:g}",
        "ac lin 1 1k 1k", "let ac_signal = mag(i(vout))", "print ac_signal",
        "alter IIN ac = 0", "alter VDD ac = 1",
        "ac lin 1 1k 1k", "let ac_supply = mag(i(vout))", "print ac_supply", ".endc", ".end"]) + "\n"


def main():
    rec = sizing.load()
    netlist.write_block(rec, RUNS)
    names = ["iin_up", "iin_down", "vdd_up", "vdd_down", "ac_signal", "ac_supply"]
    got = spice.printed(spice.run(deck(), RUNS, "psrr"), names)
    signal = (got["iin_up"] - got["iin_down"]) / (2 * IIN_STEP)
    supply = (got["vdd_up"] - got["vdd_down"]) / (2 * VDD_STEP)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    out = {"run": "python studies/psrr/dc_check.py", "commit": commit, "corner": "tt",
           "iin_step_ua": IIN_STEP * 1e6, "vdd_step_v": VDD_STEP,
           "dc_signal_a_per_a": signal, "dc_supply_ua_per_v": supply * 1e6, "dc_psrr_db": psrr_db(signal, supply),
           "ac_signal_a_per_a": got["ac_signal"], "ac_supply_ua_per_v": got["ac_supply"] * 1e6,
           "ac_psrr_db": psrr_db(got["ac_signal"], got["ac_supply"])}
    RESULTS.mkdir(exist_ok=True)
    (RESULTS / "dc_check.json").write_text(json.dumps(out, indent=1) + "\n")
    print(f"dc: {signal:+.4f} A/A, {supply * 1e6:+.4f} uA/V, psrr {out['dc_psrr_db']:.2f} dB")
    print(f"ac at 1 kHz: {got['ac_signal']:.4f} A/A, {got['ac_supply'] * 1e6:.4f} uA/V, psrr {out['ac_psrr_db']:.2f} dB")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, sizing.SizingError, kit.KitError, ValueError, OSError) as error:
        sys.exit(f"psrr dc check: FAIL: {error}")
