"""Second ways to the figures the layout pages print (issue 14): the comparisons, the hand
counts they use, and the reading of the pages themselves.

A printed figure is held twice: the page must say what its bench produced (`printed`: equal
to the printed precision), and the bench's value must agree with a second, independent way
of getting it (`agree`: a hand count, a hand model, another tool or another run).

`agree` takes a ratio tolerance below sqrt(2) (RATIO): a figure that agrees with its second
way within it fails once it is doubled or halved, whatever side of the band it sat on.

    python -m overtake_tdc.layout.crosscheck X.gds X.cdl TOP     # counts by hand
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import layers

RATIO = 1.4            # hand models against simulation or extraction: 1.4^2 = 1.96 < 2, so
                       # any figure inside the band leaves it when doubled or halved
CAP_BIAS = 0.79        # the hand capacitance (handcap.py) reads below Magic: 0.69 ... 1.05 of it
                       # over the 245 labelled nets above 0.3 fF of the six layouts (two TDCs,
                       # srff, dinv6, dinv14, decoder), median 0.795 -- it has no coupling beyond
                       # 1 um and no substrate fringe from an edge with a close neighbour, and
                       # Magic's sidewall coupling at minimum space is twice the textbook's; the
                       # comparison divides the median out, the scatter (0.87 ... 1.33) stays
REPO = Path(__file__).resolve().parents[2]


class CrossCheckError(AssertionError):
    pass


# ------------------------------------------------------------------ comparisons
def ratio(figure: float, second: float) -> float:
    if second == 0 or (figure / second) <= 0:
        raise CrossCheckError(f"no ratio between {figure!r} and its second way {second!r} (zero or opposite sign)")
    return figure / second


def agree(what: str, figure: float, second: float, tol: float = RATIO) -> float:
    """`figure` within a factor `tol` of `second` (same sign); returns their ratio."""
    if tol >= math.sqrt(2):
        raise ValueError(f"{what}: a tolerance of {tol} would let a factor of 2 through")
    r = ratio(figure, second)
    if not 1 / tol <= r <= tol:
        raise CrossCheckError(f"{what}: {figure:.4g} against {second:.4g} by the second way, "
                              f"ratio {r:.3f} outside {1 / tol:.3f} ... {tol:.3f}")
    return r


def printed(what: str, page_value: float, value: float, digits: int | None = None) -> None:
    """The page's number is `value` rounded as printed (`digits` after the point: taken from
    the printed text if given as a string)."""
    if digits is None:
        raise ValueError("printed() needs the printed number of digits")
    if abs(page_value - value) > 0.5 * 10 ** -digits * (1 + 1e-9) + 1e-12:
        raise CrossCheckError(f"{what}: the page prints {page_value:.{digits}f}, the bench gives {value:.{digits + 2}f}")


# ------------------------------------------------------------------ pages
@dataclass(frozen=True)
class Number:
    value: float
    digits: int        # digits after the decimal point, as printed

    def check(self, what: str, value: float) -> None:
        printed(what, self.value, value, self.digits)


def page(path: Path | str, section: str | None = None) -> str:
    """A page's text (or one '## ' section of it), the file named if it is missing."""
    p = Path(path)
    if not p.is_absolute():
        p = REPO / p
    if not p.is_file():
        raise CrossCheckError(f"no page {p}: the cross-check reads the figures printed there")
    text = p.read_text()
    if section is None:
        return text
    m = re.search(rf"^## {re.escape(section)}\s*$(.*?)(?=^## |\Z)", text, re.M | re.S)
    if m is None:
        raise CrossCheckError(f"{p} has no section '## {section}'")
    return m.group(1)


_NUM = r"[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?"


def numbers(text: str, pattern: str, where: str = "the page") -> list[Number]:
    """The numbers a regular expression's groups catch in `text` (first match); each group
    must be a number. The pattern may use {n} for a number."""
    # a space in the pattern stands for any run of white space: the pages wrap their lines
    rx = re.compile(re.sub(r"(?:\\s\+| )+", r"\\s+", pattern).replace("{n}", f"({_NUM})"), re.S)
    m = rx.search(text)
    if m is None:
        raise CrossCheckError(f"{where}: no text matching {pattern!r} -- the page changed; "
                              f"update the cross-check together with it")
    out = []
    for g in m.groups():
        digits = len(g.split("e")[0].split(".")[1]) if "." in g.split("e")[0] else 0
        out.append(Number(float(g), digits))
    return out


