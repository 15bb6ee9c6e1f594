"""The sizing record (design/qsmult.sizing.toml): reading and checking it."""
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "design" / "qsmult.sizing.toml"


class SizingError(ValueError):
    """The sizing record is missing, garbled or inconsistent."""


def load(path=RECORD) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing record missing: {path}")
    try:
        rec = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise SizingError(f"sizing record {path} cannot be read: {e}") from None
    for name in ("qsq_pair", "pmirror"):
        if name not in rec:
            raise SizingError(f"sizing record {path} has no [{name}]")
        check_group(name, rec[name])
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


def nm(um: float) -> int:
    """um to nm on the 5 nm grid; a size off the grid is refused, not rounded."""
    v = round(um * 1000)
    if abs(v - um * 1000) > 1e-6 or v % 5:
        raise SizingError(f"{um} um is not on the 5 nm grid")
    return v
