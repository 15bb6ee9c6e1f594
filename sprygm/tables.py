"""Device tables: files, interpolation over (L, VGS, VDS, VSB) and gm/ID-indexed lookups.

Biases are magnitudes (a pfet's VSG, VSD and VBS), currents per finger of the table's width. There is
a table per device, corner and finger width, and only the listed widths are tabled.
"""
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "tables"

# The kit bins both devices in finger width at 0.42, 0.55, 1, 3, 5 and 7 um, and ID is not
# proportional to W from one bin to the next, so a table holds one finger width and a lookup is
# never scaled to another. One width per bin that the design uses.
WIDTHS_UM = {"nfet": (2.0, 4.0, 6.0, 10.0), "pfet": (0.5, 1.5, 6.0, 10.0)}

# tt, ss and ff at three temperatures, and sf and fs at both ends for the headroom checks
CORNERS = (("tt", -40), ("tt", 27), ("tt", 85), ("ss", -40), ("ss", 27), ("ss", 85),
           ("ff", -40), ("ff", 27), ("ff", 85), ("sf", -40), ("sf", 85), ("fs", -40), ("fs", 85))

AXES = ("l_um", "vgs", "vds", "vsb")
UNITS = {"l_um": "um", "vgs": "V", "vds": "V", "vsb": "V"}
QUANTITIES = {"id": "A", "gm": "S", "gds": "S", "gmbs": "S", "vth": "V", "vdsat": "V", "cgg": "F"}
DERIVED = {"gm_id": "1/V", "id_w": "A/um", "gm_gds": "1", "ft": "Hz"}

# interpolated as logarithms, since they span decades
LOG = ("id", "gm", "gds", "cgg")

# a gm/ID lookup uses the part of a VGS sweep above this current density
ID_W_FLOOR = 1e-9          # A/um
VGS_STEP = 0.0025          # V, the gm/ID lookup's own sweep
FORMAT = 2


class TableError(ValueError):
    """A table is missing, garbled, or asked for a point outside its box."""


