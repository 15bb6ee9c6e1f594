"""The gain cell's netlist and ranges from the sizing record."""
import copy
import re

import pytest

from sprygm import gaincell, kit, margins, netlist, sizing, tables

from test_netlist import ROOT


@pytest.fixture(scope="module")
def rec():
    return sizing.load()


def kit_lines(text):
    return [line for line in text.splitlines() if line.startswith("X") and "sky130_fd_pr" in line]


def test_committed_gaincell_equals_generated(rec):
    assert (ROOT / "cells" / "gaincell.spice").read_text() == gaincell.spice(rec)


def test_no_m_on_our_subcircuits(rec):
    text = gaincell.spice(rec)
    ours = [line for line in text.splitlines() if line.startswith("X") and "sky130_fd_pr" not in line]
    assert ours == ["XLOOP G1P D2P SP OM XP G1M D2M SM XM G3 T XR VSS qsq_loop",
                    "XBIAS VPB D2P D2M VDD qsq_bias",
                    "XREAD PGR XR OM VDD qsq_read",
                    "XREG OG T OM VDD qsq_reg",
                    "XSS VDD VSS I1 PC G1P G1M sumsub",
                    "XSQ VDD VSS IBIAS VPB G1P G1M OM OG squarers"]


def test_drawn_groups_ports_match_their_netlists(rec):
    for cell, ports in (("qsq_loop", gaincell.LOOP_PORTS), ("qsq_bias", gaincell.BIAS_PORTS),
                        ("qsq_read", gaincell.READ_PORTS), ("qsq_reg", gaincell.REG_PORTS)):
        head = [line for line in netlist.cell_spice(cell, rec).splitlines() if line.startswith(".subckt")]
        assert len(head) == 1 and len(head[0].split()) - 2 == len(ports), cell


def test_every_device_is_written_unit_by_unit(rec):
    lines = kit_lines(gaincell.spice(rec))
    names = [line.split()[0] for line in lines]
    assert len(names) == len(set(names))
    g = rec["gaincell"]
    for name, devices in {**gaincell.MIRRORS, **gaincell.SQUARERS}.items():
        segments = gaincell.unit(rec, name).get("segments", 1)
        for (inst, *_), count in zip(devices, g[name]["counts"]):
            mine = [n for n in names if re.fullmatch(rf"X{inst}(_\d+)*", n)]
            assert len(mine) == count * segments, inst
    # the pfet mirrors' fingers are the kit device's mult and m, equal
    for line in lines:
        mult, m = re.search(r"mult=(\d+) m=(\d+)$", line).groups()
        assert mult == m


def test_a_unit_is_its_segments_in_series(rec):
    text = gaincell.spice(rec)
    ptr = [line.split()[:4] for line in kit_lines(text) if line.startswith("XPTR_")]
    assert ptr == [["XPTR_0", "VR", "VPB", "PTR_1"], ["XPTR_1", "PTR_1", "VPB", "PTR_2"],
                   ["XPTR_2", "PTR_2", "VPB", "VDD"]]
    assert rec["qsq_bias"]["segments"] == 3
    p4 = [line.split()[:4] for line in kit_lines(text) if line.startswith("XP4_3_")]
    assert p4[0][1] == "G3" and p4[-1][3] == "VDD" and len(p4) == 3


def test_summer_subtractor_nets(rec):
    text = gaincell.spice(rec)
    nets = {line.split()[0]: line.split()[1:4] for line in kit_lines(text)}
    # Ic + I1 into G1P, Ic - I1 into G1M
    assert nets["XMPCP"] == ["G1P", "PC", "VDD"] and nets["XMP1P"] == ["G1P", "P1", "VDD"]
    assert nets["XMPCM"] == ["G1M", "PC", "VDD"] and nets["XMI1M"] == ["G1M", "I1", "VSS"]
    # I1 enters its diode, Ic is drawn from the diode of its copies
    assert nets["XMI1"] == ["I1", "I1", "VSS"] and nets["XMPC"] == ["PC", "PC", "VDD"]
    assert not [n for n in nets if n.startswith("XMIC")]


