"""Post scripts of the benches: the bandwidth of an ac sweep, and the bilinear fit of the dc grid."""
import os
import re
import sys
from pathlib import Path

import numpy as np

from .spice import NUMBER

EDGE = 3.0

# dc IIN 0 5u 0.5u IIO 0 2.5u 0.25u, Iin inner
GRID_POINTS = 11
IIN_STEP = 0.5e-6
IO_STEP = 0.25e-6
SWEEP_TOLERANCE = 1e-12
FULL_SCALE_UA = 7.778
IO_TOP_UA = 2.5


class MeasureError(ValueError):
    """A bench's output that cannot be read, or that gives no figure."""


def numbers(path, width: int, what: str) -> list:
    """(line number, values) of every line of a wrdata file of `width` finite numbers; blank lines
    are skipped, anything else fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no {what} file {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path} cannot be read: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        shown = repr(line.strip()[:80])
        if len(fields) != width:
            raise MeasureError(f"{path}:{number} holds {len(fields)} fields, not {width}: {shown}")
        if any(re.fullmatch(r"[-+]?(nan|inf|infinity)", field, re.I) for field in fields):
            raise MeasureError(f"{path}:{number} holds a value that is not finite: {shown}")
        if not all(re.fullmatch(NUMBER, field) for field in fields):
            raise MeasureError(f"{path}:{number} is not {width} numbers: {shown}")
        values = [float(field) for field in fields]
        if not all(np.isfinite(values)):
            raise MeasureError(f"{path}:{number} holds a value that is not finite: {shown}")
        rows.append((number, values))
    return rows


def read_response(path):
    """Frequencies (Hz) and complex values of a file of `wrdata FILE real(h) imag(h)` after ac."""
    path = Path(path)
    rows = []
    for number, values in numbers(path, 4, "response"):
        if values[0] != values[2]:
            raise MeasureError(f"{path}:{number} gives two frequencies, {values[0]:g} and {values[2]:g}")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path} holds {len(rows)} points, at least 3 are needed")
    table = np.array(rows)
    f = table[:, 0]
    if f[0] <= 0:
        raise MeasureError(f"{path} starts at {f[0]:g} Hz, frequencies must be positive")
    if np.any(np.diff(f) <= 0):
        at = int(np.argmax(np.diff(f) <= 0)) + 1
        raise MeasureError(f"{path}: frequency {f[at]:g} Hz does not follow {f[at - 1]:g} Hz upwards")
    return f, table[:, 1] + 1j * table[:, 3]


def first_exit(f, h) -> float:
    """The lowest frequency at which 20 log10 |h/h[0]| leaves -3..+3 dB, interpolated in dB
    against log10 f on the edge that was crossed."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or h.shape != f.shape:
        raise MeasureError(f"{f.size} frequencies against {h.size} values")
    if f.size < 2:
        raise MeasureError(f"{f.size} points, at least 2 are needed")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise MeasureError("the response holds a value that is not finite")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and strictly increasing")
    if h[0] == 0:
        raise MeasureError(f"the response is zero at {f[0]:g} Hz, so the first point lies outside the band")

    with np.errstate(divide="ignore"):
        db = 20 * np.log10(np.abs(h / h[0]))
    outside = np.abs(db) > EDGE
    if outside[0]:
        raise MeasureError(f"the first point at {f[0]:g} Hz already lies outside the band")
    if not outside.any():
        raise MeasureError(f"the response stays within -3..+3 dB up to {f[-1]:g} Hz: no bandwidth found")

    i = int(np.argmax(outside))
    if not np.isfinite(db[i]):
        raise MeasureError(f"the response is zero at {f[i]:g} Hz, so its crossing cannot be interpolated")
    edge = EDGE if db[i] > 0 else -EDGE
    x0, x1 = np.log10(f[i - 1]), np.log10(f[i])
    return float(10 ** (x0 + (edge - db[i - 1]) / (db[i] - db[i - 1]) * (x1 - x0)))


def peak_db(h) -> float:
    """The largest 20 log10 |h/h[0]| of a response, dB (0 for one that only falls)."""
    h = np.asarray(h, dtype=complex)
    if h.ndim != 1 or not h.size or not np.all(np.isfinite(h)) or h[0] == 0:
        raise MeasureError("a peak needs a finite response that is not zero at its first point")
    with np.errstate(divide="ignore"):
        return float(np.max(20 * np.log10(np.abs(h / h[0]))))


