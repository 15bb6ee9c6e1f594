"""The rival study's cell writer and its judging of the locked rows (studies/rival)."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies" / "rival"))

import cell  # noqa: E402
import run  # noqa: E402

BENCH = "* a bench\nXDUT vdd 0 iin io ibias iout rival\nVDD vdd 0 {vdd}\n.end\n"


def test_unit_counts_give_the_law_by_hand():
    # IBIAS 1 uA into 2 units, 1 unit into 4 pfet units: 0.125 uA a pfet unit, 8 units to M4 and
    # 1 to the IO diode; 3 of 5 of Io; loop 12 x 2 / (8 x 3) = 1
    c = cell.law(cell.FIRST)
    assert c["i4_ua"] == pytest.approx(1.0) and c["offset_ua"] == pytest.approx(0.125)
    assert c["c3"] == pytest.approx(0.6) and c["c1"] == pytest.approx(0.075)
    doubled = cell.law(dict(cell.FIRST, m2=(10, 4, 24)))
    assert doubled["c3"] == pytest.approx(1.2) and doubled["c1"] == pytest.approx(0.15)
    halved = cell.law(dict(cell.FIRST, p4=(1.5, 8, 16)))
    assert halved["c3"] == pytest.approx(0.3)


def test_every_sizing_keeps_the_law_of_the_first():
    for name, sizes in cell.SIZINGS.items():
        assert cell.law(sizes)["c3"] == pytest.approx(0.6), name
        assert cell.law(sizes)["c1"] == pytest.approx(0.075), name


def test_gate_area_sums_w_l_units():
    sizes = {name: (1, 1, 1) for name in cell.FIRST}
    assert cell.gate_area(sizes) == pytest.approx(len(cell.FIRST))
    loop = {name: (10, 4, 3) for name in cell.FAMILIES["loop"]}
    assert cell.gate_area(dict(sizes, **loop)) == pytest.approx(len(cell.FIRST) - 4 + 4 * 120)


@pytest.mark.parametrize("change", [{"m3": (10, 2, 3)}, {"po": (6, 2, 6)}, {"nb": (2, 8, 0)},
                                    {"nb": (2, 8, 1.5)}, {"mf": (0, 1, 1)}, {"mf": (4, 1)}])
def test_a_sizing_that_breaks_a_mirror_or_a_size_is_refused(change):
    with pytest.raises(cell.CellError):
        cell.check(dict(cell.FIRST, **change))


def test_a_sizing_with_a_device_missing_or_unknown_is_refused():
    short = dict(cell.FIRST)
    del short["nv"]
    with pytest.raises(cell.CellError):
        cell.check(short)
    with pytest.raises(cell.CellError):
        cell.check(dict(cell.FIRST, extra=(1, 1, 1)))


def test_netlist_repeats_kit_devices_by_mult_and_m_alike():
    text = cell.netlist(cell.FIRST, "rival under test")
    assert text.splitlines()[0] == "* rival under test"
    assert ".subckt rival VDD VSS IIN IO IBIAS IOUT" in text
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == len(cell.DEVICES)
    for words in devices:
        assert words[5] in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
        fields = dict(w.split("=") for w in words[6:])
        assert fields["mult"] == fields["m"]
        w, l, units = cell.FIRST[words[0][1:].lower()]
        assert (float(fields["W"]), float(fields["L"]), int(fields["m"])) == (w, l, units)
        assert words[4] == ("VSS" if "nfet" in words[5] else "VDD")


def test_deck_puts_models_seed_temperature_and_cell_after_the_title():
    text = run.deck(BENCH, "ss_cold", params={"io_ua": 1.25}, seed=7, library="ss_mm")
    lines = text.splitlines()
    assert lines[0] == "* a bench"
    assert lines[1].startswith(".lib ") and lines[1].endswith(" ss_mm")
    assert lines[2:6] == [".options seed=7", ".temp -40", ".include rival.spice", ".param io_ua = 1.25"]
    assert "VDD vdd 0 1.8" in lines and "{vdd}" not in text
    plain = run.deck(BENCH, "tt").splitlines()
    assert plain[1].endswith(" tt") and not any("seed" in line for line in plain)


@pytest.mark.parametrize("bench, corner", [("XDUT vdd 0 rival\n", "tt"), ("", "tt"), (BENCH, "tt_hot")])
def test_deck_refuses_a_bench_without_title_or_an_unknown_corner(bench, corner):
    with pytest.raises(run.StudyError):
        run.deck(bench, corner)


def test_margins_bench_probes_every_device_at_every_point():
    text = run.margins_bench(((0.5, 0.0), (5.0, 2.5)))
    assert text.count(" op\n") + text.count("\nop\n") == 2
    assert "let mg_m1_1 = abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds])" in text
    assert "print mg_poc_0" in text
    assert sum(line.startswith("print mg_") for line in text.splitlines()) == 2 * len(cell.DEVICES)
    assert "let v_od_1 = v(xdut.od)" in text


def test_sample_sigma_by_hand():
    assert run.sample_sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0)


@pytest.mark.parametrize("bad", [[1.0], [], [1.0, math.nan], [[1.0, 2.0], [3.0, 4.0]]])
def test_sample_sigma_refuses_garbled_samples(bad):
    with pytest.raises(run.StudyError):
        run.sample_sigma(bad)


def test_judge_a_most_row_just_past_and_on_its_limit():
    spec = {"name": "supply", "max": 40}
    assert not run.judge(spec, {"tt": 40.001})["meets"]
    on = run.judge(spec, {"tt": 40.0})
    assert on["meets"] and on["ends"][0]["margin"] == 0


def test_judge_a_least_row_just_past_its_limit():
    spec = {"name": "bandwidth", "min": 100}
    result = run.judge(spec, {"tt": 250.0, "ss_cold": 99.9})
    assert not result["meets"]
    assert result["ends"][0]["at"] == "ss_cold"
    assert result["ends"][0]["margin"] == pytest.approx(-0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_judge_picks_both_ends_of_a_range_in_either_order(order):
    spec = {"name": "coefficient", "min": 0.503744, "max": 0.681536}
    values = dict(list({"tt": 0.59, "ss_cold": 0.55, "ff_hot": 0.66}.items())[::order])
    result = run.judge(spec, values)
    ends = {e["bound"]: e for e in result["ends"]}
    assert ends["max"]["at"] == "ff_hot" and ends["min"]["at"] == "ss_cold"
    assert result["meets"]
    assert not run.judge(spec, dict(values, fs_cold=0.5037))["meets"]
    assert not run.judge(spec, dict(values, fs_cold=0.6816))["meets"]


@pytest.mark.parametrize("values", [{}, {"tt": math.nan}, {"tt": "0.5"}, {"tt": None}])
def test_judge_refuses_missing_or_garbled_figures(values):
    with pytest.raises(run.StudyError):
        run.judge({"name": "fit", "max": 2}, values)


def test_judge_refuses_a_row_without_a_limit():
    with pytest.raises(run.StudyError):
        run.judge({"name": "noise"}, {"tt": 1.0})


def test_locked_rows_are_read_from_the_locked_limits():
    specs = run.locked_rows()
    assert specs["supply"]["max"] == 40 and specs["bandwidth"]["min"] == 100
    assert specs["deadband"]["min"] == 0.5 and specs["sigma"]["max"] == 0.15556
    assert specs["iin_term"]["stretch"]


def test_locked_rows_refuse_a_garbled_or_short_file(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(run.StudyError):
        run.locked_rows(garbled)
    short = tmp_path / "short.toml"
    short.write_text('[[spec]]\nname = "supply"\nmax = 40\n')
    with pytest.raises(run.StudyError):
        run.locked_rows(short)
    with pytest.raises(run.StudyError):
        run.locked_rows(tmp_path / "none.toml")


@pytest.mark.parametrize("order", [1, -1])
def test_corner_figures_take_the_least_bandwidth_in_either_order(order):
    bandwidths = dict(list({0.0: 900.0, 1.25: 450.0, 2.5: 700.0}.items())[::order])
    figures = run.corner_figures({"fit_dev_pct": 0.3}, 22.0, bandwidths)
    assert figures["bw_khz"] == 450.0 and figures["bw_io_ua"] == 1.25
    assert figures["idd_ua"] == 22.0 and figures["fit_dev_pct"] == 0.3


def test_rows_hold_sigma_at_tt_and_every_dead_band_sample():
    specs = run.locked_rows()
    good = {"idd_ua": 23.0, "fit_dev_pct": 0.5, "k_ioiin": 0.58, "vpin_max": 0.8, "bw_khz": 900.0,
            "k_iin": 0.075, "k_zero_pct": 0.5}
    seeds = list(range(1, 41))
    steps = [0.8] * 40
    steps[1] = 0.49
    mismatch = {"sigma_ua": 0.01, "seeds": seeds, "step_ratio": steps}
    result = {r["row"]: r for r in run.rows({"tt": good, "ss_cold": good}, mismatch, specs)}
    assert all(result[name]["meets"] for name in run.ROWS)
    assert result["sigma"]["meets"] and result["sigma"]["samples"] == 40
    assert not result["deadband"]["meets"] and result["deadband"]["ends"][0]["at"] == "seed 2"
    missed = {r["row"]: r for r in run.rows({"tt": dict(good, fit_dev_pct=2.01)}, mismatch, specs)}
    assert not missed["fit"]["meets"]


def test_rows_of_fewer_samples_than_the_row_names_are_not_met():
    specs = run.locked_rows()
    good = {"idd_ua": 23.0, "fit_dev_pct": 0.5, "k_ioiin": 0.58, "vpin_max": 0.8, "bw_khz": 900.0,
            "k_iin": 0.075, "k_zero_pct": 0.5}
    mismatch = {"sigma_ua": 0.01, "seeds": [1, 2, 3], "step_ratio": [0.8, 0.9, 0.85]}
    result = {r["row"]: r for r in run.rows({"tt": good}, mismatch, specs)}
    assert not result["sigma"]["meets"] and not result["deadband"]["meets"]
    assert "3 samples" in result["sigma"]["short"]


@pytest.mark.parametrize("order", [1, -1])
def test_least_margins_pick_the_device_and_point_in_either_order(order):
    printed = dict(list({"mg_m1_0": 0.3, "mg_m1_1": 0.12, "mg_mc2_0": 0.2, "mg_mc2_3": 0.15,
                         "v_t_0": 0.21, "v_t_1": 0.19}.items())[::order])
    m = run.least_margins(printed)
    assert m["device"] == "m1" and m["least_v"] == 0.12
    assert m["by_device_v"] == {"m1": 0.12, "mc2": 0.15}
    assert m["node_range_v"] == {"t": [0.19, 0.21]}


def test_least_margins_refuse_a_run_without_margins():
    with pytest.raises(run.StudyError):
        run.least_margins({"v_t_0": 0.2})


def law_grid():
    """Iin-inner 11 x 11 grid in A with IOUT on the target law."""
    k = list(range(121))
    iin = [(i % 11) * 0.5e-6 for i in k]
    io = [(i // 11) * 0.25e-6 for i in k]
    iout = [a * 1e6 * (0.59264 * b * 1e6 + 0.074) * 1e-6 for a, b in zip(iin, io)]
    return iin, io, iout


def test_nominal_step_of_the_law_is_one():
    assert run.nominal_step(*law_grid()) == pytest.approx(1.0)


def test_nominal_step_reads_a_half_step():
    iin, io, iout = law_grid()
    iout = [v / 2 + 1e-8 for v in iout]
    assert run.nominal_step(iin, io, iout) == pytest.approx(0.5)


def test_nominal_step_refuses_a_grid_without_its_points():
    iin, io, iout = law_grid()
    with pytest.raises(run.StudyError):
        run.nominal_step(iin[2:], io[2:], iout[2:])
    with pytest.raises(run.StudyError):
        run.nominal_step(iin, io, [math.nan] + iout[1:])
