"""PIE records of the reader-to-tag link (pulse-interval encoding, EPC UHF Gen2 / ISO/IEC 18000-63).

A symbol is a high followed by a low of width PW; data-0 lasts Tari, data-1 a longer time, and
the tag tells them apart by the pivot RTcal/2. A frame opens with a delimiter (a 12.5 us low),
then data-0, RTcal and, where the tag is to answer, TRcal. The record is the carrier's envelope
m(t) on a scale where the unmodulated carrier is 1 and a low is 1 - depth; the benches multiply
the 860 MHz carrier by it. Edges are linear ramps whose 10-90% time is `edge`.

The legal ranges below are those of the standard's interrogator-to-tag parameters; a record
outside them is refused with ValueError.
"""
from __future__ import annotations

import dataclasses
import sys

DELIMITER_US = 12.5


@dataclasses.dataclass(frozen=True)
class Pie:
    """Link timing, all times in microseconds."""

    tari: float = 6.25
    depth: float = 0.8
    pw: float = 2.0
    edge: float = 0.5  # 10-90% rise and fall time of the envelope
    data1: float = 1.75  # data-1 length in Tari
    rtcal: float = 2.75  # RTcal in Tari (data-0 + data-1)
    trcal: float = 0.0  # TRcal in RTcal (0: no TRcal)

    def __post_init__(self):
        def need(ok, what):
            if not ok:
                raise ValueError(f"illegal PIE record: {what}")

        need(6.25 <= self.tari <= 25.0, f"Tari {self.tari} us is outside 6.25 to 25 us")
        need(0.8 <= self.depth <= 1.0, f"depth {self.depth} is outside 0.8 to 1.0 (80 to 100%)")
        low = max(0.265 * self.tari, 2.0)
        need(low - 1e-9 <= self.pw <= 0.525 * self.tari + 1e-9,
             f"PW {self.pw} us is outside max(0.265 Tari, 2 us) = {low:g} to 0.525 Tari = {0.525 * self.tari:g} us")
        need(0 < self.edge <= 0.33 * self.tari, f"edge {self.edge} us is outside 0 to 0.33 Tari = {0.33 * self.tari:g} us")
        need(self.edge / 0.8 < self.pw,
             f"edge {self.edge} us (0-100% {self.edge / 0.8:g} us) is not shorter than PW {self.pw} us: the low never "
             "reaches its level")
        need(1.5 <= self.data1 <= 2.0, f"data-1 of {self.data1} Tari is outside 1.5 to 2.0 Tari")
        need(abs(self.rtcal - (1.0 + self.data1)) < 1e-9,
             f"RTcal of {self.rtcal} Tari is not data-0 + data-1 = {1.0 + self.data1} Tari")
        need(2.5 <= self.rtcal <= 3.0, f"RTcal of {self.rtcal} Tari is outside 2.5 to 3.0 Tari")
        need(self.trcal == 0.0 or 1.1 <= self.trcal <= 3.0, f"TRcal of {self.trcal} RTcal is outside 1.1 to 3.0 RTcal")

    @property
    def full_edge(self):
        """0-100% time of a linear edge whose 10-90% time is `edge`."""
        return self.edge / 0.8

    @property
    def low_level(self):
        return 1.0 - self.depth

    def length(self, name):
        """Length of a symbol in us; a data symbol is '0' or '1'."""
        lengths = {"data-0": self.tari, "RTcal": self.rtcal * self.tari, "TRcal": self.trcal * self.rtcal * self.tari,
                   "0": self.tari, "1": self.data1 * self.tari}
        if name not in lengths or (name == "TRcal" and not self.trcal):
            raise ValueError(f"no PIE symbol {name!r}")
        return lengths[name]


@dataclasses.dataclass(frozen=True)
class Record:
    """A frame placed in time: the carrier comes on at `start` and runs `lead` us before the delimiter."""

    pie: Pie
    symbols: tuple  # ("delimiter", "data-0", "RTcal", ["TRcal"], "0" | "1", ...)
    start: float
    lead: float
    tail: float

    @property
    def lows(self):
        """Every low of the frame as (start, end) between the envelope's 50% points, in us."""
        t = self.start + self.lead
        found = [(t, t + DELIMITER_US)]
        t += DELIMITER_US
        for name in self.symbols[1:]:
            t += self.pie.length(name)
            found.append((t - self.pie.pw, t))
        return found

    @property
    def end(self):
        return self.lows[-1][1] + self.tail

    def envelope(self):
        """The envelope as PWL corners (time in us, level), from 0 to `end`."""
        half = self.pie.full_edge / 2
        low = self.pie.low_level
        points = [(0.0, 0.0), (self.start, 0.0), (self.start + 2 * half, 1.0)]
        for a, b in self.lows:
            points += [(a - half, 1.0), (a + half, low), (b - half, low), (b + half, 1.0)]
        points.append((self.end, 1.0))
        if any(b[0] <= a[0] for a, b in zip(points[1:], points[2:])):
            raise ValueError("illegal PIE record: its envelope's corners are not in time order")
        return points

    def pwl(self, node="mod"):
        """An ngspice voltage source that carries the envelope (times in seconds)."""
        pairs = " ".join(f"{t * 1e-6:.6e} {v:.4f}" for t, v in self.envelope())
        return f"vmod {node} 0 pwl({pairs})\n"


def frame(pie: Pie, bits: str, start: float, lead: float = 8.0, tail: float = 4.0) -> Record:
    """Delimiter, data-0, RTcal, TRcal if the link has one, then the data bits."""
    if not bits or set(bits) - {"0", "1"}:
        raise ValueError(f"illegal PIE record: data bits {bits!r} are not a string of 0 and 1")
    if start < 0 or lead < 1.5 * pie.full_edge or tail < pie.full_edge:
        raise ValueError("illegal PIE record: the carrier's rise must end before the delimiter's fall begins, and the "
                         "carrier must stay on for a whole edge after the frame")
    head = ("delimiter", "data-0", "RTcal") + (("TRcal",) if pie.trcal else ())
    return Record(pie, head + tuple(bits), start, lead, tail)


# The benches' records. The frame bench wakes with the carrier off (pd falls at 1 us), turns it
# on at 21 us and sends the delimiter 8 us later.
PD_FALL_US = 1.0
FRAME = frame(Pie(), "0110", start=21.0)
# The release bench (review R6): a frame already under way when pd falls inside the low of data-0
# (25.25 to 27.25 us); the count then ends near RTcal's low (42.44 to 44.44 us).
RELEASE = frame(Pie(), "000", start=0.5)


def main(argv):
    """python3 -m muster_edge.pie frame|release FILE: write a bench's envelope source."""
    records = {"frame": FRAME, "release": RELEASE}
    if len(argv) != 2 or argv[0] not in records:
        print(f"usage: python3 -m muster_edge.pie {{{'|'.join(records)}}} FILE", file=sys.stderr)
        return 2
    record = records[argv[0]]
    with open(argv[1], "w") as out:
        out.write(f"* Generated by muster_edge/pie.py ({argv[0]}): PIE envelope, {' '.join(record.symbols)}\n")
        out.write(record.pwl())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
