"""Small-signal probe of the gain cell: the first exit of |H(f)/H(0)| from -3..+3 dB at nine corners.

    python -m sprygm.probe [--record FILE] [--runs DIR] [-j WORKERS]      (make check-readout)

Iin = 2.5 uA reaches the cell through b1 and I01, Ic comes from Io = 0, 1.25 and 2.5 uA through bc
and I0c, all from ideal sources, and OM and OG carry the output mirror of the record's mapping (its
input device, its bo output units into IOUT held at 0.9 V, and the standing leg Ik from OG). H is
IOUT over Iin. At Io = 0 the probe also gives the -3 dB frequency of the summer-subtractor's two legs
from Iin, the current into G1P and the current out of G1M. The read-out mirror alone (qsq_read with
its follower, the follower's sink, the bias diode and the compensation capacitor on XR, without
which the loop has no phase margin) is driven at XR with the least and the largest
m sum on the grid, its output held at the highest V(OM) of the committed fit, and must peak less
than 2 dB. Its peak rises as PRO nears triode, so it is taken where the block holds OM.
"""
import argparse
import sys
from pathlib import Path


from . import fit, gaincell, kit, mapping, measure, netlist, pending, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "probe"
IIN = 2.5
IO_POINTS = (0.0, 1.25, 2.5)
VOUT = mapping.VOUT
BW_MIN_KHZ = 100.0
# While the first exit at Io = 0 misses 100 kHz (miss:readout_bandwidth_io0 in signoff/pending), it
# is held above this floor: the compensated follower loops give 50.3 kHz at least (ss 85 C), and a
# pole in the m path alone (the fault m_path_pole) 13 to 19 kHz.
IO_ZERO_FLOOR_KHZ = 40.0
PEAK_MAX_DB = 2.0
SWEEP = "dec 20 100 100meg"

# the summer-subtractor's legs from Iin: (device, net its drain drives, sign of the current into the net)
LEGS = (("XMP1P", "G1P"), ("XMI1M", "G1M"))

DECK = """\
* gain cell small-signal probe, {corner}, Io = {io:g} uA
{lib}
.temp {temp}
.include qsq_loop.spice
.include qsq_bias.spice
.include qsq_read.spice
.include qsq_reg.spice
.include gaincell.spice
VDD vdd 0 1.8
VSRC vsrc 0 1.8
II1 vsrc i1 dc {i1:.9g}u ac {ac:.9g}u
IIC pc 0 {ic:.9g}u
IBIAS vsrc ibias {ib:g}u
XG vdd 0 i1 pc ibias om og gaincell
IK og 0 {ik:.9g}u
VOUT out 0 {vout:g}
{mirror}
.control
op
let live = {live}
print live
ac {sweep}
let h = -i(vout)
wrdata h.txt real(h) imag(h)
{legs}
.endc
.end
"""

MIRROR_DECK = """\
* read-out mirror alone, {corner}, m sum {i:.4g} uA
{lib}
.temp {temp}
.include qsq_read.spice
VDD vdd 0 1.8
VSS vss 0 0
IBIAS vdd ibias {ib:g}u
IXR xr 0 dc {i:.9g}u ac 1u
VOM om 0 {vom:.6g}
{devices}
XREAD pgr xr om vdd qsq_read
.control
op
ac dec 40 1k 100meg
let h = -i(vom)
wrdata h.txt real(h) imag(h)
.endc
.end
"""


class ProbeError(RuntimeError):
    """A probe cannot be built, run or judged."""


def output_mirror(rec: dict) -> str:
    """The output mirror's input device and its bo units into IOUT."""
    unit = rec["mapping"]["output_mirror"]
    size = f"{kit.device(unit['kind'])} W={unit['w_finger_um']:g} L={unit['l_um']:g} nf=1 {kit.multiplier(unit['fingers'])}"
    lines = [f"XPO0 om og vdd vdd {size}"]
    lines += [f"XPO{k} out og vdd vdd {size}" for k in range(1, unit["counts"][1] + 1)]
    return "\n".join(lines)


def sensed(cell: str) -> str:
    """The gain cell with a 0 V source in each leg's drain, so that the probe can read its current."""
    out = []
    for line in cell.splitlines():
        words = line.split()
        leg = next((leg for leg in LEGS if words and words[0] == leg[0]), None)
        if leg:
            inst, net = leg
            if words[1] != net:
                raise ProbeError(f"{inst} drives {words[1]}, not {net}")
            words[1] = f"{net}_SENSE"
            out += [" ".join(words), f"V{inst[1:]}S {net}_SENSE {net} 0"]
        else:
            out.append(line)
    missing = [inst for inst, _ in LEGS if f"V{inst[1:]}S" not in "\n".join(out)]
    if missing:
        raise ProbeError(f"the gain cell has no {', '.join(missing)}")
    return "\n".join(out) + "\n"


