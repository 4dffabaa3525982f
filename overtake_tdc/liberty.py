"""A small reader of the kit's Liberty (.lib) timing views: NLDM delay and slew tables.

Enough of the format for a static timing sum over a standard-cell netlist: the group
structure (`name (args) { ... }`), simple (`key : value ;`) and complex (`key (args) ;`)
attributes, the library's units and slew thresholds, every cell's pins with their
capacitance and `timing ()` groups (related pin, sense, `when`, and the four tables
`cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`). A table is looked up by
bilinear interpolation in (input slew, output load), extrapolated linearly beyond the grid
as timing tools do. Everything is returned in SI units (s, F).

No package of the project reads Liberty, so this is written here (issue 14: the decoder's
delay against the sum of the kit's cell delays along its worst path).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np


class LibertyError(ValueError):
    """The file is not Liberty this reader understands; the message names the file."""


_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!&|^\[\]\'*]+|[(){}:;,]')


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)       # simple attributes
    complex: dict[str, list[list[str]]] = field(default_factory=dict)   # name -> each use's args
    groups: list["Group"] = field(default_factory=list)

    def children(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]


def _unquote(tok: str) -> str:
    return tok[1:-1] if tok.startswith('"') else tok


def parse(text: str, where: str = "<text>") -> Group:
    """The top group of a Liberty text (normally `library (name) { ... }`)."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    toks = _TOKEN.findall(text)
    pos = 0

    def fail(msg):
        raise LibertyError(f"{where}: {msg} (token {pos} of {len(toks)}): not a Liberty file this "
                           f"reader understands; give it the kit's libs.ref/sg13g2_stdcell/lib/*.lib")

    def statement(parent: Group):
        nonlocal pos
        name = toks[pos]
        pos += 1
        if pos >= len(toks):
            fail(f"file ends after '{name}'")
        t = toks[pos]
        if t == ":":
            vals = []
            pos += 1
            while pos < len(toks) and toks[pos] != ";":
                vals.append(_unquote(toks[pos]))
                pos += 1
            pos += 1
            parent.attrs[name] = " ".join(vals)
        elif t == "(":
            pos += 1
            args = []
            while pos < len(toks) and toks[pos] != ")":
                if toks[pos] != ",":
                    args.append(_unquote(toks[pos]))
                pos += 1
            pos += 1
            if pos < len(toks) and toks[pos] == "{":
                pos += 1
                g = Group(name, args)
                while pos < len(toks) and toks[pos] != "}":
                    statement(g)
                if pos >= len(toks):
                    fail(f"group {name} ({', '.join(args)}) is not closed")
                pos += 1
                parent.groups.append(g)
            else:
                if pos < len(toks) and toks[pos] == ";":
                    pos += 1
                parent.complex.setdefault(name, []).append(args)
        else:
            fail(f"'{name}' is followed by '{t}', not ':' or '('")

    root = Group("<file>", [])
    while pos < len(toks):
        statement(root)
    libs = root.children("library")
    if len(libs) != 1:
        fail(f"{len(libs)} library groups")
    return libs[0]


def _numbers(s: str) -> list[float]:
    return [float(x) for x in s.replace(",", " ").split()]


@dataclass
class Table:
    """One NLDM table: values[i][j] at input slew index_1[i] (s), output load index_2[j] (F)."""
    slew: np.ndarray
    load: np.ndarray
    values: np.ndarray     # s

    def __call__(self, slew: float, load: float) -> float:
        """Bilinear in the cell of the grid that holds (slew, load), or the edge cell
        extended linearly beyond the grid."""
        def seg(axis, x):
            if axis.size == 1:
                return 0, 0, 0.0
            i = int(np.clip(np.searchsorted(axis, x) - 1, 0, axis.size - 2))
            return i, i + 1, (x - axis[i]) / (axis[i + 1] - axis[i])
        i0, i1, u = seg(self.slew, slew)
        j0, j1, w = seg(self.load, load)
        v = self.values
        return float((1 - u) * ((1 - w) * v[i0, j0] + w * v[i0, j1]) + u * ((1 - w) * v[i1, j0] + w * v[i1, j1]))


@dataclass
class Arc:
    related: str
    sense: str            # positive_unate | negative_unate | non_unate
    kind: str             # combinational, rising_edge, ...
    when: str
    tables: dict[str, Table]   # cell_rise, cell_fall, rise_transition, fall_transition


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float    # F (the larger of rise/fall capacitance where given)
    function: str
    arcs: list[Arc]


