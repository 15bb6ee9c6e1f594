"""sprygm.size: mirrors, stacks and loop devices from the tables, and the sized mirrors in ngspice."""
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sprygm import kit, mismatch, size, spice, tables
from sprygm.sizing import SizingError

CASES = Path(__file__).parent / "cases"
REQUEST = CASES / "size_mirrors.toml"

INSTANCES = 200
SEEDS = {"nfet": 1311, "pfet": 1312}
UT = 0.05


def exponential(vt, vsb=(0.0, 0.5, 1.0), process="tt", temp=27):
    """A table whose diode VGS is known by hand: id = 1 uA (1 / L) exp((VGS - vt - 0.1 VSB) / UT)."""
    axes = {"l_um": np.array([0.5, 1.0, 4.0]), "vgs": np.linspace(0, 1.8, 19),
            "vds": np.array([0.025, 0.9, 1.8]), "vsb": np.array(vsb)}
    l_um, vgs, vds, vsb = np.meshgrid(*(axes[a] for a in tables.AXES), indexing="ij")
    current = 1e-6 / l_um * np.exp((vgs - vt - 0.1 * vsb) / UT)
    data = {"id": current, "gm": current / UT, "gds": current / 100, "gmbs": 0.1 * current / UT,
            "vth": vt + 0.1 * vsb, "vdsat": 0.05 + 0 * vgs, "cgg": 1e-15 * l_um}
    return tables.Table("nfet", process, temp, 2.0, axes, data, "exponential test table")


def strong_side_by_hand(t, gm_id, l_um, vds):
    """VGS, ID/W and gm/gds where an nfet's gm/ID falls through gm_id above its peak."""
    vgs = np.linspace(0.7, 1.8, 1101)
    ratio = t.lookup("gm_id", l_um, vgs, vds, 0.0)
    v = float(np.interp(gm_id, ratio[::-1], vgs[::-1]))
    return v, float(t.lookup("id_w", l_um, v, vds, 0.0)), float(t.lookup("gm_gds", l_um, v, vds, 0.0))


# worst and the Pelgrom ratio

def test_worst_picks_the_largest_in_both_orders():
    assert size.worst({"ss_-40": 1.61, "ss_85": 1.47}) == ("ss_-40", 1.61)
    assert size.worst({"ss_85": 1.47, "ss_-40": 1.61}) == ("ss_-40", 1.61)


def test_worst_of_nothing_fails():
    with pytest.raises(SizingError):
        size.worst({})


def test_ratio_sigma_by_hand():
    # 6 /V x 3.81 mV um / sqrt(40 um2) x sqrt(2) = 0.51118 %
    assert size.ratio_sigma_pct(6, 3.81, 40, 1, 1) == pytest.approx(0.51118, rel=1e-4)
    # 1:4, the root becomes sqrt(1/40 + 1/160) = 0.17678, so 2.286 % x 0.17678 = 0.40411 %
    assert size.ratio_sigma_pct(6, 3.81, 40, 1, 4) == pytest.approx(0.40411, rel=1e-4)


# mirrors

def test_mirror_length_and_width_by_hand():
    t = size.table("nfet", "tt", 27, 4.0)
    r = size.mirror("nfet", 20.0, [1, 1], 8.0, 0.4, gm_id=6.0, gm_gds_min=35.0)
    # gm/gds at gm/ID = 6 and VDS = 0.4 V lies under 35 at L = 1.4 um and over it at 2 um
    assert strong_side_by_hand(t, 6.0, 1.4, 0.4)[2] < 35.0
    vgs, id_w, gm_gds = strong_side_by_hand(t, 6.0, 2.0, 0.4)
    assert gm_gds >= 35.0
    # 20 uA over about 5.6 uA/um is 3.6 um at L = 2 um, with no area needed for 8 %; one 4 um finger
    # holds that W/L at L = 4 um x 2 um / 3.6 um
    width = 20e-6 / id_w
    assert 3.2 < width < 4.0
    assert (r["w_finger_um"], r["fingers"]) == (4.0, 1)
    assert r["l_um"] == pytest.approx(4.0 * 2.0 / width, abs=0.006)
    assert r["sigma_pct"] == pytest.approx(
        size.ratio_sigma_pct(r["gm_id_tt"], mismatch.load()["nfet"]["avt_mv_um"], r["area_um2"], 1, 1))


