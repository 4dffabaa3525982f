"""Small edits of a laygo2 Design that laygo2 itself lacks (it can add, not remove)."""
from __future__ import annotations

import laygo2.object as lo

_TABLES = ("rects", "paths", "pins", "texts", "instances", "virtual_instances")


def drop(dsn: lo.Design, obj) -> None:
    """Remove obj (or each object of a list, e.g. a route with its vias) from the design."""
    if isinstance(obj, (list, tuple)):
        for o in obj:
            drop(dsn, o)
        return
    names = [k for k, v in dsn.elements.items() if v is obj]
    if not names:
        raise KeyError(f"{getattr(obj, 'name', obj)!r} is not in design {dsn.name}")
    for k in names:
        del dsn.elements[k]
        for t in _TABLES:
            getattr(dsn, t).pop(k, None)