@dataclass
class Library:
    path: Path
    name: str
    voltage: float
    temperature: float
    slew_low: float       # fraction of the swing where a slew starts (rise; fall mirrored)
    slew_high: float
    slew_derate: float
    cells: dict[str, dict[str, Pin]]

    def cell(self, name: str) -> dict[str, Pin]:
        try:
            return self.cells[name]
        except KeyError:
            raise LibertyError(f"{self.path}: no cell {name}") from None

    def slew_to_ramp(self, slew: float) -> float:
        """0-100 % time of a linear edge whose table slew (threshold-to-threshold, derated)
        is `slew`."""
        return slew / self.slew_derate / (self.slew_high - self.slew_low)

    def ramp_to_slew(self, ramp: float) -> float:
        return ramp * (self.slew_high - self.slew_low) * self.slew_derate


_TIME = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
_CAP = {"ff": 1e-15, "pf": 1e-12}


@lru_cache(maxsize=None)
def load(path: Path | str) -> Library:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file (is PDK_ROOT the kit's root?)")
    lib = parse(path.read_text(errors="replace"), str(path))
    a = lib.attrs
    try:
        t_unit = _TIME[a["time_unit"].lower()]
        scale, unit = lib.complex["capacitive_load_unit"][0]
        c_unit = float(scale) * _CAP[unit.lower()]
    except KeyError as exc:
        raise LibertyError(f"{path}: units not given or not understood ({exc})") from None
    if any(float(a.get(k, 50)) != 50 for k in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                                                "output_threshold_pct_rise", "output_threshold_pct_fall")):
        raise LibertyError(f"{path}: delays not measured at 50 % (this reader assumes they are)")
    templates = {g.args[0]: g for g in lib.children("lu_table_template")}
    cells = {}
    for cg in lib.children("cell"):
        pins = {}
        for pg in cg.children("pin"):
            caps = [float(pg.attrs[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance")
                    if k in pg.attrs]
            arcs = []
            for tg in pg.children("timing"):
                tables = {}
                for tab in tg.groups:
                    if tab.kind not in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        continue
                    tmpl = templates.get(tab.args[0]) if tab.args else None
                    idx = {}
                    for k in ("index_1", "index_2"):
                        src = tab.complex.get(k) or (tmpl.complex.get(k) if tmpl else None)
                        if not src:
                            raise LibertyError(f"{path}: {cg.args[0]}/{pg.args[0]} {tab.kind} has no {k}")
                        idx[k] = np.array(_numbers(" ".join(src[0])))
                    if tmpl is not None and tmpl.attrs.get("variable_1") != "input_net_transition":
                        raise LibertyError(f"{path}: table {tab.args[0]} is not indexed by input slew first")
                    vals = np.array([_numbers(row) for row in tab.complex["values"][0]])
                    if vals.shape != (idx["index_1"].size, idx["index_2"].size):
                        raise LibertyError(f"{path}: {cg.args[0]}/{pg.args[0]} {tab.kind}: "
                                           f"{vals.shape} values for a {idx['index_1'].size}x{idx['index_2'].size} grid")
                    tables[tab.kind] = Table(idx["index_1"] * t_unit, idx["index_2"] * c_unit, vals * t_unit)
                arcs.append(Arc(tg.attrs.get("related_pin", ""), tg.attrs.get("timing_sense", "non_unate"),
                                tg.attrs.get("timing_type", "combinational"), tg.attrs.get("when", ""), tables))
            pins[pg.args[0]] = Pin(pg.args[0], pg.attrs.get("direction", ""),
                                   max(caps) * c_unit if caps else 0.0, pg.attrs.get("function", ""), arcs)
        cells[cg.args[0]] = pins
    oc = lib.children("operating_conditions")
    volt = float(oc[0].attrs["voltage"]) if oc else float(a.get("nom_voltage", "nan"))
    temp = float(oc[0].attrs["temperature"]) if oc else float(a.get("nom_temperature", "nan"))
    return Library(path, lib.args[0], volt, temp,
                   float(a.get("slew_lower_threshold_pct_rise", 20)) / 100,
                   float(a.get("slew_upper_threshold_pct_rise", 80)) / 100,
                   float(a.get("slew_derate_from_library", 1)), cells)
