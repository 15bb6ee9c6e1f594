"""Bandwidth post script: the first exit from -3..+3 dB, and refusals of what cannot be measured."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sprygm import measure, spice
from sprygm.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def written(tmp_path, f, h, name="h.txt"):
    """A file as `wrdata h.txt real(h) imag(h)` writes it."""
    path = tmp_path / name
    path.write_text("".join(f" {x:.8e}  {v.real:.8e}  {x:.8e}  {v.imag:.8e} \n" for x, v in zip(f, h)))
    return path


def low_pass(f, f0, q):
    s = 1j * np.asarray(f) / f0
    return 1 / (s * s + s / q + 1)


def plus_three(f0, q):
    """The lowest frequency at which a second-order low-pass first reaches +3 dB."""
    u = np.roots([1, -(2 - 1 / q ** 2), 1 - 10 ** -0.3])
    return f0 * np.sqrt(min(r.real for r in u if abs(r.imag) < 1e-12 and r.real > 0))


def test_single_pole_from_ngspice(tmp_path):
    deck = "\n".join(["* current into r parallel c", "I1 0 n dc 0 ac 1", "R1 n 0 1.6k", "C1 n 0 1n",
                      ".control", "ac dec 20 10 100meg", "wrdata h.txt real(v(n)) imag(v(n))", ".endc",
                      ".end"]) + "\n"
    spice.run(deck, tmp_path, "rc")
    corner = 1 / (2 * np.pi * 1.6e3 * 1e-9)
    assert measure.bandwidth(tmp_path / "h.txt") == pytest.approx(corner, rel=0.02)


def test_single_pole_array():
    f = np.logspace(1, 8, 141)
    assert measure.first_exit(f, 1 / (1 + 1j * f / 100e3)) == pytest.approx(100e3, rel=0.02)


def test_peaking_array_gives_its_plus_three_crossing():
    f = np.logspace(3, 7, 401)
    found = measure.first_exit(f, low_pass(f, 100e3, 2))
    assert found == pytest.approx(plus_three(100e3, 2), rel=0.01)
    assert found < 100e3


def test_peaking_rlc_from_ngspice(tmp_path):
    deck = "\n".join(["* series r and l into c, q = 2", "V1 in 0 dc 0 ac 1", "R1 in a 500", "L1 a n 1m",
                      "C1 n 0 1n", ".control", "ac dec 100 1k 10meg", "wrdata h.txt real(v(n)) imag(v(n))",
                      ".endc", ".end"]) + "\n"
    spice.run(deck, tmp_path, "rlc")
    f0 = 1 / (2 * np.pi * np.sqrt(1e-3 * 1e-9))
    assert measure.bandwidth(tmp_path / "h.txt") == pytest.approx(plus_three(f0, 2), rel=0.01)


def test_flat_response_gives_no_bandwidth():
    f = np.logspace(1, 8, 50)
    with pytest.raises(MeasureError, match="stays within -3..\\+3 dB up to 1e\\+08 Hz: no bandwidth"):
        measure.first_exit(f, np.ones(50))


def test_response_at_minus_two_point_nine_gives_no_bandwidth():
    end = 100e3 * np.sqrt(10 ** 0.29 - 1)
    f = np.logspace(1, np.log10(end), 80)
    with pytest.raises(MeasureError, match="no bandwidth found"):
        measure.first_exit(f, 1 / (1 + 1j * f / 100e3))


@pytest.mark.parametrize("first, match", [(0, "zero at 10 Hz"), (np.nan, "not finite"), (np.inf, "not finite")])
def test_first_point_outside_raises(first, match):
    with pytest.raises(MeasureError, match=match):
        measure.first_exit([10, 100, 1000], [first, 1, 0.1])


def test_mismatched_lengths_raise():
    with pytest.raises(MeasureError, match="3 frequencies against 2 values"):
        measure.first_exit([10, 100, 1000], [1, 0.1])


def test_zero_beyond_the_edge_raises():
    with pytest.raises(MeasureError, match="cannot be interpolated"):
        measure.first_exit([10, 100, 1000], [1, 1, 0])


@pytest.mark.parametrize("text, match", [
    ("", "0 points"),
    (" 1e3 1 1e3 0\n 1e4 0.5 1e4 0\n", "2 points"),
    (" 1e3 1 1e3 0\n 1e4 0.5 1e4\n 1e5 0.1 1e5 0\n", ":2 holds 3 fields, not 4"),
    (" 1e3 1 1e3 0\n 1e4 0.5 1e4 x\n 1e5 0.1 1e5 0\n", ":2 is not 4 numbers"),
    (" 1e3 1 1e3 0\n 1e4 nan 1e4 0\n 1e5 0.1 1e5 0\n", ":2 holds a value that is not finite"),
    (" 1e3 1 1e3 0\n 1e4 1e999 1e4 0\n 1e5 0.1 1e5 0\n", ":2 holds a value that is not finite"),
    (" 1e3 1 1e3 0\n 1e4 0.5 2e4 0\n 1e5 0.1 1e5 0\n", ":2 gives two frequencies"),
    (" 1e3 1 1e3 0\n 1e5 0.5 1e5 0\n 1e4 0.1 1e4 0\n", "10000 Hz does not follow 100000 Hz"),
    (" 1e3 1 1e3 0\n 1e3 0.5 1e3 0\n 1e5 0.1 1e5 0\n", "does not follow"),
    (" 0 1 0 0\n 1e4 0.5 1e4 0\n 1e5 0.1 1e5 0\n", "must be positive")])
def test_bad_file_raises(tmp_path, text, match):
    path = tmp_path / "h.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=match):
        measure.read_response(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no response file"):
        measure.bandwidth(tmp_path / "none.txt")


def test_good_file_reads_back(tmp_path):
    f, h = measure.read_response(written(tmp_path, [1e3, 1e4, 1e5], [1 + 2j, 0.5, 3 - 4j]))
    assert f.tolist() == [1e3, 1e4, 1e5] and h.tolist() == [1 + 2j, 0.5, 3 - 4j]


def test_minus_three_edge_by_hand():
    # -2 dB at 10 kHz, -4 dB at 100 kHz: -3 dB lies half way in log f
    h = 10 ** (np.array([0, -2, -4]) / 20)
    assert measure.first_exit([1e3, 1e4, 1e5], h) == pytest.approx(10 ** 4.5, rel=1e-12)


def test_plus_three_edge_by_hand():
    # +2 dB at 10 kHz, +5 dB at 100 kHz: +3 dB lies a third of the way in log f
    h = 10 ** (np.array([0, 2, 5]) / 20) * np.exp(1j * np.array([0, -0.5, -1]))
    assert measure.first_exit([1e3, 1e4, 1e5], h) == pytest.approx(10 ** (4 + 1 / 3), rel=1e-12)


def test_main_prints_kilohertz(tmp_path, capsys):
    f = np.logspace(1, 8, 141)
    assert measure.main([str(written(tmp_path, f, 1 / (1 + 1j * f / 100e3)))]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "bw_khz" and float(value) == pytest.approx(100, rel=0.02)


def test_main_fails_on_a_bad_file(tmp_path, capsys):
    assert measure.main([str(tmp_path / "none.txt")]) != 0
    assert capsys.readouterr().err.startswith("measure: FAIL: no response file")
    assert measure.main([]) != 0


def test_post_script_from_the_shell(tmp_path):
    path = written(tmp_path, np.logspace(1, 8, 50), np.ones(50))
    done = subprocess.run([sys.executable, "-m", "sprygm.measure", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "measure: FAIL: the response stays within" in done.stderr


def test_ac_mode_reads_ac_txt_in_signoff_dir(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    f = np.logspace(1, 8, 141)
    written(tmp_path, f, 1 / (1 + 1j * f / 250e3), name="ac.txt")
    assert measure.main(["ac"]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "bw_khz" and float(value) == pytest.approx(250, rel=0.02)


def test_ac_mode_takes_a_named_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "elsewhere"))
    f = np.logspace(1, 8, 141)
    path = written(tmp_path, f, 1 / (1 + 1j * f / 40e3), name="mine.txt")
    assert measure.main(["ac", str(path)]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(40, rel=0.02)


def test_ac_mode_fails_without_its_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["ac"]) != 0
    assert capsys.readouterr().err.startswith("measure: FAIL: no response file")


def test_ac_mode_fails_on_a_garbled_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "ac.txt").write_text(" 1.0e3 1.0 1.0e3 0.0\n 1.0e4 nonsense 1.0e4 0.0\n")
    assert measure.main(["ac"]) != 0
    assert capsys.readouterr().err.startswith("measure: FAIL:")


def test_ac_mode_refuses_two_files(tmp_path, capsys):
    assert measure.main(["ac", "a.txt", "b.txt"]) == 2
    assert "ac takes at most one file" in capsys.readouterr().err


def test_ac_mode_from_the_shell_prints_nothing_on_a_flat_response(tmp_path):
    written(tmp_path, np.logspace(1, 8, 50), np.ones(50), name="ac.txt")
    done = subprocess.run([sys.executable, "-m", "sprygm.measure", "ac"], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode != 0 and done.stdout == "" and "stays within" in done.stderr


def test_peak_of_a_q_of_2_low_pass_against_its_formula():
    # |H| peaks at Q / sqrt(1 - 1 / (4 Q^2)) for Q above 1 / sqrt(2)
    f0, q = 100e3, 2.0
    f = np.logspace(3, 7, 4001)
    s = 1j * f / f0
    h = 1 / (s ** 2 + s / q + 1)
    want = 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q * q)))
    assert measure.peak_db(h) == pytest.approx(want, abs=1e-3)
    assert measure.peak_db(np.ones(10)) == 0.0


@pytest.mark.parametrize("h", [[], [0, 1, 2], [1, np.nan, 1]])
def test_peak_of_a_garbled_response_fails(h):
    with pytest.raises(measure.MeasureError):
        measure.peak_db(np.asarray(h, dtype=complex))
