"""Batch ngspice: decks in run folders of their own, one thread each, and strict reading of results."""
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import kit

# read from the run folder, hsa for the kit's combined models
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# a line of the log that voids the run
FAULT = re.compile(r"(^|\W)(error|fatal|abort(ed)?|singular matrix|timestep too small|"
                   r"no convergence|could not find|not converged|unknown)(\W|$)", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    """An ngspice run failed, or printed something that cannot be read."""


def lib_line(process: str) -> str:
    return f".lib {kit.model_lib()} {process}"


def run(deck: str, folder: Path, name: str = "deck") -> str:
    """Runs `deck` with ngspice -b in `folder` and returns its log; any failure raises SpiceError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        raise SpiceError(f"ngspice exited with {done.returncode} on {folder / name}.sp; see {name}.log")
    faults = [line.strip() for line in log.splitlines() if FAULT.search(line)]
    if faults:
        raise SpiceError(f"ngspice reported a fault in {folder / name}.sp: {faults[0]}")
    return log


def printed(log: str, names) -> dict:
    """{name: value} of lines 'name = value' in `log`; each name exactly once, each value a number."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(rf"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            name, text = match.groups()
            if name in found:
                raise SpiceError(f"{name} printed twice")
            if not re.fullmatch(NUMBER, text):
                raise SpiceError(f"{name} = {text!r} is not a number")
            found[name] = float(text)
    missing = [n for n in names if n not in found]
    if missing:
        raise SpiceError(f"not printed: {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    return found


def wrdata(path: Path, vectors: int, rows: int) -> np.ndarray:
    """Values of a wrdata file of `vectors` vectors over `rows` points, as an array (rows, vectors).

    wrdata writes the sweep beside each vector, so a line holds 2 x vectors numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != rows:
        raise SpiceError(f"{path} holds {len(lines)} points, not {rows}")
    out = np.empty((rows, vectors))
    for i, line in enumerate(lines):
        fields = line.split()
        if len(fields) != 2 * vectors or not all(re.fullmatch(NUMBER, f) for f in fields):
            raise SpiceError(f"{path}:{i + 1} cannot be read: {line[:80]!r}")
        out[i] = [float(f) for f in fields[1::2]]
    if not np.all(np.isfinite(out)):
        raise SpiceError(f"{path} holds a value that is not finite")
    return out


def _unwrapped(name: str) -> str:
    """A raw file's vector name less the i( ) or v( ) that ngspice puts around some names."""
    match = re.fullmatch(r"[iv]\((.*)\)", name)
    return match.group(1) if match else name


def raw(path: Path, names, points: int) -> np.ndarray:
    """Values of a binary raw file (`set filetype=binary`, `write FILE names`) of real vectors, as an
    array (points, names). The file's scale comes first and is left out; every name must follow in
    the order given, over exactly `points` points."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path} is not a binary raw file")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    listed = []
    for line in header:
        if line.startswith("\t"):
            parts = line.split()
            if len(parts) < 2 or not parts[0].isdigit() or int(parts[0]) != len(listed):
                raise SpiceError(f"{path}: variable line cannot be read: {line.strip()!r}")
            listed.append(parts[1])
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count, rows = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: no variable or point count in its header") from None
    if fields.get("Flags") != "real":
        raise SpiceError(f"{path}: flags {fields.get('Flags')!r}, only real vectors are read")
    if count != len(listed) or count != len(names) + 1:
        raise SpiceError(f"{path} holds {count} variables, not the scale and {len(names)}")
    for got, want in zip(listed[1:], names):
        if _unwrapped(got).lower() != _unwrapped(want).lower():
            raise SpiceError(f"{path}: vector {got!r} where {want!r} was written")
    if rows != points:
        raise SpiceError(f"{path} holds {rows} points, not {points}")
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * rows:
        raise SpiceError(f"{path}: {len(body)} bytes of values, {count} x {rows} need {8 * count * rows}")
    out = np.frombuffer(body, dtype="<f8").reshape(rows, count)[:, 1:]
    if not np.all(np.isfinite(out)):
        raise SpiceError(f"{path} holds a value that is not finite")
    return out


def run_all(jobs, workers: int):
    """Runs callables `jobs` {name: fn} on `workers` threads (each fn starts its own ngspice).

    Prints a line per finished job; returns {name: result}. The first failure is raised once all
    have ended, so that no run is left behind.
    """
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(fn): name for name, fn in jobs.items()}
        for k, future in enumerate(as_completed(futures), 1):
            name = futures[future]
            try:
                results[name] = future.result()
                print(f"[{k}/{len(jobs)}] {name}", flush=True)
            except Exception as error:
                failures.append((name, error))
                print(f"[{k}/{len(jobs)}] {name} FAILED: {error}", flush=True)
    if failures:
        name, error = failures[0]
        raise SpiceError(f"{len(failures)} of {len(jobs)} runs failed, first {name}: {error}")
    return results


def workers(requested=None) -> int:
    if requested:
        return int(requested)
    # the cores this process may use, which taskset and CI's limits narrow below os.cpu_count()
    return int(os.environ.get("SPRYGM_WORKERS", 0)) or len(os.sched_getaffinity(0))