def test_mirror_area_is_the_least_that_meets_sigma():
    r = size.mirror("pfet", 1.0, [1, 2], 0.5, 0.3, gm_id=8.0)
    assert r["l_um"] < 20.0
    assert 0.49 < r["sigma_pct"] <= 0.5
    assert r["area_um2"] == pytest.approx(r["w_finger_um"] * r["fingers"] * r["l_um"])
    assert r["w_finger_um"] in tables.WIDTHS_UM["pfet"]
    # one grid step shorter misses sigma
    t = size.table("pfet", "tt", 27, r["w_finger_um"])
    shorter = r["l_um"] - 0.005
    w = r["w_finger_um"] * r["fingers"]
    vgs = size.vgs_for(t, 1e-6 / w, shorter)
    sigma = size.ratio_sigma_pct(float(t.lookup("gm_id", shorter, vgs, vgs, 0.0)),
                                 mismatch.load()["pfet"]["avt_mv_um"], w * shorter, 1, 2)
    assert sigma > 0.5


def test_mirror_sized_by_its_worst_output_in_both_orders():
    one = size.mirror("pfet", 2.0, [1, 4, 2], 1.0, 0.4)
    other = size.mirror("pfet", 2.0, [1, 2, 4], 1.0, 0.4)
    pair = size.mirror("pfet", 2.0, [1, 2], 1.0, 0.4)
    for key in ("w_finger_um", "fingers", "l_um", "sigma_pct"):
        assert one[key] == other[key] == pair[key]


def test_mirror_past_the_longest_length_grows_in_width():
    r = size.mirror("nfet", 1.0, [1, 1], 0.5, 0.3)
    assert r["l_um"] == float(size.table("nfet", "tt", 27, 2.0).axes["l_um"][-1])
    assert r["fingers"] > 1 and r["w_finger_um"] in tables.WIDTHS_UM["nfet"]
    assert r["sigma_pct"] <= 0.5
    assert r["gm_id_tt"] > r["gm_id"]


def test_headroom_just_inside_and_past_in_both_orders():
    for vdsat in ({"ss_-40": 0.21, "ss_85": 0.25}, {"ss_85": 0.25, "ss_-40": 0.21}):
        assert size.headroom("m", vdsat, 0.301) == ("ss_85", 0.25)
        with pytest.raises(SizingError, match="Vdsat 0.250 V at ss_85"):
            size.headroom("m", vdsat, 0.299)


COLD_CORNERS = [("tt_-40", 0.20), ("ss_-40", 0.23), ("fs_-40", 0.22), ("sf_-40", 0.26)]


@pytest.mark.parametrize("order", [COLD_CORNERS, COLD_CORNERS[::-1], COLD_CORNERS[-1:] + COLD_CORNERS[:-1]])
def test_headroom_takes_the_worst_process_at_each_temperature(order):
    vdsat = dict(order + [("tt_85", 0.24), ("ss_85", 0.25)])
    assert size.worst_process(vdsat) == {-40: ("sf_-40", 0.26), 85: ("ss_85", 0.25)}
    assert size.headroom("m", vdsat, 0.311) == ("sf_-40", 0.26)
    with pytest.raises(SizingError, match="Vdsat 0.260 V at sf_-40"):
        size.headroom("m", vdsat, 0.309)


@pytest.mark.parametrize("values", [{}, {"tt": 0.2}, {"tt_cold": 0.2}])
def test_worst_process_refuses_what_is_no_corner(values):
    with pytest.raises(SizingError):
        size.worst_process(values)


def test_mirror_headroom_covers_sf_and_fs():
    # the slowest nfet at -40 C is the kit's fs and the slowest pfet its sf
    n = size.mirror("nfet", 1.25, [1, 1], 1.0, 0.5)
    p = size.mirror("pfet", 1.25, [1, 1], 1.0, 0.35, gm_id=8.0)
    assert (n["cold_corner"], p["cold_corner"]) == ("fs_-40", "sf_-40")
    for r in (n, p):
        t = size.table(r["kind"], *r["cold_corner"].split("_"), r["w_finger_um"])
        ss = size.table(r["kind"], "ss", -40, r["w_finger_um"])
        density = r["unit_ua"] * 1e-6 / (r["w_finger_um"] * r["fingers"])
        assert r["vgs_cold_v"] == pytest.approx(size.vgs_for(t, density, r["l_um"]), abs=1e-6)
        assert r["vgs_cold_v"] > size.vgs_for(ss, density, r["l_um"])


def test_mirror_refuses_an_untabled_width():
    with pytest.raises(tables.TableError, match="W = 2.28 um is not a tabled finger width"):
        size.mirror("nfet", 1.25, [1, 1], 1.0, 0.5, widths=(2.28,))


