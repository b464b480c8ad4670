"""ngspice raw files, read with spicelib."""

from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(RuntimeError):
    """A raw file that is missing, cut short or lacks a trace."""


def resolve(name, available):
    """The stored name of a trace. A net inside an extracted cell is flat, so its hierarchical
    name (v(xchannel.xdac.on0)) is stored with the path inside that cell joined by underscores
    (v(xchannel.xdac_on0)). The exact name is tried first, then one more underscore at a time."""
    name = name.lower()
    if name in available:
        return available[name]
    head, _, tail = name.partition("(")
    parts = tail.rstrip(")").split(".")
    for joined in range(2, len(parts) + 1):
        candidate = f"{head}({'.'.join(parts[:len(parts) - joined] + ['_'.join(parts[len(parts) - joined:])])})"
        if candidate in available:
            return available[candidate]
    return None


def existing(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise RawError(f"{path}: no raw file")
    return path


def load(path, names):
    """Return the named traces of a raw file as float arrays, time (or the sweep) first."""
    path = existing(path)
    try:
        # every trace in one pass: left to read each trace on demand, spicelib reads the whole
        # file again for each one, which took 65 MB and 60 ms a trace from the stress runs
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
        available = {name.lower(): name for name in raw.get_trace_names()}
        axis = raw.get_trace_names()[0]
        traces = {"axis": np.abs(np.real(raw.get_trace(axis).get_wave()))}
        for name in names:
            stored = resolve(name, available)
            if stored is None:
                raise RawError(f"{path}: no trace {name}")
            traces[name] = np.real(raw.get_trace(stored).get_wave())
    except RawError:
        raise
    except Exception as error:
        raise RawError(f"{path}: {error}") from error

    points = len(traces["axis"])
    if points < 2:
        raise RawError(f"{path}: {points} points")
    if np.any(np.diff(traces["axis"]) < 0):
        raise RawError(f"{path}: axis is not monotonic")
    return traces


def names(path):
    """Names of the traces in a raw file, read from its header alone."""
    path = existing(path)
    try:
        found = list(RawRead(str(path), traces_to_read=None, dialect="ngspice", verbose=False).get_trace_names())
    except Exception as error:
        raise RawError(f"{path}: {error}") from error
    if len(found) < 2:
        raise RawError(f"{path}: {len(found)} traces")
    return found
