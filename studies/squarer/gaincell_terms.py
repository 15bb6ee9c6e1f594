"""Output sigma of the gain cell from the sizing record, term by term (Pelgrom), at the sigma point, tt.

python studies/squarer/gaincell_terms.py
Each kit device's threshold is stepped by 1 mV (delvto), so dIom/dVt comes from the cell as netlisted;
writes results/gaincell_terms.json.
"""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import common  # noqa: E402
from sprygm import chain, fit, gaincell, kit, mismatch, netlist, sizing, spice  # noqa: E402

RUNS = ROOT / "build" / "squarer" / "gaincell_terms"
STEP = 1e-3
LINE = re.compile(r"^X(\S+) \S+ \S+ \S+ \S+ (\S+) W=(\S+) L=(\S+) nf=1(?: mult=(\d+) m=\d+)?$")


def device_name(inst: str) -> str:
    """The device a kit instance belongs to: its unit and segment suffixes dropped."""
    return re.sub(r"(_\d+)+$", "", inst)


def drawn(text: str, prefix: str, group: str) -> dict:
    """{instance path: (device, group, kind, area um2)} of a drawn group's netlist, dummies left out."""
    kinds = {v: k for k, v in kit.DEVICES.items()}
    out = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if not m or m.group(1).startswith("MDUM"):
            continue
        inst, model, w, l, mult = m.groups()
        out[f"{prefix}.x{inst.lower()}"] = (device_name(inst), group, kinds[model], float(w) * float(l) * int(mult or 1))
    if not out:
        raise ValueError(f"no devices read from the {group} netlist")
    return out


def devices(rec):
    """{instance path: (device, group, kind, area um2)} of every transistor of the cell."""
    converter = gaincell.MIRRORS[gaincell.CONVERTER][0][0]
    out = {}
    for inst, (group, kind, w, l, fingers) in gaincell.instances(rec).items():
        # I1's diode is the wrapper's own, the input mirrors are sumsub's (XSS), the rest the squarers' (XSQ)
        sub = "xg" if device_name(inst) == converter else "xg.xss" if group in gaincell.MIRRORS else "xg.xsq"
        out[f"{sub}.x{inst.lower()}"] = (device_name(inst), group, kind, w * l * fingers)
    out.update(drawn(netlist.cell_spice("qsq_loop", rec), "xg.xsq.xloop", "loop"))
    out.update(drawn(netlist.cell_spice("qsq_bias", rec), "xg.xsq.xbias", "bias"))
    out.update(drawn(netlist.cell_spice("qsq_read", rec), "xg.xsq.xread", "read-out mirror"))
    out.update(drawn(netlist.cell_spice("qsq_reg", rec), "xg.xsq.xreg", "regulator"))
    return out


def main():
    rec = sizing.load()
    g = gaincell.check(rec)
    r = gaincell.ranges(g)
    bc = (r["ic"][1] - r["ic"][0]) / common.IO_MAX
    i1, ic = r["i1"][0], r["ic"][0] + bc * common.IO_SIGMA
    i1s, ics = fit.grid(fit.ranges(rec))
    bo = fit.scale(i1s, ics, chain.fit_bilinear(i1s, ics, fit.simulate(rec, "tt", RUNS / "nominal"))["c3"], fit.spans(rec))
    devs = devices(rec)
    om = fit.load(rec)
    ik = f"{om['ik_ua']:.9g}u"
    lines = ["* gain cell threshold steps at the sigma point", spice.lib_line("tt"), ".temp 27",
             ".include qsq_loop.spice", ".include qsq_bias.spice", ".include qsq_read.spice",
             ".include qsq_reg.spice", ".include gaincell.spice",
             "VDD vdd 0 1.8", "VSRC vsrc 0 1.8", f"II1 vsrc i1 {i1:.6g}u", f"IIC pc 0 {ic:.6g}u",
             f"IB vsrc ib {g['ib_ua']:g}u", fit.MIRROR_LOAD.format(devices=fit.mirror_input(om), ik=om["ik_ua"]),
             "XG vdd 0 i1 pc ib om og gaincell",
             ".control", "set numdgt=12", "op", f"let s0 = i(viom) - {ik}", "print s0",
             f"let live0 = {fit.live_expression()}", "print live0"]
    names = {}
    for k, (path, (_, _, kind, _)) in enumerate(devs.items()):
        model = f"m.{path}.m{kit.device(kind)}"
        names[path] = f"s{k + 1}"
        lines += [f"alter {model} delvto = {STEP:g}", "op", f"let s{k + 1} = i(viom) - {ik}", f"print s{k + 1}",
                  f"alter {model} delvto = 0"]
    folder = RUNS / "steps"
    fit.write_cells(rec, folder)
    v = spice.printed(spice.run("\n".join(lines + [".endc", ".end"]) + "\n", folder, "steps"),
                      ["s0", "live0"] + list(names.values()))
    if fit.dead_points([v["live0"]]):
        raise fit.FitError("the step deck settled with the loop off")
    avt = {k: mismatch.load()[k]["avt_mv_um"] for k in kit.DEVICES}
    per_device, groups, steps = {}, {}, []
    for path, (device, group, kind, area) in devs.items():
        slope = (v[names[path]] - v["s0"]) * 1e6 / STEP
        out = abs(bo * slope) * avt[kind] * 1e-3 / math.sqrt(area)
        steps.append([path, device, group, kind, area, slope, out])
        d = per_device.setdefault(device, {"group": group, "kind": kind, "area_um2": 0.0, "slope_ua_v": 0.0,
                                           "out_ua": 0.0})
        d["area_um2"] += area
        d["slope_ua_v"] += slope
        d["out_ua"] = math.hypot(d["out_ua"], out)
        groups[group] = math.hypot(groups.get(group, 0.0), out)
    rows = sorted(([name] + list(d.values()) for name, d in per_device.items()), key=lambda row: -row[-1])
    total = math.sqrt(sum(step[-1] ** 2 for step in steps))
    result = {"run": "python studies/squarer/gaincell_terms.py", "bo": bo, "i1_ua": i1, "ic_ua": ic,
              "iom0_ua": v["s0"] * 1e6, "avt_mv_um": avt, "step_mv": STEP * 1e3,
              "columns": ["device", "group", "kind", "gate area of all its kit devices um2",
                          "dIom/dVt summed over its kit devices uA/V",
                          "out_ua, root-sum-square over its kit devices, each with its own draw"],
              "terms": rows, "kit_devices": steps,
              "groups_out_ua": dict(sorted(groups.items(), key=lambda kv: -kv[1])), "pelgrom_out_ua": total}
    path = common.write("gaincell_terms", result)
    for group, s in result["groups_out_ua"].items():
        print(f"{group:14} {s:.4f} uA")
    for row in rows[:16]:
        print(f"  {row[0]:6} {row[2]} {row[3]:8.1f} um2  dIom/dVt {row[4]:8.2f} uA/V  out {row[5]:.4f} uA")
    print(f"total Pelgrom {total:.4f} uA at the output (bo = {bo:.3f}, I1 = {i1:.4f}, Ic = {ic:.4f} uA)")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