def test_mirror_takes_listed_widths_only():
    for kind in ("nfet", "pfet"):
        r = size.mirror(kind, 1.0, [1, 1], 1.0, 0.4)
        assert r["w_finger_um"] in tables.WIDTHS_UM[kind]


@pytest.mark.parametrize("ratio, held", [(0.799, False), (0.801, True), (1.249, True), (1.251, False)])
def test_choice_holds_the_inversion_level_just_inside_and_past(ratio, held):
    narrow = {"w_finger_um": 2.0, "fingers": 4, "l_um": 10.0, "ratio": 1.0}
    wide = {"w_finger_um": 10.0, "fingers": 1, "l_um": 8.0, "ratio": ratio}
    for order in ([narrow, wide], [wide, narrow]):
        assert size.choose(order) is (wide if held else narrow)


def test_choice_of_the_least_drawn_area_in_both_orders():
    # 8 fingers of 0.5 um have the smaller gate but the larger drawn area
    narrow = {"w_finger_um": 0.5, "fingers": 8, "l_um": 5.0, "ratio": 1.0}
    wide = {"w_finger_um": 6.0, "fingers": 1, "l_um": 4.0, "ratio": 1.0}
    assert 8 * 0.5 * 5.0 < 6.0 * 4.0
    assert size.drawn_area(narrow) == pytest.approx(8 * 5.84 * 0.76)
    assert size.drawn_area(narrow) > size.drawn_area(wide)
    for order in ([narrow, wide], [wide, narrow]):
        assert size.choose(order) is wide


def test_choice_without_a_held_candidate_takes_the_nearest_ratio():
    far = {"w_finger_um": 2.0, "fingers": 1, "l_um": 20.0, "ratio": 0.5}
    near = {"w_finger_um": 6.0, "fingers": 3, "l_um": 20.0, "ratio": 1.6}
    for order in ([far, near], [near, far]):
        assert size.choose(order) is near
    with pytest.raises(SizingError):
        size.choose([])


def test_mirror_without_headroom_is_refused():
    with pytest.raises(SizingError, match=r"mirror tight: Vdsat 0\.\d+ V at \w+ .* vds_min_v = 0.3 V"):
        size.mirror("nfet", 20.0, [1, 1], 8.0, 0.3, name="tight")


def test_mirror_just_inside_its_headroom_passes():
    # gm/gds of 1 holds the shortest length whatever vds_min_v, so the device stays the same
    vds_min = 0.4
    for _ in range(3):
        vds_min = size.mirror("nfet", 20.0, [1, 1], 8.0, vds_min, gm_gds_min=1.0)["vdsat_worst_v"] + 0.05
    assert size.mirror("nfet", 20.0, [1, 1], 8.0, vds_min + 0.005, gm_gds_min=1.0)
    with pytest.raises(SizingError, match="exceeds vds_min_v"):
        size.mirror("nfet", 20.0, [1, 1], 8.0, vds_min - 0.005, gm_gds_min=1.0)


@pytest.mark.parametrize("changes, message", [
    ({"kind": "nokit"}, "unknown device kind 'nokit'"),
    ({"counts": [1, 1.5]}, "not a whole number"),
    ({"counts": [1, 0]}, "not a whole number"),
    ({"counts": [1, True]}, "not a whole number"),
    ({"counts": [2]}, "at least one output"),
    ({"unit_ua": 0}, "unit_ua = 0"),
    ({"sigma_pct": -0.5}, "sigma_pct = -0.5"),
    ({"vds_min_v": 1.8}, "leaves nothing")])
def test_mirror_refuses_a_bad_request(changes, message):
    request = dict(kind="nfet", unit_ua=1.0, counts=[1, 1], sigma_pct=0.5, vds_min_v=0.3)
    request.update(changes)
    with pytest.raises(SizingError, match=message):
        size.mirror(**request)


# stacks

def test_stack_top_by_hand_and_its_worst_corner_in_both_orders():
    # W = 2 um, L = 1 um at 1 uA: VGS of the lower diode is vt, of the upper one vt + 0.1 vt
    corners = {("tt", 27): exponential(0.5), ("ss", -40): exponential(0.6)}
    for order in (list(corners), list(corners)[::-1]):
        r = size.stack("nfet", 1.0, 2.0, 1.0, 0.1, tables=lambda k, p, t, w: corners[(p, t)], corners=order)
        assert r["tops_v"]["tt_27"] == pytest.approx(1.05, abs=1e-6)
        assert r["worst_corner"] == "ss_-40"
        assert r["top_v"] == pytest.approx(1.26, abs=1e-6)


