"""The pending list, signoff/pending: the single list of what is unmet or not built yet.

A miss of one of the project's own checks that the design cannot meet yet stands there as a row
`miss:NAME reason`. The check still runs and prints it; it fails on every miss that has no row.
"""
import re
from pathlib import Path

from . import sizing

PENDING = sizing.ROOT / "signoff" / "pending"
KEY = re.compile(r"[A-Za-z0-9_.*/:-]+")


class PendingError(ValueError):
    """The pending list is missing or cannot be read."""


def rows(path: Path = PENDING) -> dict:
    """{key: reason} of every row; blank lines and comments are skipped, anything else fails."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"no pending list {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path} cannot be read: {error}") from None
    out = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not KEY.fullmatch(key) or not reason.strip():
            raise PendingError(f"{path}:{number} is not a key and its reason: {line.strip()[:80]!r}")
        if key in out:
            raise PendingError(f"{path}:{number} gives {key} twice")
        out[key] = reason.strip()
    return out


def listed(name: str, path: Path = PENDING):
    """The reason of the row miss:NAME, or None. The locked row miss:* names no miss."""
    if not KEY.fullmatch(name) or "*" in name:
        raise PendingError(f"{name!r} is no miss name")
    return rows(path).get(f"miss:{name}")