def devices_on(rec, net, top="gaincell"):
    """(cell, instance) of every kit device with its drain or source on `net` of the cell."""
    texts = [gaincell.spice(rec)] + [netlist.cell_spice(c, rec) for c in sizing.LOOP_GROUPS]
    subs = margins.subcircuits(texts)

    def walk(cell, node):
        ports, lines = subs[cell]
        found = []
        for w in lines:
            model = [t for t in w[1:] if "=" not in t][-1]
            if model.startswith("sky130_fd_pr"):
                if node in (w[1], w[3]):
                    found.append((cell, w[0]))
            elif node in w[1:-1]:
                found += walk(model, subs[model][0][w[1:-1].index(node)])
        return found
    return walk(top, net)


def test_only_the_squarers_read_out_reaches_om(rec):
    # the p sum's sinks, the m sum's mirror output and the regulator; no copy of an input
    on = devices_on(rec, "OM")
    assert sorted({(cell, re.sub(r"(_\d+)+$", "", inst)) for cell, inst in on}) == [
        ("qsq_loop", "XM1CP"), ("qsq_loop", "XM3P"), ("qsq_read", "XPRO"), ("qsq_reg", "XMOR")]


def test_the_m_sum_is_read_by_copies_of_m1m_and_m3m(rec):
    loop = {d["name"]: d for d in rec["qsq_loop"]["devices"]}
    assert (loop["M1CM"]["g"], loop["M1CM"]["s"]) == (loop["M1M"]["g"], loop["M1M"]["s"])
    assert (loop["M3CM"]["g"], loop["M3CM"]["s"]) == (loop["M3M"]["g"], loop["M3M"]["s"])
    assert loop["M1CM"]["d"] == loop["M3CM"]["d"] == "XR"
    read = {d["name"]: d for d in rec["qsq_read"]["devices"]}
    assert read["PRI"]["d"] == "XR" and read["PRO"]["d"] == "OM"
    assert read["PRI"].get("units", 1) == read["PRO"].get("units", 1)
    assert [line.split()[1:4] for line in kit_lines(gaincell.spice(rec)) if line.startswith("XNFR ")] == \
        [["VDD", "XR", "PGR"]]


def test_ranges_hand_calculation():
    # k = 0.074 / 0.59264 = 0.1248650, bc = 1.2 / 2.5 = 0.48, y = -0.0116:
    # I0c = 0.48 k + 0.0116 = 0.0599352 + 0.0116 = 0.0715352
    g = {"i01_ua": 0.05, "i1_span_ua": 1.2, "ic_span_ua": 1.2, "y_ua": -0.0116}
    r = gaincell.ranges(g)
    assert r["i1"] == pytest.approx((0.05, 1.25), abs=1e-9)
    assert r["ic"] == pytest.approx((0.0715352, 1.2715352), abs=1e-7)
    g = {"i01_ua": 0.1, "i1_span_ua": 0.78, "ic_span_ua": 1.0, "y_ua": 0.02}
    # bc = 0.4, I0c = 0.0499460 - 0.02 = 0.0299460
    assert gaincell.ranges(g)["ic"] == pytest.approx((0.029946, 1.029946), abs=1e-6)


def test_a_positive_y_just_past_the_offset_is_refused():
    # 0.48 k = 0.0599352 uA
    g = {"i01_ua": 0.05, "i1_span_ua": 1.2, "ic_span_ua": 1.2, "y_ua": 0.0599}
    assert gaincell.ranges(g)["ic"][0] == pytest.approx(0.0000352, abs=1e-7)
    g["y_ua"] = 0.0600
    with pytest.raises(sizing.SizingError):
        gaincell.ranges(g)


def test_checked_ranges_add_the_guard_and_refuse_a_range_through_zero():
    # I1 0.05 .. 1.25 and Ic 0.0715352 .. 1.2715352 (above), widened by 0.03 at each end
    g = {"i01_ua": 0.05, "i1_span_ua": 1.2, "ic_span_ua": 1.2, "y_ua": -0.0116, "guard_ua": 0.03}
    r = gaincell.checked_ranges(g)
    assert r["i1"] == pytest.approx((0.02, 1.28), abs=1e-9)
    assert r["ic"] == pytest.approx((0.0415352, 1.3015352), abs=1e-7)
    g["guard_ua"] = 0.0499
    assert gaincell.checked_ranges(g)["i1"][0] == pytest.approx(0.0001, abs=1e-9)
    g["guard_ua"] = 0.05
    with pytest.raises(sizing.SizingError, match="not above zero"):
        gaincell.checked_ranges(g)