def table(text: str, *headers: str) -> list[list[str]]:
    """Rows (cells stripped) of the first markdown table whose header starts with `headers`."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.lstrip().startswith("|") and cells[:len(headers)] == list(headers):
            rows = []
            for row in lines[i + 2:]:
                if not row.lstrip().startswith("|"):
                    break
                rows.append([c.strip() for c in row.strip().strip("|").split("|")])
            return rows
    raise CrossCheckError(f"no table with the headers {headers}")


def pair(cell: str) -> tuple[Number, Number]:
    """'27.52 / 31.01' -> two numbers."""
    a, b = numbers(cell, r"{n}\s*/\s*{n}", f"table cell {cell!r}")
    return a, b


# ------------------------------------------------------------------ counts by hand
def _subckts_spice(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Every .subckt of a spice or CDL text: ports and instance lines (X and M), continuation
    lines joined, comments dropped."""
    out, cur = {}, None
    joined: list[str] = []
    for raw in text.splitlines():
        s = raw.split("$")[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+") and joined:
            joined[-1] += " " + s.lstrip()[1:]
        else:
            joined.append(s.strip())
    for line in joined:
        f = line.split()
        h = f[0].lower()
        if h == ".subckt":
            cur = (f[1], [p for p in f[2:] if "=" not in p], [])
        elif h == ".ends" and cur:
            out[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur and h[0] in "xm":
            cur[2].append(f)
    return out


@dataclass
class Counts:
    """What LVS and the extraction should find, counted from the netlists by hand."""
    flat_devices: int = 0                 # kit MOS devices of the block, every cell flattened
    kit_cells: dict[str, int] = field(default_factory=dict)      # kit standard cell -> instances
    kit_devices: dict[str, int] = field(default_factory=dict)    # kit standard cell -> its MOS
    kit_nets: dict[str, int] = field(default_factory=dict)       # kit standard cell -> its nets
    top_nets: int = 0
    ports: list[str] = field(default_factory=list)

    @property
    def lvs_devices(self) -> int:
        """LVS pairs the block's devices and, once per cell type, those inside the kit cells."""
        return self.flat_devices + sum(self.kit_devices[c] for c in self.kit_cells)

    @property
    def lvs_nets(self) -> int:
        return self.top_nets + sum(self.kit_nets[c] for c in self.kit_cells)

    @property
    def extracted_devices(self) -> int:
        """The extraction flattens everything: every kit cell instance brings its devices."""
        return self.flat_devices + sum(n * self.kit_devices[c] for c, n in self.kit_cells.items())


MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def count(netlists: list[Path], top: str, kit_cdl: Path | None = None) -> Counts:
    """Devices, nets and kit cells of `top`, the subcircuits it calls read from `netlists`
    (spice, as simulated) and the kit's standard cells from `kit_cdl`."""
    subs: dict = {}
    for p in netlists:
        subs.update(_subckts_spice(Path(p).read_text()))
    if top not in subs:
        raise CrossCheckError(f"{top} is defined in none of {[str(p) for p in netlists]}")
    kit = _subckts_spice(Path(kit_cdl).read_text()) if kit_cdl else {}
    c = Counts(ports=list(subs[top][0]))
    nets: set[str] = set(subs[top][0])

    def walk(name: str, conn: dict[str, str], prefix: str) -> None:
        for f in subs[name][1]:
            pos = [x for x in f[1:] if "=" not in x]
            ref, pins = pos[-1], pos[:-1]
            mapped = [conn.get(n, prefix + n) for n in pins]
            nets.update(mapped)
            if ref in MOS:
                c.flat_devices += 1
            elif ref in subs:
                walk(ref, dict(zip(subs[ref][0], mapped)), f"{prefix}{f[0]}/")
            elif ref in kit:
                c.kit_cells[ref] = c.kit_cells.get(ref, 0) + 1
                ports, lines = kit[ref]
                c.kit_devices[ref] = sum(1 for g in lines if g[0][0].lower() == "m")
                inner = {x for g in lines if g[0][0].lower() == "m" for x in g[1:5]}
                c.kit_nets[ref] = len(set(ports) | inner)
            else:
                raise CrossCheckError(f"{name}: {f[0]} calls {ref}, defined nowhere")
    walk(top, {p: p for p in subs[top][0]}, "")
    c.top_nets = len(nets)
    return c


def spice_devices(netlist: Path) -> int:
    """MOS devices in an extracted (Magic) netlist."""
    return len(re.findall(r"^X\S*\s.*\bsg13_(?:lv|hv)_[np]mos\b", Path(netlist).read_text(), re.M | re.I))


# ------------------------------------------------------------------ geometry
def outline(gds: Path, top: str) -> tuple[kdb.DBox, kdb.DBox]:
    """(prBoundary, bounding box of everything drawn but the boundary), in um."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise CrossCheckError(f"{gds} has no cell {top}")
    pr = ly.find_layer(*layers.gds(["prBoundary", "drawing"]))
    drawn = kdb.Box()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if li == pr or info.datatype == layers.TEXT:
            continue
        if info.layer in (layers._NUMBERS["NWell"], 14, 7):   # wells and implants may pass the edge
            continue
        drawn += cell.bbox_per_layer(li)
    box = cell.bbox_per_layer(pr) if pr is not None else kdb.Box()
    return box.to_dtype(ly.dbu), drawn.to_dtype(ly.dbu)


def pins(gds: Path, top: str) -> dict[str, str]:
    """Port name -> metal of its pin shape (the label on the pin purpose's layer)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    out = {}
    for name in layers.ROUTING:
        ti = ly.find_layer(*layers.text_of([name]))
        pi = ly.find_layer(layers._NUMBERS[name], layers.PIN)
        if ti is None or pi is None:
            continue
        shapes = kdb.Region(cell.shapes(pi))
        for s in cell.shapes(ti).each():
            if s.is_text() and not shapes.interacting(kdb.Region(kdb.Box(s.text.trans.disp, s.text.trans.disp).enlarged(1, 1))).is_empty():
                out[s.text.string] = name
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", type=Path, nargs="+")
    ap.add_argument("--top", required=True)
    ap.add_argument("--kit", action="store_true", help="read the kit's standard cells")
    a = ap.parse_args(argv)
    from .. import kit
    c = count(a.netlist, a.top, kit.stdcell_cdl() if a.kit else None)
    print(f"{a.top}: {c.flat_devices} devices flat, kit cells {c.kit_cells}; LVS should pair "
          f"{c.lvs_devices} devices and {c.lvs_nets} nets, the extraction find {c.extracted_devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
