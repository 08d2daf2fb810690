"""muster-edge measurement: PIE records, raw-file reading and the bench posts.

Product code of the macro's benches: pie.py builds PIE records with known widths, raw.py reads
ngspice raw files, measure.py finds edges, widths, PIE symbols, trip points and window currents,
and post.py prints each bench's figures as 'name = number'.
"""


class MeasureError(Exception):
    """A figure that cannot be measured: a missing or cut file, a window past the run, a bad record."""
