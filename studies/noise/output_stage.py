"""Output noise of the block at 1 kHz against a hand estimate from the output devices' gm, tt, 27 C.

python studies/noise/output_stage.py
Runs the noise bench's point (Iin = 2.5 uA, Io = 1.25 uA, IOUT held at 0.9 V) with a summary of every
noise generator, and an op that prints the gm and drain current of each device on IOUT and of the
output mirror's input. Writes studies/noise/results/output_stage.json.
"""
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sprygm import kit, netlist, sizing, spice  # noqa: E402

RUNS = ROOT / "build" / "noise" / "output_stage"
RESULTS = Path(__file__).resolve().parent / "results"
BOLTZMANN = 1.380649e-23
TEMP_K = 300.15

# long-channel thermal factor; the output devices sit between moderate and strong inversion, where
# the kit's model gives 0.6 to 0.7
GAMMA = 2 / 3

# instance paths of the output devices (drain on IOUT) and of the output mirror's input diode
OUT_MIRROR_INPUT = "xdut.xmr.xpo"
CONTRIBUTION = re.compile(r"^onoise\.m\.(\S+)\.msky130_fd_pr__[a-z0-9_]+(?:\.(\w+))?$")


class NoiseError(RuntimeError):
    """A noise summary or an operating point that cannot be read."""