class Table:
    def __init__(self, kind, process, temp, width_um, axes, data, header):
        self.kind, self.process, self.temp = kind, process, int(temp)
        self.width_um = float(width_um)
        if not (np.isfinite(self.width_um) and self.width_um > 0):
            raise TableError(f"{kind}_{process}_{temp}: finger width {width_um!r} is not a width")
        self.header = header
        if tuple(axes) != AXES:
            raise TableError(f"{self.name}: axes {tuple(axes)} are not {AXES}")
        self.axes = {a: np.asarray(axes[a], dtype=float) for a in AXES}
        for a, v in self.axes.items():
            if v.ndim != 1 or len(v) < 2 or np.any(np.diff(v) <= 0):
                raise TableError(f"{self.name}: axis {a} must rise strictly with 2 or more points")
        if self.axes["l_um"][0] <= 0:
            raise TableError(f"{self.name}: lengths must be positive")
        shape = tuple(len(self.axes[a]) for a in AXES)
        if set(data) != set(QUANTITIES):
            raise TableError(f"{self.name}: quantities {sorted(data)} are not {sorted(QUANTITIES)}")
        self.data = {}
        for q in QUANTITIES:
            v = np.asarray(data[q], dtype=float)
            if v.shape != shape:
                raise TableError(f"{self.name}: {q} has shape {v.shape}, the axes give {shape}")
            if not np.all(np.isfinite(v)):
                raise TableError(f"{self.name}: {q} holds values that are not finite")
            if q in LOG and np.any(v <= 0):
                raise TableError(f"{self.name}: {q} must be positive everywhere to be interpolated as a logarithm")
            self.data[q] = v
        self._interpolators = {}

    @property
    def name(self):
        return file_stem(self.kind, self.process, self.temp, self.width_um)

    # files

    def save(self, folder) -> Path:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}.npz"
        arrays = {f"axis_{a}": self.axes[a] for a in AXES}
        arrays.update({f"q_{q}": self.data[q].astype(np.float32) for q in QUANTITIES})
        np.savez_compressed(path, header=np.array(self.header), format=np.array(FORMAT),
                            kind=np.array(self.kind), process=np.array(self.process),
                            temp=np.array(self.temp), width_um=np.array(self.width_um), **arrays)
        return path

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"table missing: {path} (make tables writes it)")
        try:
            with np.load(path, allow_pickle=False) as f:
                if int(f["format"]) != FORMAT:
                    raise TableError(f"{path}: format {int(f['format'])}, this reader takes {FORMAT}")
                axes = {a: f[f"axis_{a}"] for a in AXES}
                data = {q: f[f"q_{q}"] for q in QUANTITIES}
                return cls(str(f["kind"]), str(f["process"]), int(f["temp"]), float(f["width_um"]),
                           axes, data, str(f["header"]))
        except TableError:
            raise
        except Exception as error:
            raise TableError(f"{path} cannot be read as a table: {type(error).__name__}: {error}") from None

    # lookups

    def check_box(self, point: dict):
        for a in AXES:
            v = np.asarray(point[a], dtype=float)
            lo, hi = self.axes[a][0], self.axes[a][-1]
            if np.any(~np.isfinite(v)):
                raise TableError(f"{self.name}: {a} is not a number")
            bad = (v < lo - 1e-9) | (v > hi + 1e-9)
            if np.any(bad):
                first = np.atleast_1d(v)[np.atleast_1d(bad)][0]
                raise TableError(f"{self.name}: {a} = {first:g} {UNITS[a]} lies outside the table's "
                                 f"{lo:g} .. {hi:g} {UNITS[a]}")

    def _interpolator(self, q):
        if q not in self._interpolators:
            grid = (np.log(self.axes["l_um"]), self.axes["vgs"], self.axes["vds"], self.axes["vsb"])
            values = np.log(self.data[q]) if q in LOG else self.data[q]
            self._interpolators[q] = RegularGridInterpolator(grid, values, method="linear", bounds_error=True)
        return self._interpolators[q]

    def _raw(self, q, point):
        l_um, vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(point[a], dtype=float) for a in AXES))
        lo, hi = self.axes["l_um"][0], self.axes["l_um"][-1]
        query = np.stack([np.log(np.clip(l_um, lo, hi)),
                          np.clip(vgs, *self.axes["vgs"][[0, -1]]),
                          np.clip(vds, *self.axes["vds"][[0, -1]]),
                          np.clip(vsb, *self.axes["vsb"][[0, -1]])], axis=-1)
        # clipping only absorbs rounding, since check_box has refused anything further out
        v = self._interpolator(q)(query.reshape(-1, 4)).reshape(l_um.shape)
        return np.exp(v) if q in LOG else v

    def lookup(self, quantity, l_um, vgs, vds, vsb):
        """`quantity` (a saved one or gm_id, id_w, gm_gds, ft) at the bias point(s), never clamped."""
        point = {"l_um": l_um, "vgs": vgs, "vds": vds, "vsb": vsb}
        self.check_box(point)
        if quantity in QUANTITIES:
            return self._raw(quantity, point)
        if quantity == "gm_id":
            return self._raw("gm", point) / self._raw("id", point)
        if quantity == "id_w":
            return self._raw("id", point) / self.width_um
        if quantity == "gm_gds":
            return self._raw("gm", point) / self._raw("gds", point)
        if quantity == "ft":
            return self._raw("gm", point) / (2 * np.pi * self._raw("cgg", point))
        raise TableError(f"unknown quantity {quantity!r}: {sorted(QUANTITIES) + sorted(DERIVED)}")

    def by_gm_id(self, gm_id, l_um, vds, vsb) -> dict:
        """ID/W, VGS and Vdsat where gm/ID equals `gm_id` at (L, VDS, VSB), on the strong-inversion side.

        The highest VGS (with ID/W above ID_W_FLOOR) at which gm/ID falls through `gm_id` is taken, so
        a bump of gm/ID in moderate inversion (the pfet's, near VSG = 0.9 V) does not stop a lookup;
        a gm/ID that the sweep never crosses is refused.
        """
        vgs = np.arange(0, round(self.axes["vgs"][-1] / VGS_STEP) + 1) * VGS_STEP
        point = {"l_um": l_um, "vgs": vgs, "vds": vds, "vsb": vsb}
        self.check_box(point)
        ids = self._raw("id", point)
        ratio = self._raw("gm", point) / ids
        usable = ids / self.width_um >= ID_W_FLOOR
        if not usable.any():
            raise TableError(f"{self.name}: no bias at L = {l_um} um carries {ID_W_FLOOR:g} A/um")
        above = np.flatnonzero(usable & (ratio >= gm_id))
        if not len(above) or above[-1] == len(vgs) - 1:
            low = ratio[-1]
            high = ratio[usable].max()
            raise TableError(f"{self.name}: gm/ID = {gm_id:g} /V lies outside {low:.3g} .. {high:.3g} /V "
                             f"at L = {l_um} um, VDS = {vds} V, VSB = {vsb} V")
        j = above[-1]
        v = float(vgs[j] + (ratio[j] - gm_id) / (ratio[j] - ratio[j + 1]) * VGS_STEP)
        at = {"l_um": l_um, "vgs": v, "vds": vds, "vsb": vsb}
        return {"vgs": v,
                "id_w": float(self._raw("id", at)) / self.width_um,
                "vdsat": float(self._raw("vdsat", at))}


def file_stem(kind, process, temp, width_um) -> str:
    return f"{kind}_{process}_{int(temp)}_w{float(width_um):g}"


def widths(kind) -> tuple:
    if kind not in WIDTHS_UM:
        raise TableError(f"no tables of device kind {kind!r}: {sorted(WIDTHS_UM)}")
    return WIDTHS_UM[kind]


def check_width(kind, width_um) -> float:
    """`width_um` as a tabled finger width of `kind`; any other width is refused, never scaled."""
    listed = widths(kind)
    try:
        w = float(width_um)
    except (TypeError, ValueError):
        raise TableError(f"{kind}: finger width {width_um!r} is not a number") from None
    for tabled in listed:
        if abs(w - tabled) < 1e-6:
            return tabled
    raise TableError(f"{kind}: W = {w:g} um is not a tabled finger width "
                     f"({', '.join(f'{v:g}' for v in listed)} um)")


def load(kind, process, temp, width_um, folder=FOLDER) -> Table:
    width = check_width(kind, width_um)
    path = Path(folder) / f"{file_stem(kind, process, temp, width)}.npz"
    t = Table.load(path)
    if (t.kind, t.process, t.temp) != (kind, process, int(temp)) or abs(t.width_um - width) > 1e-6:
        raise TableError(f"{path} holds {t.name}")
    return t
