"""Bandwidth of an ac sweep: the lowest frequency at which |H(f)/H(0)| leaves -3..+3 dB."""
import re
import sys
from pathlib import Path

import numpy as np

from .spice import NUMBER

EDGE = 3.0


class MeasureError(ValueError):
    """A response that cannot be read, or that gives no bandwidth."""


def read_response(path):
    """Frequencies (Hz) and complex values of a file of `wrdata FILE real(h) imag(h)` after ac."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no response file {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path} cannot be read: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise MeasureError(f"{path}:{number} is not four numbers: {line.strip()[:80]!r}")
        values = [float(field) for field in fields]
        if not all(np.isfinite(values)):
            raise MeasureError(f"{path}:{number} holds a value that is not finite: {line.strip()[:80]!r}")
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


def main(argv) -> int:
    if len(argv) != 1:
        print("measure: FAIL: give exactly one response file", file=sys.stderr)
        return 2
    try:
        value = bandwidth(argv[0])
    except MeasureError as error:
        print(f"measure: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"bw_khz = {value / 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