def deck(rec: dict, corner: str, io: float, legs: bool = False) -> str:
    process, temp = kit.SIGNOFF_CORNERS[corner]
    m = mapping.solved(rec)
    leg_lines = "\n".join(f"wrdata {net.lower()}.txt real(v.xg.xss.v{inst[1:].lower()}s#branch) "
                          f"imag(v.xg.xss.v{inst[1:].lower()}s#branch)" for inst, net in LEGS) if legs else ""
    return DECK.format(corner=corner, io=io, lib=spice.lib_line(process), temp=temp,
                       i1=m["i01"] + m["b1"] * IIN, ac=m["b1"], ic=m["i0c"] + m["bc"] * io,
                       ib=gaincell.check(rec)["ib_ua"], ik=m["ik"], vout=VOUT, mirror=output_mirror(rec),
                       sweep=SWEEP, legs=leg_lines, live=fit.live_expression())


def write_cells(rec: dict, folder: Path):
    fit.write_cells(rec, folder)
    (folder / "gaincell.spice").write_text(sensed(gaincell.spice(rec)))


def response(rec: dict, corner: str, io: float, folder: Path) -> dict:
    """{'bw_khz', 'peak_db', 'h0'} of IOUT over Iin, and at Io = 0 each leg's -3 dB frequency in kHz."""
    folder = Path(folder)
    write_cells(rec, folder)
    legs = io == 0.0
    log = spice.run(deck(rec, corner, io, legs), folder, "probe")
    alive(corner, io, log)
    f, h = measure.read_response(folder / "h.txt")
    out = {"bw_khz": measure.first_exit(f, h) / 1e3, "peak_db": measure.peak_db(h), "h0": float(abs(h[0]))}
    if legs:
        for _, net in LEGS:
            out[f"leg_{net.lower()}_khz"] = measure.bandwidth(folder / f"{net.lower()}.txt") / 1e3
    return out


def alive(corner: str, io: float, log: str):
    """The operating point the response is taken about must be the loop's live one."""
    if fit.dead_points([spice.printed(log, ["live"])["live"]]):
        raise ProbeError(f"{corner} Io = {io:g} uA: the loop settled off")


def m_sum_range(i1: tuple, ic: tuple, ib: float) -> tuple:
    """The least and largest m sum I1m + I3m = 2 IB + (Ic - I1)^2 / (8 IB) over I1 and Ic ranges."""
    widest = max(abs(ic[1] - i1[0]), abs(ic[0] - i1[1]))
    nearest = 0.0 if ic[0] <= i1[1] and i1[0] <= ic[1] else min(abs(ic[0] - i1[1]), abs(i1[0] - ic[1]))
    return 2 * ib + nearest ** 2 / (8 * ib), 2 * ib + widest ** 2 / (8 * ib)


def m_sums(rec: dict) -> tuple:
    r = fit.ranges(rec)
    return m_sum_range(r["i1"], r["ic"], gaincell.check(rec)["ib_ua"])


def mirror_deck(rec: dict, corner: str, i: float, vom: float) -> str:
    """The read-out mirror with its follower, the follower's sink and the IBIAS diode it mirrors."""
    process, temp = kit.SIGNOFF_CORNERS[corner]
    ref = gaincell.SQUARERS["ref"]
    counts = dict(zip((d[0] for d in ref), rec["gaincell"]["ref"]["counts"]))
    keep = [d for d in ref if d[0] in ("NB0", "NFSR")]
    only = {**rec, "gaincell": {**rec["gaincell"], "ref": {**rec["gaincell"]["ref"], "counts": [counts[d[0]] for d in keep]}}}
    comp = gaincell.SQUARERS["comp"]
    cxr = [k for k, d in enumerate(comp) if d[0] == "CXR"]
    devices = gaincell.group_lines(only, "ref", keep) + \
        gaincell.group_lines(rec, "read_follower", gaincell.SQUARERS["read_follower"]) + \
        gaincell.group_lines(rec, "comp", [comp[k] for k in cxr], [rec["gaincell"]["comp"]["counts"][k] for k in cxr])
    return MIRROR_DECK.format(corner=corner, i=i, lib=spice.lib_line(process), temp=temp,
                              ib=gaincell.check(rec)["ib_ua"], vom=vom, devices="\n".join(devices))


