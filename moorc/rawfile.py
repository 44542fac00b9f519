"""Reading ngspice raw files."""

from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException


class RawFileError(Exception):
    """A raw file that is missing, cut short or lacks a trace."""


def read(path, names):
    """The time axis and the named traces of a transient raw file, as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no raw file")
    try:
        raw = RawRead(str(path), verbose=False)
        known = {name.lower(): name for name in raw.get_trace_names()}
        missing = [name for name in names if name.lower() not in known]
        if missing:
            raise RawFileError(f"{path}: no trace {', '.join(missing)}")
        points = int(raw.get_raw_property()["No. Points"])
        time = np.abs(np.real(raw.get_trace(known["time"]).get_wave()))
        traces = {name: np.real(raw.get_trace(known[name.lower()]).get_wave()).astype(float) for name in names}
    except (SpiceReadException, RuntimeError, ValueError, KeyError) as error:
        raise RawFileError(f"{path}: unreadable raw file ({error})") from None
    if points < 2 or len(time) != points or any(len(trace) != points for trace in traces.values()):
        raise RawFileError(f"{path}: holds {len(time)} of its {points} points")
    if np.any(np.diff(time) < 0):
        raise RawFileError(f"{path}: time runs backwards")
    return time, traces