def contributions(log: str) -> dict:
    """{device path: {generator: density A/rtHz}} from the summary lines 'onoise.m.PATH.MODEL[.GEN] = v'.

    The entry without a generator is the device's total, kept under 'total'.
    """
    out = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(onoise\.m\.\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, text = match.groups()
        parts = CONTRIBUTION.match(name)
        if not parts or not re.fullmatch(spice.NUMBER, text):
            raise NoiseError(f"unreadable noise summary line: {line.strip()!r}")
        device, generator = parts.group(1), parts.group(2) or "total"
        if generator in out.setdefault(device, {}):
            raise NoiseError(f"{name} printed twice")
        out[device][generator] = float(text)
    if not out:
        raise NoiseError("no noise summary in the log")
    return out


def thermal_density(gm: float, gain: float = 1.0) -> float:
    """Drain thermal noise 4 k T gamma gm of one device at the output through a current gain, A/rtHz."""
    if gm <= 0:
        raise NoiseError(f"gm of {gm} S cannot make thermal noise")
    return abs(gain) * math.sqrt(4 * BOLTZMANN * TEMP_K * GAMMA * gm)


def quadrature(values) -> float:
    values = list(values)
    if not values:
        raise NoiseError("nothing to sum")
    return math.sqrt(sum(v * v for v in values))


def mirror_devices(text: str) -> dict:
    """{instance path: (drain net, kind)} of the kit devices in the block's mirrors subcircuit."""
    mirrors = re.search(r"^\.subckt mirrors .*?^\.ends mirrors", text, re.S | re.M)
    if not mirrors:
        raise NoiseError("no mirrors subcircuit in the block netlist")
    kinds = {model: kind for kind, model in kit.DEVICES.items()}
    found = {}
    for m in re.finditer(r"^X(\S+) (\S+) \S+ \S+ \S+ (sky130\S+) ", mirrors.group(0), re.M):
        name, drain, model = m.groups()
        if model not in kinds:
            raise NoiseError(f"X{name}: {model} is not a device this project uses")
        found[f"xdut.xmr.x{name.lower()}"] = (drain, kinds[model])
    return found


def output_devices(text: str) -> list:
    """Instance paths under XMR of the kit devices whose drain is IOUT in the block netlist."""
    found = [path for path, (drain, _) in mirror_devices(text).items() if drain == "IOUT"]
    if not found:
        raise NoiseError("no device drains IOUT in the mirrors subcircuit")
    return found


def deck(devices) -> str:
    gm = [f"print @m.{d}.m{kit.DEVICES[k]}[gm] @m.{d}.m{kit.DEVICES[k]}[id]" for d, k in devices]
    return "\n".join([
        "* qsmult noise summary and output stage operating point", spice.lib_line("tt"), ".temp 27",
        *[f".include {cell}.spice" for cell in sizing.LOOP_GROUPS + ("qsmult",)],
        "XDUT vdd 0 iin io ibias iout qsmult", f"VDD vdd 0 {kit.VDD:g}", f"VSRC vsrc 0 {kit.VDD:g}",
        "IIN vsrc iin dc 2.5u ac 1", "IIO vsrc io 1.25u", "IBIAS vsrc ibias 1u", "VOUT iout 0 0.9",
        "HSENSE sense 0 VOUT 1",
        ".control", "set numdgt=10", "op", *gm,
        "noise v(sense) IIN lin 1 1k 1k 1", "setplot noise1", "print all", ".endc", ".end"]) + "\n"


def main():
    rec = sizing.load()
    text = (ROOT / "cells" / "qsmult.spice").read_text()
    outs = output_devices(text)
    every = mirror_devices(text)
    if OUT_MIRROR_INPUT not in every:
        raise NoiseError(f"no {OUT_MIRROR_INPUT} in the mirrors subcircuit")
    kinds = {d: every[d][1] for d in outs + [OUT_MIRROR_INPUT]}
    devices = [(d, kinds[d]) for d in [OUT_MIRROR_INPUT] + outs]
    netlist.write_block(rec, RUNS)
    log = spice.run(deck(devices), RUNS, "noise")
    names = [f"@m.{d}.m{kit.DEVICES[k]}[{q}]" for d, k in devices for q in ("gm", "id")]
    op = spice.printed(log, names)
    noise = contributions(log)
    total = spice.printed(log, ["onoise_spectrum"])["onoise_spectrum"]

    def gm(d):
        return op[f"@m.{d}.m{kit.DEVICES[kinds[d]]}[gm]"]

    # the input diode's noise reaches IOUT through the mirror's ratio, the gm ratio of its copies
    pfet_outs = [d for d in outs if kinds[d] == "pfet"]
    ratio = sum(gm(d) for d in pfet_outs) / gm(OUT_MIRROR_INPUT)
    hand = {d: thermal_density(gm(d)) for d in outs}
    hand[OUT_MIRROR_INPUT] = thermal_density(gm(OUT_MIRROR_INPUT), ratio)
    simulated = {d: noise[d]["id"] for d in hand}
    flicker = {d: noise[d]["1overf"] for d in hand}
    stage = quadrature(noise[d]["total"] for d in hand)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    out = {"run": "python studies/noise/output_stage.py", "commit": commit, "corner": "tt", "frequency_hz": 1e3,
           "gamma": GAMMA, "mirror_ratio_by_gm": ratio,
           "total_pa": total * 1e12,
           "output_stage_thermal_hand_pa": quadrature(hand.values()) * 1e12,
           "output_stage_thermal_simulated_pa": quadrature(simulated.values()) * 1e12,
           "output_stage_flicker_simulated_pa": quadrature(flicker.values()) * 1e12,
           "output_stage_total_simulated_pa": stage * 1e12,
           "every_device_total_pa": quadrature(g["total"] for g in noise.values()) * 1e12,
           "thermal_total_simulated_pa": quadrature(g.get("id", 0.0) for g in noise.values()) * 1e12,
           "flicker_total_simulated_pa": quadrature(g.get("1overf", 0.0) for g in noise.values()) * 1e12,
           "devices": {d: {"gm_us": gm(d) * 1e6, "id_ua": op[f"@m.{d}.m{kit.DEVICES[kinds[d]]}[id]"] * 1e6,
                           "thermal_hand_pa": hand[d] * 1e12, "thermal_simulated_pa": simulated[d] * 1e12,
                           "flicker_simulated_pa": flicker[d] * 1e12} for d in hand},
           "largest_pa": dict(sorted(((d, g["total"] * 1e12) for d, g in noise.items()), key=lambda x: -x[1])[:12])}
    RESULTS.mkdir(exist_ok=True)
    (RESULTS / "output_stage.json").write_text(json.dumps(out, indent=1) + "\n")
    print(f"total {out['total_pa']:.3f} pA/rtHz at 1 kHz; thermal of every device {out['thermal_total_simulated_pa']:.3f}, "
          f"flicker {out['flicker_total_simulated_pa']:.3f}")
    print(f"output stage thermal: hand {out['output_stage_thermal_hand_pa']:.3f}, simulated "
          f"{out['output_stage_thermal_simulated_pa']:.3f} pA/rtHz (mirror ratio {ratio:.3f})")
    print(f"output stage with flicker: {out['output_stage_total_simulated_pa']:.3f} pA/rtHz")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, spice.SpiceError, sizing.SizingError, kit.KitError, OSError) as error:
        sys.exit(f"noise output stage: FAIL: {error}")
