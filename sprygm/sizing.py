"""The sizing record (design/qsmult.sizing.toml): reading and checking it."""
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "design" / "qsmult.sizing.toml"
# drawn groups whose devices each have their own nets (check_loop): the squarers' loops with their
# read-out copies, the squarers' bias, the m sum's read-out mirror and the output mirror's regulator
LOOP_GROUPS = ("qsq_loop", "qsq_bias", "qsq_read", "qsq_reg")


class SizingError(ValueError):
    """The sizing record is missing, garbled or inconsistent."""


def read(path: Path) -> dict:
    if not path.is_file():
        raise SizingError(f"sizing record missing: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise SizingError(f"sizing record {path} cannot be read: {e}") from None


def merge(into: dict, part: dict, where: str):
    """Tables of a generated part join the record's; a key set in both is refused."""
    for key, value in part.items():
        if key not in into:
            into[key] = value
        elif isinstance(into[key], dict) and isinstance(value, dict):
            merge(into[key], value, f"{where}.{key}")
        else:
            raise SizingError(f"sizing record sets {where}.{key} twice")


def load(path=RECORD) -> dict:
    """The record, with the generated parts it names in `parts` (files beside it) merged in."""
    path = Path(path)
    rec = read(path)
    for name in rec.pop("parts", []):
        merge(rec, read(path.parent / name), path.stem)
    for name, check in (("qsq_pair", check_group), ("pmirror", check_group),
                        *((g, check_loop) for g in LOOP_GROUPS)):
        if name not in rec:
            raise SizingError(f"sizing record {path} has no [{name}]")
        check(name, rec[name])
    return rec


def check_group(name: str, g: dict):
    for key in ("kind", "w_finger_um", "l_um", "fingers", "pattern"):
        if key not in g:
            raise SizingError(f"[{name}] lacks {key}")
    pattern = g["pattern"]
    if pattern[0] != "D" or pattern[-1] != "D":
        raise SizingError(f"[{name}] pattern {pattern!r} must end in dummies")
    devices = sorted(set(pattern) - {"D"})
    for d in devices:
        if pattern.count(d) != g["fingers"] * (g.get("ratio", [1] * len(devices))[devices.index(d)]):
            raise SizingError(f"[{name}] pattern {pattern!r} gives device {d} {pattern.count(d)} fingers")
    return devices


def letters(g: dict) -> str:
    """Every finger's letter, row after row (a pattern is one row or a list of rows)."""
    return "".join(g["pattern"]) if isinstance(g["pattern"], list) else g["pattern"]


LOOP_KEYS = ("kind", "ports", "devices", "w_finger_um", "l_um", "segments", "pattern")


def check_loop(name: str, g: dict):
    """A group of devices that each have their own drain, gate and source nets, drawn in rows. Each
    device is `units` units in parallel (one unless set) and each unit `segments` fingers in series."""
    for key in LOOP_KEYS:
        if key not in g:
            raise SizingError(f"[{name}] lacks {key}")
    for key in g:
        if key not in LOOP_KEYS:
            raise SizingError(f"[{name}] has an unknown key {key}")
    if g["kind"] not in ("nfet", "pfet"):
        raise SizingError(f"[{name}] kind {g['kind']!r} is neither nfet nor pfet")
    for key in ("w_finger_um", "l_um"):
        if not _size(g[key]):
            raise SizingError(f"[{name}] {key} = {g[key]!r} is no size")
        nm(g[key])
    if not _count(g["segments"]):
        raise SizingError(f"[{name}] segments = {g['segments']!r} is no count")
    seen = _devices(name, g)
    _rows(name, g, {k: n * g["segments"] for k, n in seen.items()})
    return sorted(seen)


def units(dev: dict) -> int:
    return dev.get("units", 1)


def _size(v) -> bool:
    return not isinstance(v, bool) and isinstance(v, (int, float)) and v > 0


def _count(v) -> bool:
    return not isinstance(v, bool) and isinstance(v, int) and v >= 1


def _devices(name: str, g: dict) -> dict:
    """{letter: unit count} of a group's devices, in the record's order; the ports are their nets."""
    devices = g["devices"]
    if not isinstance(devices, list) or not devices:
        raise SizingError(f"[{name}] devices must be a list of tables")
    seen, names, nets = {}, set(), set()
    for i, dev in enumerate(devices):
        if not isinstance(dev, dict):
            raise SizingError(f"[{name}] device {i + 1} is not a table")
        for key in ("letter", "name", "d", "g", "s"):
            if not isinstance(dev.get(key), str) or not dev[key].strip():
                raise SizingError(f"[{name}] device {i + 1} lacks {key}")
        for key in dev:
            if key not in ("letter", "name", "d", "g", "s", "units"):
                raise SizingError(f"[{name}] device {dev['name']} has an unknown key {key}")
        if not _count(units(dev)):
            raise SizingError(f"[{name}] device {dev['name']} units = {dev['units']!r} is no count")
        k = dev["letter"]
        if len(k) != 1 or k == "D" or not k.isalnum():
            raise SizingError(f"[{name}] device {dev['name']} has letter {k!r}: one letter, not D")
        if k in seen or dev["name"] in names:
            raise SizingError(f"[{name}] device {dev['name']} (letter {k}) is named twice")
        seen[k] = units(dev)
        names.add(dev["name"])
        nets |= {dev["d"], dev["g"], dev["s"]}
    ports = g["ports"]
    if not isinstance(ports, list) or not all(isinstance(p, str) for p in ports) or len(set(ports)) != len(ports):
        raise SizingError(f"[{name}] ports must be a list of distinct net names")
    nets.add("VSS" if g["kind"] == "nfet" else "VDD")
    if set(ports) != nets:
        raise SizingError(f"[{name}] ports {' '.join(ports)} are not the devices' nets {' '.join(sorted(nets))}")
    return seen


def _rows(name: str, g: dict, want: dict):
    """Rows of letters, each ending in dummies, giving each device letter exactly want[letter] fingers."""
    pattern = g["pattern"]
    if isinstance(pattern, str):
        pattern = [pattern]
    if not isinstance(pattern, list) or not pattern or not all(isinstance(r, str) and r for r in pattern):
        raise SizingError(f"[{name}] pattern must be a row of letters or a list of rows")
    for row in pattern:
        if row[0] != "D" or row[-1] != "D":
            raise SizingError(f"[{name}] pattern row {row!r} must end in dummies")
    text = "".join(pattern)
    stray = sorted(set(text) - set(want) - {"D"})
    if stray:
        raise SizingError(f"[{name}] pattern has letters of no device: {''.join(stray)}")
    for k, n in want.items():
        if text.count(k) != n:
            raise SizingError(f"[{name}] pattern {g['pattern']!r} gives device {k} {text.count(k)} fingers, "
                              f"not {n}")


def nm(um: float) -> int:
    """um to nm on the 5 nm grid; a size off the grid is refused, not rounded."""
    v = round(um * 1000)
    if abs(v - um * 1000) > 1e-6 or v % 5:
        raise SizingError(f"{um} um is not on the 5 nm grid")
    return v
