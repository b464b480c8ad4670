"""ngspice raw files, read with spicelib."""

from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(RuntimeError):
    """A raw file that is missing, cut short or lacks a trace."""


def load(path, names):
    """Return the named traces of a raw file as float arrays, time (or the sweep) first."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise RawError(f"{path}: no raw file")
    try:
        # every trace in one pass: left to read each trace on demand, spicelib reads the whole
        # file again for each one, which took 65 MB and 60 ms a trace from the stress runs
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
        available = {name.lower(): name for name in raw.get_trace_names()}
        axis = raw.get_trace_names()[0]
        traces = {"axis": np.abs(np.real(raw.get_trace(axis).get_wave()))}
        for name in names:
            if name.lower() not in available:
                raise RawError(f"{path}: no trace {name}")
            traces[name] = np.real(raw.get_trace(available[name.lower()]).get_wave())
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