def test_stack_past_the_tables_vsb_fails():
    low_vsb = exponential(0.5, vsb=(0.0, 0.2, 0.4))
    with pytest.raises(SizingError, match="cannot be found"):
        size.stack("nfet", 1.0, 2.0, 1.0, 0.1, tables=lambda k, p, t, w: low_vsb, corners=[("tt", 27)])
    with pytest.raises(SizingError, match="top at least 1.040 V"):
        size.stack("nfet", 1.0, 2.0, 1.0, 0.8, tables=lambda k, p, t, w: low_vsb, corners=[("tt", 27)])


def test_stack_of_the_first_hand_sizes_is_refused():
    # W/L = 1/8 at 2 uA, found at 1.96 to 2.15 V in the design review, here as 2/16 at 4 uA
    with pytest.raises(SizingError, match=r"top (at least )?2\.\d+ V at \S+ plus source Vdsat 0.1 V exceeds VDD"):
        size.stack("nfet", 4.0, 2.0, 16.0, 0.1)


def test_stack_of_an_untabled_width_is_refused():
    with pytest.raises(tables.TableError, match="not a tabled finger width"):
        size.stack("nfet", 2.0, 1.0, 8.0, 0.1)


def test_stack_just_inside_and_past_vdd():
    top = size.stack("nfet", 2.0, 4.0, 4.0, 0.01)["top_v"]
    assert 1.4 < top < 1.7
    assert size.stack("nfet", 2.0, 4.0, 4.0, kit.VDD - top - 0.02)["top_v"] == top
    with pytest.raises(SizingError, match="exceeds VDD"):
        size.stack("nfet", 2.0, 4.0, 4.0, kit.VDD - top + 0.02)


def test_stack_top_against_ngspice(tmp_path):
    # at a tabled width, one finger each
    r = size.stack("nfet", 1.0, 2.0, 4.0, 0.1)
    text = "\n".join([
        "* stacked diodes, nfet W/L = 2/4 at 1 uA, ss -40 C", spice.lib_line("ss"), ".temp -40",
        "xup top top mid 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1",
        "xlow mid mid 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1",
        "ib 0 top 1u", ".control", "op", "print v(top) v(mid)", ".endc", ".end"]) + "\n"
    values = spice.printed(spice.run(text, tmp_path), ["v(top)", "v(mid)"])
    assert r["vgs_low_v"]["ss_-40"] == pytest.approx(values["v(mid)"], abs=0.005)
    assert r["tops_v"]["ss_-40"] == pytest.approx(values["v(top)"], abs=0.005)


def test_stack_covers_the_cold_corners():
    r = size.stack("nfet", 2.0, 4.0, 4.0, 0.1)
    for corner in ("ss_-40", "tt_-40", "ff_-40", "sf_-40", "fs_-40"):
        assert r["tops_v"][corner] <= r["top_v"]
    assert r["tops_v"]["fs_-40"] > r["tops_v"]["tt_-40"] > r["tops_v"]["sf_-40"]


# loop devices

# request files

@pytest.mark.parametrize("case, message", [
    ("size_absent.toml", "request file missing"),
    ("size_garbled.toml", "cannot be read"),
    ("size_no_mirror.toml", r"holds no \[mirror.NAME\]"),
    ("size_missing_key.toml", "lacks sigma_pct"),
    ("size_unknown_key.toml", "unknown key 'sigma_pc'"),
    ("size_nokit.toml", "unknown device kind 'nokit'"),
    ("size_count_half.toml", r"count 1.5 in \[1, 1.5\] is not a whole number"),
    ("size_count_zero.toml", r"count 0 in \[1, 0\] is not a whole number")])
def test_bad_request_file_fails(case, message, tmp_path, capsys):
    out = tmp_path / "sized.toml"
    assert size.main([str(CASES / case), "--out", str(out)]) == 1
    assert not out.exists()
    error = capsys.readouterr().err
    assert error.startswith("size: FAIL:")
    assert re.search(message, error), error


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    out = tmp_path_factory.mktemp("size") / "sized.toml"
    assert size.main([str(REQUEST), "--out", str(out)]) == 0
    return out


def test_request_file_gives_one_section_per_mirror(sized):
    text = sized.read_text()
    assert text.splitlines()[0] == f"# generated by sprygm.size from {REQUEST}; do not edit"
    records = tomllib.loads(text)
    assert list(records) == ["n_one", "n_four", "p_two"]
    direct = size.mirror("pfet", 1.0, [1, 2], 0.5, 0.3, gm_id=8.0)
    assert records["p_two"]["w_finger_um"] == direct["w_finger_um"]
    assert records["p_two"]["l_um"] == direct["l_um"]
    assert records["p_two"]["counts"] == [1, 2]


