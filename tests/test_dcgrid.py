"""DC grid post script: the bilinear fit's figures against its closed form, and refusals of grids that
cannot be measured."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sprygm import measure, spice

ROOT = Path(__file__).resolve().parent.parent
IIN = np.arange(11) * 0.5
IO = np.arange(11) * 0.25
LAW = (0.01, 0.074, -0.003, 0.59264)
FULL_SCALE = 7.778


def surface(bumps=(), law=LAW):
    """IOUT in uA over (Io, Iin) of a bilinear law plus bumps {(iin index, io index): uA}."""
    c0, c1, c2, c3 = law
    x, y = np.meshgrid(IIN, IO)
    out = c0 + c1 * x + c2 * y + c3 * x * y
    for (i, j), d in dict(bumps).items():
        out[j, i] += d
    return out


def lines(iout, pins=(0.6, 0.5, 0.7), sweep=None):
    """Lines as `wrdata dcgrid.txt iout viin vio vibias` writes them; currents in uA, pins in V."""
    sweep = np.tile(IIN, 11) * 1e-6 if sweep is None else sweep
    values = np.column_stack([np.ravel(iout) * 1e-6, np.broadcast_to(pins, (121, 3))])
    return [" " + "  ".join(f"{s:.8e}  {v:.8e}" for v in row) + " " for s, row in zip(sweep, values)]


def written(folder, text_lines):
    path = Path(folder) / "dcgrid.txt"
    path.write_text("\n".join(text_lines) + "\n")
    return path


def line_fit(x, at):
    """Intercept and slope of the straight-line fit on points x of a unit bump at point `at`."""
    slope = (x[at] - x.mean()) / ((x - x.mean()) ** 2).sum()
    return 1 / x.size - x.mean() * slope, slope


def leverage(x, at):
    return 1 / x.size + (x[at] - x.mean()) ** 2 / ((x - x.mean()) ** 2).sum()


def closed_form(bumps):
    """Coefficients and residuals over (Io, Iin) of the fit of LAW plus bumps: on the tensor grid the fit
    of a bump is the product of the line fits through its Iin and its Io point."""
    c = np.array(LAW)
    residuals = np.zeros((11, 11))
    for (i, j), d in bumps.items():
        a, b = line_fit(IIN, i)
        p, q = line_fit(IO, j)
        c += d * np.array([a * p, b * p, a * q, b * q])
        residuals -= d * np.outer(p + q * IO, a + b * IIN)
        residuals[j, i] += d
    return c, residuals


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_one_bump_by_hand(tmp_path, capsys):
    i, j, d = 3, 8, 0.05
    (c0, c1, c2, c3), _ = closed_form({(i, j): d})
    want = {"fit_dev_pct": d * (1 - leverage(IIN, i) * leverage(IO, j)) / FULL_SCALE * 100,
            "k_ioiin": c3, "k_iin": c1, "k_zero_pct": max(abs(c0), abs(c2) * 2.5) / FULL_SCALE * 100,
            "vpin_max": 0.7}
    path = written(tmp_path, lines(surface({(i, j): d})))
    assert measure.dcgrid(path) == pytest.approx(want, abs=1e-6)
    assert measure.main(["dcgrid", str(path)]) == 0
    assert printed(capsys) == pytest.approx(want, abs=1e-6)


@pytest.mark.parametrize("bumps", [{(2, 3): 0.10, (9, 6): -0.12}, {(2, 3): -0.12, (9, 6): 0.10}])
def test_larger_of_two_bumps_sets_the_deviation(tmp_path, bumps):
    _, residuals = closed_form(bumps)
    i, j = max(bumps, key=lambda at: abs(bumps[at]))
    assert np.abs(residuals).max() == abs(residuals[j, i])
    found = measure.dcgrid(written(tmp_path, lines(surface(bumps))))["fit_dev_pct"]
    assert found == pytest.approx(abs(residuals[j, i]) / FULL_SCALE * 100, abs=1e-6)


@pytest.mark.parametrize("target", [1.99, 2.01])
def test_deviation_either_side_of_two_percent(tmp_path, capsys, target):
    d = target / 100 * FULL_SCALE / (1 - leverage(IIN, 5) * leverage(IO, 5))
    assert np.abs(closed_form({(5, 5): d})[1]).max() == pytest.approx(target / 100 * FULL_SCALE, abs=1e-12)
    assert measure.main(["dcgrid", str(written(tmp_path, lines(surface({(5, 5): d}))))]) == 0
    found = printed(capsys)["fit_dev_pct"]
    assert found == pytest.approx(target, abs=1e-6) and (found < 2) == (target < 2)


@pytest.mark.parametrize("c0, c2, zero", [(0.01, -0.003, 0.01), (0.002, -0.003, 0.0075)])
def test_zero_figure_takes_the_larger_of_offset_and_io_term(tmp_path, c0, c2, zero):
    path = written(tmp_path, lines(surface(law=(c0, 0.074, c2, 0.59264))))
    assert measure.dcgrid(path)["k_zero_pct"] == pytest.approx(zero / FULL_SCALE * 100, abs=1e-6)


@pytest.mark.parametrize("top, second", [(0, 1), (1, 0), (1, 2), (2, 1), (0, 2), (2, 0)])
def test_highest_pin_wherever_it_sits(tmp_path, top, second):
    pins = np.full((121, 3), 0.4)
    pins[57, top] = 1.31
    pins[100, second] = 1.30
    assert measure.dcgrid(written(tmp_path, lines(surface(), pins)))["vpin_max"] == 1.31


GOOD = lines(surface())


def line_40(*fields):
    return GOOD[:39] + [" ".join(fields)] + GOOD[40:]


def field_40(at, text):
    fields = GOOD[39].split()
    return line_40(*fields[:at], text, *fields[at + 1:])


@pytest.mark.parametrize("text, match", [
    (None, "no dc grid file"),
    (GOOD[:120], "holds 120 grid points, not 121"),
    (GOOD + GOOD[:1], "holds 122 grid points, not 121"),
    (field_40(3, "nan"), ":40 holds a value that is not finite"),
    (field_40(3, "1e999"), ":40 holds a value that is not finite"),
    (field_40(3, "4.0e-0x"), ":40 is not 8 numbers"),
    (line_40(*GOOD[39].split()[:7]), ":40 holds 7 fields, not 8"),
    (field_40(4, "3.5e-06"), ":40 sweeps Iin = 3.5e-06 A where row 39"),
    (lines(surface(), sweep=np.tile(IO, 11) * 1e-6), ":2 sweeps Iin = 2.5e-07 A where row 1"),
    (lines(surface(), sweep=np.tile(np.arange(11) * 0.4, 11) * 1e-6), ":2 sweeps Iin = 4e-07 A where row 1"),
    (lines(surface(), sweep=np.tile(IIN, 11) * 1e-6 + 2e-12), ":1 sweeps Iin = 2e-12 A where row 0")])
def test_grid_that_cannot_be_measured_fails(tmp_path, capsys, text, match):
    path = tmp_path / "dcgrid.txt" if text is None else written(tmp_path, text)
    assert measure.main(["dcgrid", str(path)]) == 1
    out, err = capsys.readouterr()
    assert not out and err.startswith("measure: FAIL: ") and match in err and err.count("\n") == 1


def test_grid_file_defaults_to_signoff_dir(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    written(tmp_path, lines(surface(), pins=(0.6, 1.23, 0.7)))
    assert measure.main(["dcgrid"]) == 0
    assert printed(capsys)["vpin_max"] == 1.23


def test_grid_file_defaults_to_current_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    written(tmp_path, lines(surface(), pins=(0.6, 0.5, 1.17)))
    assert measure.main(["dcgrid"]) == 0
    assert printed(capsys)["vpin_max"] == 1.17


def test_dcgrid_from_the_shell(tmp_path):
    written(tmp_path, lines(surface()))
    done = subprocess.run([sys.executable, "-m", "sprygm.measure", "dcgrid"], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert done.returncode == 0 and names == ["fit_dev_pct", "k_ioiin", "k_iin", "k_zero_pct", "vpin_max"]


def test_bilinear_source_from_ngspice(tmp_path):
    deck = "\n".join(["* bilinear b source over the dc grid", "IIN 0 nin dc 0", "IIO 0 nio dc 0",
                      "IBIAS 0 nb dc 1u", "RIN nin 0 100k", "RIO nio 0 200k", "RB nb 0 900k", "VOUT out 0 0",
                      "B1 0 out I = 0.01u + 0.074*v(nin)/100k + 0.59264e6*v(nin)/100k*v(nio)/200k",
                      ".control", "dc IIN 0 5u 0.5u IIO 0 2.5u 0.25u", "let iout = i(vout)",
                      "wrdata dcgrid.txt iout v(nin) v(nio) v(nb)", ".endc", ".end"]) + "\n"
    spice.run(deck, tmp_path, "dcgrid")
    want = {"fit_dev_pct": 0, "k_ioiin": 0.59264, "k_iin": 0.074, "k_zero_pct": 0.01 / FULL_SCALE * 100,
            "vpin_max": 0.9}
    assert measure.dcgrid(tmp_path / "dcgrid.txt") == pytest.approx(want, abs=1e-6)
