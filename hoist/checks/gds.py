"""GDS reading for the own checks"""

import os

import klayout.db as kdb

GDS_HEADER = b"\x00\x06\x00\x02"  # every GDS file opens with this record


def load(path):
    """Return (layout, top cell); raise ValueError with a message for the file."""
    if not os.path.isfile(path):
        raise ValueError("no such file")
    try:
        with open(path, "rb") as f:
            if f.read(4) != GDS_HEADER:
                raise ValueError("not a GDS file (no GDS HEADER record at the start)")
        layout = kdb.Layout()
        layout.read(path)
    except (OSError, RuntimeError) as err:
        raise ValueError(f"cannot read as GDS: {err}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise ValueError(f"expected exactly one top cell, found {len(tops)} ({names})")
    return layout, tops[0]
