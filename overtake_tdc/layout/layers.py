"""GDS layer numbers of SG13G2 under the names laygo2 designs use: [layer, purpose].

Source: the kit DRC deck's layer table, libs.tech/klayout/tech/drc/rule_decks/layers_def.drc
(e.g. ``metal1_drw = get_polygons(8, 0)``, ``metal1_text = labels(8, 25)``). The LVS deck
attaches net names from the ``text`` purpose (rule_decks/general_connections.lvs:
``connect(metal1_con, metal1_text)``), so pins are written as a ``pin`` shape and a label
on ``text``.
"""
from __future__ import annotations

DRAWING, PIN, TEXT = 0, 2, 25

# name -> GDS layer number (layers_def.drc)
_NUMBERS = {
    "Activ": 1,
    "GatPoly": 5,
    "Cont": 6,
    "nSD": 7,
    "Metal1": 8,
    "Metal2": 10,
    "pSD": 14,
    "Via1": 19,
    "Via2": 29,
    "Metal3": 30,
    "NWell": 31,
    "Via3": 49,
    "Metal4": 50,
    "Via4": 66,
    "Metal5": 67,
    "TopVia1": 125,
    "TopMetal1": 126,
    "TEXT": 63,
    "prBoundary": 189,
}
_PURPOSES = {"drawing": DRAWING, "pin": PIN, "text": TEXT}

# Layers that carry nets and so may carry pins (their text purpose is read by LVS).
ROUTING = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


class LayerError(KeyError):
    pass


def gds(layer) -> tuple[int, int]:
    """(layer, datatype) of a laygo2 layer pair such as ['Metal1', 'drawing']."""
    name, purpose = (str(x) for x in layer)
    try:
        return _NUMBERS[name], _PURPOSES[purpose]
    except KeyError:
        raise LayerError(
            f"layer {name}/{purpose} is not in overtake_tdc/layout/layers.py: add it from "
            f"the kit's layers_def.drc"
        ) from None


def text_of(layer) -> tuple[int, int]:
    """Where the label of a pin on this layer goes (same layer, text purpose)."""
    name = str(layer[0])
    if name not in ROUTING:
        raise LayerError(f"pins are only supported on {ROUTING}, not on {name}")
    return _NUMBERS[name], TEXT