# the sized mirrors in ngspice

def deck(records: dict, section: str, instances: int, seed=None) -> tuple:
    """Each mirror `instances` times, outputs held at the input's tabled VGS; (deck, printed names)."""
    lines = [f"* sized mirrors, {instances} of each, {section} 27 C", spice.lib_line(section)]
    if seed is not None:
        lines.append(f".options seed={seed}")
    lines += [".temp 27", f"vdd vdd 0 {kit.VDD:g}"]
    names = []
    for k, r in enumerate(records.values()):
        model = kit.device(r["kind"])
        nfet = r["kind"] == "nfet"
        rail = "0" if nfet else "vdd"
        hold = r["vgs_tt_v"] if nfet else kit.VDD - r["vgs_tt_v"]
        for i in range(instances):
            gate = f"g{k}_{i}"
            current = f"{r['counts'][0] * r['unit_ua']:g}u"
            lines.append(f"i{k}_{i} 0 {gate} {current}" if nfet else f"i{k}_{i} {gate} 0 {current}")
            for j, count in enumerate(r["counts"]):
                drain = gate if j == 0 else f"o{k}_{i}_{j}"
                lines += [f"xm{k}_{i}_{j}_{u} {drain} {gate} {rail} {rail} {model} "
                          f"W={r['w_finger_um']:g} L={r['l_um']:g} nf=1 {kit.multiplier(r['fingers'])}"
                          for u in range(count)]
                if j:
                    lines.append(f"v{k}_{i}_{j} {drain} 0 {hold:.4f}")
                    names.append(f"i(v{k}_{i}_{j})")
    lines += [".control", "op"] + [f"print {name}" for name in names] + [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def ratios(records, values, instances):
    """{(mirror, output): array of Iout / (count ratio x Iin)} over the instances."""
    out = {}
    for k, (name, r) in enumerate(records.items()):
        for j, count in enumerate(r["counts"][1:], 1):
            sign = -1 if r["kind"] == "nfet" else 1
            current = np.array([sign * values[f"i(v{k}_{i}_{j})"] for i in range(instances)])
            out[(name, j)] = current / (count * r["unit_ua"] * 1e-6)
    return out


@pytest.fixture(scope="module")
def simulated(sized, tmp_path_factory):
    records = tomllib.loads(sized.read_text())
    folder = tmp_path_factory.mktemp("size_runs")
    by_kind = {kind: {n: r for n, r in records.items() if r["kind"] == kind} for kind in kit.DEVICES}
    decks = {"tt": (records, deck(records, "tt", 1))}
    decks.update({f"mc_{kind}": (group, deck(group, "tt_mm", INSTANCES, SEEDS[kind]))
                  for kind, group in by_kind.items() if group})

    def job(name):
        group, (text, names) = decks[name]
        return spice.printed(spice.run(text, folder / name), names)

    values = spice.run_all({name: (lambda n=name: job(n)) for name in decks}, min(2, spice.workers()))
    nominal = ratios(records, values["tt"], 1)
    spread = {}
    for name in decks:
        if name.startswith("mc_"):
            spread.update(ratios(decks[name][0], values[name], INSTANCES))
    return records, nominal, spread


def test_sized_mirrors_copy_their_count_ratio(simulated):
    records, nominal, _ = simulated
    assert len(nominal) == 3
    for (name, _), ratio in nominal.items():
        assert records[name]["vds_min_v"] <= records[name]["vgs_tt_v"] <= kit.VDD
        assert ratio[0] == pytest.approx(1.0, abs=0.02), name


def test_sized_mirrors_meet_their_predicted_sigma(simulated):
    records, _, spread = simulated
    assert len(spread) == 3
    for (name, _), ratio in spread.items():
        measured = 100 * np.std(ratio, ddof=1)
        assert 0.7 <= measured / records[name]["sigma_pct"] <= 1.4, (name, measured)
        assert math.isfinite(measured) and len(ratio) == INSTANCES


def test_mirror_that_no_listed_width_serves_is_refused():
    with pytest.raises(SizingError, match=r"no listed finger width \(2, 4, 6, 10 um\) serves; W = 2 um: gm/gds "
                                          r"stays below 1e\+06"):
        size.mirror("nfet", 1.0, [1, 1], 1.0, 0.4, gm_gds_min=1e6)