def mirror_peak(rec: dict, corner: str, i: float, vom: float, folder: Path) -> float:
    """Peak of the read-out mirror's own response, dB above its DC gain."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "qsq_read.spice").write_text(netlist.cell_spice("qsq_read", rec))
    spice.run(mirror_deck(rec, corner, i, vom), folder, "mirror")
    return measure.peak_db(measure.read_response(folder / "h.txt")[1])


def held_om(fit_path: Path) -> dict:
    """{corner: the highest V(OM) over the grid} from the committed fit, where PRO has the least room."""
    data = mapping.read_fit(fit_path)
    out = {}
    for c in kit.SIGNOFF_CORNERS:
        v = data[c].get("vom_hi")
        if not isinstance(v, (int, float)) or not 0 < v < kit.VDD:
            raise ProbeError(f"{fit_path} [{c}] has no vom_hi: run make fit")
        out[c] = float(v)
    return out


def probe_all(rec: dict, runs: Path, workers: int, corners=tuple(kit.SIGNOFF_CORNERS), fit_path: Path = mapping.FIT) -> dict:
    runs = Path(runs)
    jobs = {(c, io): (lambda c=c, io=io: response(rec, c, io, runs / f"{c}_io{io:g}")) for c in corners for io in IO_POINTS}
    low, high = m_sums(rec)
    vom = held_om(fit_path)
    jobs.update({(c, f"mirror_{k}"): (lambda c=c, i=i, k=k: mirror_peak(rec, c, i, vom[c], runs / f"{c}_mirror_{k}"))
                 for c in corners for k, i in (("low", low), ("high", high))})
    return spice.run_all(jobs, workers)


def named_misses(results: dict) -> list:
    """(name, text) of every miss: a first exit under 100 kHz (named by its Io point, so that a row
    miss:readout_bandwidth_io0 in signoff/pending lists those at Io = 0 down to IO_ZERO_FLOOR_KHZ),
    or a mirror peak of 2 dB or more (miss:readout_mirror_peak)."""
    misses = []
    for (c, what), v in results.items():
        if isinstance(v, dict) and what == 0.0 and v["bw_khz"] < IO_ZERO_FLOOR_KHZ:
            misses.append(("readout_bandwidth_io0_floor",
                           f"{c} Io = 0 uA: first exit {v['bw_khz']:.1f} kHz, under the floor of "
                           f"{IO_ZERO_FLOOR_KHZ:g} kHz"))
        elif isinstance(v, dict) and v["bw_khz"] < BW_MIN_KHZ:
            misses.append((f"readout_bandwidth_io{what:g}".replace(".", "_"),
                           f"{c} Io = {what:g} uA: first exit {v['bw_khz']:.1f} kHz, under {BW_MIN_KHZ:g} kHz"))
        elif not isinstance(v, dict) and v >= PEAK_MAX_DB:
            misses.append(("readout_mirror_peak",
                           f"{c} {what}: read-out mirror peaks {v:+.2f} dB, not under {PEAK_MAX_DB:g} dB"))
    return misses


def judge(results: dict) -> list:
    """Every miss: a first exit under 100 kHz, or a mirror peak of 2 dB or more."""
    return [text for _, text in named_misses(results)]


def unlisted(misses: list, path=pending.PENDING) -> list:
    """The misses of (name, text) that signoff/pending does not list; all of them where the list
    cannot be read."""
    try:
        return [(name, text) for name, text in misses if pending.listed(name, path) is None]
    except pending.PendingError as error:
        return [(name, f"{text} (pending list: {error})") for name, text in misses]


def least_exit(results: dict) -> tuple:
    """(first exit in kHz, corner, Io) of the slowest response."""
    return min((v["bw_khz"], c, io) for (c, io), v in results.items() if isinstance(v, dict))


def table(results: dict, corners) -> str:
    lines = [f"{'corner':9} " + " ".join(f"{'Io ' + format(io, 'g'):>9} {'peak':>6}" for io in IO_POINTS) +
             f" {'G1P leg':>8} {'G1M leg':>8} {'mirror':>7}",
             f"{'':9} " + " ".join(f"{'kHz':>9} {'dB':>6}" for _ in IO_POINTS) + f" {'kHz':>8} {'kHz':>8} {'dB':>7}"]
    for c in corners:
        row = [f"{results[(c, io)]['bw_khz']:9.1f} {results[(c, io)]['peak_db']:+6.2f}" for io in IO_POINTS]
        legs = results[(c, 0.0)]
        peak = max(results[(c, 'mirror_low')], results[(c, 'mirror_high')])
        lines.append(f"{c:9} " + " ".join(row) + f" {legs['leg_g1p_khz']:8.1f} {legs['leg_g1m_khz']:8.1f} {peak:+7.2f}")
    return "\n".join(lines)


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m sprygm.probe")
    p.add_argument("--record", type=Path, default=sizing.RECORD)
    p.add_argument("--runs", type=Path, default=RUNS)
    p.add_argument("-j", type=int)
    args = p.parse_args(argv)
    corners = tuple(kit.SIGNOFF_CORNERS)
    try:
        rec = sizing.load(args.record)
        results = probe_all(rec, args.runs, spice.workers(args.j), corners)
    except (ProbeError, measure.MeasureError, mapping.MappingError, fit.FitError, spice.SpiceError,
            sizing.SizingError, KeyError) as error:
        print(f"check-readout: FAIL: {error}")
        return 1
    print(table(results, corners))
    misses = named_misses(results)
    failing = unlisted(misses)
    worst = least_exit(results)
    print(f"least first exit {worst[0]:.1f} kHz ({worst[1]}, Io = {worst[2]:g} uA)")
    for name, line in misses:
        listed = all(text != line for _, text in failing)
        print(f"  miss: {line}" + (f" (listed in signoff/pending as miss:{name})" if listed else ""))
    print(f"check-readout: {'FAIL' if failing else 'PASS'}")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