def bandwidth(path) -> float:
    return first_exit(*read_response(path))


def read_grid(path):
    """Iin (A), Io (A), IOUT (A) and the pin voltages IIN, IO, IBIAS (V, one column each) of a file of
    `wrdata FILE iout viin vio vibias` after the dc grid, one row per grid point."""
    path = Path(path)
    rows = numbers(path, 8, "dc grid")

    points = GRID_POINTS * GRID_POINTS
    if len(rows) != points:
        raise MeasureError(f"{path} holds {len(rows)} grid points, not {points}")
    for k, (number, values) in enumerate(rows):
        want = (k % GRID_POINTS) * IIN_STEP
        wrong = [sweep for sweep in values[0::2] if abs(sweep - want) > SWEEP_TOLERANCE]
        if wrong:
            raise MeasureError(f"{path}:{number} sweeps Iin = {wrong[0]:g} A where row {k} of an Iin-inner "
                               f"grid stands at {want:g} A")

    table = np.array([values for _, values in rows])
    k = np.arange(points)
    return (k % GRID_POINTS) * IIN_STEP, (k // GRID_POINTS) * IO_STEP, table[:, 1], table[:, 3::2]


def bilinear_fit(iin, io, iout):
    """Coefficients c0..c3 of the least-squares fit iout = c0 + c1 iin + c2 io + c3 iin io, and its
    residuals at the points given."""
    iin, io, iout = (np.asarray(v, dtype=float) for v in (iin, io, iout))
    if not (iin.ndim == 1 and iin.shape == io.shape == iout.shape):
        raise MeasureError(f"{iin.size} Iin, {io.size} Io and {iout.size} output points do not pair up")
    if not (np.all(np.isfinite(iin)) and np.all(np.isfinite(io)) and np.all(np.isfinite(iout))):
        raise MeasureError("the grid holds a value that is not finite")
    basis = np.column_stack([np.ones_like(iin), iin, io, iin * io])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, iout, rcond=None)
    if rank < 4:
        raise MeasureError(f"the grid's {iin.size} points do not fix a bilinear fit")
    return coefficients, iout - basis @ coefficients


def dcgrid_figures(iin, io, iout, pins) -> dict:
    """The dc grid's figures: the bilinear fit's worst residual and zero terms in % of full scale, its
    gains, and the highest pin voltage. Currents in A, voltages in V."""
    (c0, c1, c2, c3), residuals = bilinear_fit(np.asarray(iin) * 1e6, np.asarray(io) * 1e6,
                                               np.asarray(iout) * 1e6)
    pins = np.asarray(pins, dtype=float)
    if not pins.size or not np.all(np.isfinite(pins)):
        raise MeasureError("the grid's pin voltages are missing or not finite")
    return {"fit_dev_pct": float(np.max(np.abs(residuals))) / FULL_SCALE_UA * 100,
            "k_ioiin": float(c3),
            "k_iin": float(c1),
            "k_zero_pct": max(abs(c0), abs(c2) * IO_TOP_UA) / FULL_SCALE_UA * 100,
            "vpin_max": float(np.max(pins))}


def dcgrid(path) -> dict:
    return dcgrid_figures(*read_grid(path))


def bench_file(args, name: str) -> Path:
    """The file named, else NAME in $SIGNOFF_DIR, else in the current folder."""
    if args:
        return Path(args[0])
    return Path(os.environ.get("SIGNOFF_DIR") or ".") / name


# post script modes: (file the bench writes, figures of that file)
MODES = {"dcgrid": ("dcgrid.txt", dcgrid),
         "ac": ("ac.txt", lambda path: {"bw_khz": bandwidth(path) / 1e3})}


def main(argv) -> int:
    mode = MODES.get(argv[0]) if argv else None
    if mode and len(argv) > 2:
        print(f"measure: FAIL: {argv[0]} takes at most one file", file=sys.stderr)
        return 2
    if not mode and len(argv) != 1:
        print("measure: FAIL: give exactly one response file, or dcgrid [FILE] or ac [FILE]", file=sys.stderr)
        return 2
    try:
        if mode:
            name, figures_of = mode
            figures = figures_of(bench_file(argv[1:], name))
        else:
            figures = {"bw_khz": bandwidth(argv[0]) / 1e3}
    except MeasureError as error:
        print(f"measure: FAIL: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
