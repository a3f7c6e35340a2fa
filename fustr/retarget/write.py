"""write: the retargeter's cell -> a Magic .mag (types, labels with their
ports, properties, mask hints and the cell boundary as FIXED_BBOX).  The
non-mask paint the reader kept (CellGeom.nonmask, e.g. comment) is written
back under its type."""
from __future__ import annotations

import copy
import time

from .. import magio
from .model import CellGeom


def write(c: CellGeom, path):
    # the source's timestamp (deterministic); a source without one gets the
    # time of writing: Magic warns on load of a cell with a zero timestamp
    ts = c.timestamp if str(c.timestamp).isdigit() and int(c.timestamp) > 0 else str(int(time.time()))
    m = magio.Mag(str(path), tech=c.tech, magscale=c.magscale, timestamp=ts)
    for sh in list(c.shapes) + list(c.nonmask):
        m.rects.setdefault(sh.t, []).append(tuple(sh.b))
    for lb in c.labels:
        l2 = copy.copy(lb)
        l2.rect = tuple(lb.rect)
        m.labels.append(l2)
    m.props = [(k, v) for k, v in c.props]
    for k, rs in c.hints.items():
        m.props.append((f"MASKHINTS_{k}", " ".join(str(v) for r in rs for v in r)))
    m.props.append(("FIXED_BBOX", f"0 0 {c.W} {c.H}"))
    magio.write(m, path)
