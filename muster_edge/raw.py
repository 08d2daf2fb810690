"""ngspice raw files, read through spicelib.

A missing file, a file cut short (fewer points than its header promises) or a missing vector is
an error: a figure is never measured from part of a run.
"""
from __future__ import annotations

import os

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException

from . import MeasureError


class Run:
    """The vectors of one transient run, by lower-case name: 'time', 'v(data)', 'i(vdd)'."""

    def __init__(self, path):
        self.path = str(path)
        if not os.path.isfile(self.path):
            raise MeasureError(f"{self.path}: no raw file (the run wrote none)")
        try:
            raw = RawRead(self.path, dialect="ngspice", verbose=False)
            names = raw.get_trace_names()
            self.vectors = {name.lower(): np.asarray(raw.get_trace(name).get_wave(), dtype=float) for name in names}
            promised = int(raw.get_raw_property()["No. Points"])
        except (SpiceReadException, KeyError, ValueError, IndexError, OSError) as error:
            raise MeasureError(f"{self.path}: unreadable or cut raw file ({error})") from error
        if "time" not in self.vectors:
            raise MeasureError(f"{self.path}: not a transient run (no time vector)")
        for name, wave in self.vectors.items():
            if len(wave) != promised or not np.all(np.isfinite(wave)):
                raise MeasureError(f"{self.path}: vector {name} has {len(wave)} finite points, the header promises {promised}")
        self.time = np.abs(self.vectors["time"])
        if promised < 2 or np.any(np.diff(self.time) < 0):
            raise MeasureError(f"{self.path}: the time axis is too short or not increasing")

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors and key.startswith("i(") and key[2:-1] + "#branch" in self.vectors:
            key = key[2:-1] + "#branch"
        if key not in self.vectors:
            raise MeasureError(f"{self.path}: no vector {name} (has {', '.join(sorted(self.vectors))})")
        return self.vectors[key]

    @property
    def end(self):
        return float(self.time[-1])
