"""The SG13G2 layout rules the technology is built on, in nanometres.

Keys are the rule names of the kit's KLayout DRC deck. Sources, all under
``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/``:

* ``main``  = docs/main_rules.md (the main deck),
* ``extra`` = docs/extra_rules.md (the "extra" rules run with the full deck),
* ``deck``  = rule_decks/sg13g2_maximal.drc (rule text in the deck, not in either doc).

Every value equals the one in ``rule_decks/sg13g2_tech_default.json`` (the values the deck
runs with); tests/test_layout_rules.py checks each one against that file.
"""
from __future__ import annotations

RULES: dict[str, int] = {
    "grid": 5,  # manufacturing: grid 0.005 um, sg13g2_tech_default.json "grid"
    # Activ
    "Act.a": 150,  # main: Min. Activ width
    "Act.b": 210,  # main: Min. Activ space or notch
    # GatPoly
    "Gat.a": 130,  # main: Min. GatPoly width
    "Gat.b": 180,  # main: Min. GatPoly space or notch
    "Gat.c": 180,  # extra: Min. GatPoly extension over Activ (end cap)
    "Gat.d": 70,  # main: Min. GatPoly space to Activ
    # Cont
    "Cnt.a": 160,  # main: Min. and max. Cont width
    "Cnt.b": 180,  # main: Min. Cont space
    "Cnt.c": 70,  # main: Min. Activ enclosure of Cont
    "Cnt.d": 70,  # main: Min. GatPoly enclosure of Cont
    "Cnt.e": 140,  # main: Min. Cont on GatPoly space to Activ
    "Cnt.f": 110,  # extra: Min. Cont on Activ space to GatPoly
    "Cnt.g2": 90,  # main: Min. pSD overlap of Cont on pSD-Activ
    # NWell
    "NW.a": 620,  # extra: Min. NWell width
    "NW.c": 310,  # deck: Min. NWell enclosure of P+Activ not inside ThickGateOx
    "NW.d": 310,  # deck: Min. NWell space to external N+Activ not inside ThickGateOx
    "NW.e": 240,  # deck: Min. NWell enclosure of NWell tie (N+Activ) not inside ThickGateOx
    "NW.f": 240,  # extra: Min. NWell space to substrate tie in P+Activ not inside ThickGateOx
    # pSD
    "pSD.a": 310,  # extra: Min. pSD width
    "pSD.c1": 30,  # main: Min. pSD enclosure of P+Activ in PWell
    "pSD.d": 180,  # extra: Min. pSD space to unrelated N+Activ in PWell
    "pSD.d1": 30,  # extra: Min. pSD space to N+Activ in NWell
    "pSD.j": 300,  # extra: Min. pSD space to NFET gate not inside ThickGateOx
    # Metal1 / Via1
    "M1.a": 160,  # main: Min. Metal1 width
    "M1.b": 180,  # main: Min. Metal1 space or notch
    "M1.c1": 50,  # extra: Min. Metal1 endcap enclosure of Cont
    "V1.a": 190,  # main: Min. and max. Via1 width
    "V1.b": 220,  # main: Min. Via1 space
    "V1.c": 10,  # main: Min. Metal1 enclosure of Via1
    "V1.c1": 50,  # extra: Min. Metal1 endcap enclosure of Via1
    # Metal2 / Via2
    "M2.a": 200,  # main: Min. Metal2 width
    "M2.b": 210,  # main: Min. Metal2 space or notch
    "M2.c": 5,  # extra: Min. Metal2 enclosure of Via1
    "M2.c1": 50,  # extra: Min. Metal2 endcap enclosure of Via1
    "V2.a": 190,  # main: Min. and max. Via2 width
    "V2.b": 220,  # main: Min. Via2 space
    "V2.c": 5,  # main: Min. Metal2 enclosure of Via2
    "V2.c1": 50,  # extra: Min. Metal2 endcap enclosure of Via2
    # Metal3
    "M3.a": 200,  # main: Min. Metal3 width
    "M3.b": 210,  # main: Min. Metal3 space or notch
    "M3.c": 5,  # extra: Min. Metal3 enclosure of Via2
    "M3.c1": 50,  # extra: Min. Metal3 endcap enclosure of Via2
    # TopVia1 / TopMetal1 (the supply buses over a block, overtake_tdc/layout/power.py)
    "TV1.a": 420,  # main: Min. and max. TopVia1 width
    "TV1.b": 420,  # main: Min. TopVia1 space
    "TV1.c": 100,  # main: Min. Metal5 enclosure of TopVia1
    "TV1.d": 420,  # main: Min. TopMetal1 enclosure of TopVia1
    "TM1.a": 1640,  # main: Min. TopMetal1 width
    "TM1.b": 1640,  # main: Min. TopMetal1 space or notch
}

# Minimum areas in nm^2 (the deck states them in um^2).
AREAS: dict[str, int] = {
    "M1.d": 90_000,  # extra: Min. Metal1 area 0.09 um2
    "M2.d": 144_000,  # extra: Min. Metal2 area 0.144 um2
    "M3.d": 144_000,  # extra: Min. Metal3 area 0.144 um2
    "pSD.k": 250_000,  # extra: Min. pSD area 0.25 um2
}


def rule(name: str) -> int:
    """One rule value in nm (KeyError names the rule when it is not in the table)."""
    return RULES[name]


def on_grid(v: int) -> bool:
    return v % RULES["grid"] == 0