@pytest.mark.parametrize("damage", ["no_section", "no_group", "short_counts", "zero_count", "nokit",
                                    "off_grid", "no_y", "no_guard", "negative_guard", "zero_ib", "no_segments", "no_loop", "bias_no_segments",
                                    "text_span", "bool_count"])
def test_garbled_gaincell_fails(rec, damage):
    r = copy.deepcopy(rec)
    g = r["gaincell"]
    if damage == "no_section":
        del r["gaincell"]
    elif damage == "no_group":
        del g["flip"]
    elif damage == "short_counts":
        g["ref"]["counts"] = [4, 1, 1, 1, 1]
    elif damage == "zero_count":
        g["sources"]["counts"] = [4, 0, 1]
    elif damage == "nokit":
        g["i1n"]["kind"] = "nokit"
    elif damage == "off_grid":
        g["icp"]["w_finger_um"] = 1.0001
    elif damage == "no_y":
        del g["y_ua"]
    elif damage == "no_guard":
        del g["guard_ua"]
    elif damage == "negative_guard":
        g["guard_ua"] = -0.01
    elif damage == "zero_ib":
        g["ib_ua"] = 0
    elif damage == "no_segments":
        del g["tail_ref"]["segments"]
    elif damage == "no_loop":
        del r["qsq_loop"]
    elif damage == "bias_no_segments":
        del r["qsq_bias"]["segments"]
    elif damage == "text_span":
        g["i1_span_ua"] = "1.2"
    else:
        g["flip"]["counts"] = [1, 1, True, 1, 2]
    with pytest.raises((sizing.SizingError, kit.KitError)):
        gaincell.spice(r)


def test_generated_part_joins_the_record_and_a_key_set_twice_fails(tmp_path):
    main = (ROOT / "design" / "qsmult.sizing.toml").read_text()
    part = (ROOT / "design" / "gaincell.sizing.toml").read_text()
    (tmp_path / "qsmult.sizing.toml").write_text(main)
    (tmp_path / "gaincell.sizing.toml").write_text(part)
    for name in ("mapping", "block"):
        (tmp_path / f"{name}.sizing.toml").write_text((ROOT / "design" / f"{name}.sizing.toml").read_text())
    joined = sizing.load(tmp_path / "qsmult.sizing.toml")["gaincell"]
    assert "icp" in joined and "flip" in joined
    (tmp_path / "gaincell.sizing.toml").write_text(part + "\n[gaincell]\nib_ua = 2.0\n")
    with pytest.raises(sizing.SizingError):
        sizing.load(tmp_path / "qsmult.sizing.toml")
    (tmp_path / "gaincell.sizing.toml").unlink()
    with pytest.raises(sizing.SizingError):
        sizing.load(tmp_path / "qsmult.sizing.toml")


def test_netlist_step_writes_the_gain_cell(rec, tmp_path):
    written = netlist.write_all(rec, tmp_path)
    assert tmp_path / "gaincell.spice" in written


def test_every_device_of_the_block_has_a_tabled_finger_width(rec):
    # the gain cell's own devices, its drawn groups, and the output mirror that the mapping sized
    devices = [(name, kind, w) for name, (_, kind, w, _, _) in gaincell.instances(rec).items()]
    devices += [(group, rec[group]["kind"], rec[group]["w_finger_um"]) for group in sizing.LOOP_GROUPS]
    out = rec["mapping"]["output_mirror"]
    devices.append(("output mirror", out["kind"], out["w_finger_um"]))
    assert len(devices) > 30
    untabled = [(name, kind, w) for name, kind, w in devices if w not in tables.WIDTHS_UM[kind]]
    assert not untabled
