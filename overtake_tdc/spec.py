"""The specification table (spec/tdc.yaml): loading and guarding it.

The specification's reference rows are written here once more, as what the table is held to: a
table that drops a reference row, misquotes its reference figure, or holds a figure to a limit
looser than that figure (whatever reason it gives) is refused before anything is checked against it.
Below the rows, `gates` holds the limits of the cells and methods (flip-flop, inverter noise
fit, decoder delay, hand models, literal agreement): every check reads its limit from here.
"""
from __future__ import annotations

import math
import operator
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import yaml

from . import kit

REPO = Path(__file__).resolve().parent.parent
SPEC_PATH = REPO / "spec" / "tdc.yaml"

# id -> (requirement's text, compare, value, unit): the figures the ADPLL requires of the TDC,
# which each reference row's limit answers.
REQUIREMENTS = {
    "resolution": ("< 20 ps", "lt", 20, "ps"),
    "inl": ("< 0.25 LSB", "lt", 0.25, "LSB"),
    "dnl": ("< 0.25 LSB", "lt", 0.25, "LSB"),
    "codes": ("16 codes, no missing code", "eq", 16, "codes"),
    "jitter": ("reported", "report", None, "ps"),
    "power": ("reported (at 100 MHz conversion rate)", "report", None, "uW"),
}
COMPARES = {"lt": operator.lt, "le": operator.le, "gt": operator.gt, "ge": operator.ge,
            "eq": operator.eq}
SYMBOL = {"lt": "<", "le": "<=", "gt": ">", "ge": ">=", "eq": "=", "report": "reported"}
CORNER_CLASSES = ("typical", "extremes", "all")


class SpecError(ValueError):
    """The specification table is not acceptable; the message names the file and the row."""


@dataclass(frozen=True)
class Limit:
    compare: str
    value: float | None
    unit: str

    def text(self) -> str:
        if self.compare == "report":
            return "reported"
        v = f"{self.value:g}"
        return f"{SYMBOL[self.compare]} {v} {self.unit}"

    def holds(self, x: float) -> bool:
        """A figure passes only if it is a finite number on the passing side: NaN and +-inf
        never pass, whatever the comparison (+inf is not 'greater than' a limit, it is broken)."""
        if isinstance(x, bool):
            x = int(x)
        if not isinstance(x, (int, float)) or not math.isfinite(x):
            return False
        if self.compare == "report":
            return True
        return COMPARES[self.compare](x, self.value)

    def margin(self, x: float) -> float | None:
        """Distance to the limit in the passing direction (negative = failing)."""
        if self.compare in ("lt", "le"):
            return self.value - x
        if self.compare in ("gt", "ge"):
            return x - self.value
        if self.compare == "eq":
            return -abs(x - self.value)
        return None


def at_least_as_strict(limit: Limit, requirement: Limit) -> bool:
    """True if every figure that passes `limit` also passes `requirement` (same unit): the
    specification's limit may equal the requirement's or be stricter, never looser."""
    if limit.unit != requirement.unit:
        return False
    if requirement.compare == "report":
        return True            # any limit asks more than 'reported' (a finite figure)
    if limit.compare == "report":
        return False
    a, b = limit.value, requirement.value
    if limit.compare == "eq":
        return COMPARES[requirement.compare](a, b)
    if requirement.compare in ("lt", "le"):
        if limit.compare == "lt":
            return a <= b
        if limit.compare == "le":
            return a < b if requirement.compare == "lt" else a <= b
        return False
    if requirement.compare in ("gt", "ge"):
        if limit.compare == "gt":
            return a >= b
        if limit.compare == "ge":
            return a > b if requirement.compare == "gt" else a >= b
        return False
    return False                # requirement 'eq': only the same 'eq' (handled above) holds it


@dataclass(frozen=True)
class Gate:
    """A limit below the specification (a cell's or a method's), read by that cell's checks."""
    name: str
    limit: Limit
    use_abs: bool
    reason: str

    def holds(self, x: float) -> bool:
        if isinstance(x, (int, float)) and self.use_abs:
            x = abs(x)
        return self.limit.holds(x)

    @property
    def value(self) -> float:
        return self.limit.value

    def verdict(self, x: float) -> str:
        return "PASS" if self.holds(x) else "FAIL"


@dataclass(frozen=True)
class Bound:
    """A row judged on an upper confidence bound of its figure (`metric`), made from at least
    `runs[scope]` runs at `confidence`, instead of on the estimate itself."""
    metric: str
    confidence: float
    runs: dict   # scope -> least number of runs

    def runs_for(self, scope: str) -> int:
        return int(self.runs[scope])


@dataclass(frozen=True)
class Row:
    id: str
    title: str
    requirement_text: str
    limit: Limit
    reason: str | None
    metric: str
    bench: str
    definition: str
    corners: str
    mismatch: bool
    also_report: tuple[str, ...]
    decision: str = ""
    ci_corners: tuple[str, ...] = ()   # a narrower corner set for the CI scope (with a reason)
    bound: Bound | None = None          # judged on an upper confidence bound (jitter)


PEX = "_pex"   # the extracted view of a block is judged as block + PEX


@dataclass(frozen=True)
class PostLayout:
    """Which rows the extracted view of each block is held to, at which corners per scope."""
    rows: tuple[str, ...]
    corners: dict        # scope -> corner set (a name of kit.corners, or a list)


@dataclass(frozen=True)
class Spec:
    path: Path
    blocks: tuple[str, ...]
    rows: tuple[Row, ...]
    scopes: dict
    gates: dict = None   # name -> Gate
    postlayout: PostLayout | None = None

    @property
    def pex_blocks(self) -> tuple[str, ...]:
        return tuple(b + PEX for b in self.blocks) if self.postlayout else ()

    @property
    def all_blocks(self) -> tuple[str, ...]:
        return self.blocks + self.pex_blocks

    def is_pex(self, block: str) -> bool:
        return block in self.pex_blocks

    def gate(self, name: str) -> Gate:
        try:
            return self.gates[name]
        except KeyError:
            raise SpecError(f"{self.path}: no gate {name!r} in its 'gates' table; "
                            f"gates are {sorted(self.gates)}") from None

    def row(self, rid: str) -> Row:
        for r in self.rows:
            if r.id == rid:
                return r
        raise SpecError(f"{self.path}: no row {rid!r}; rows are {[r.id for r in self.rows]}")

    def mc_samples(self, scope: str) -> int:
        return int(self.scopes[scope]["mc_samples"])

    def corners_for(self, row: Row, scope: str, block: str = "") -> tuple[kit.Corner, ...]:
        """The corners `row` is judged at in `scope`; for an extracted view, those of them the
        post-layout corner set of the scope holds (none for a row it is not held to)."""
        if scope == "ci" and row.ci_corners:
            out = kit.corners(list(row.ci_corners))
        else:
            out = kit.corners(self.scopes[scope][row.corners])
        if not self.is_pex(block):
            return out
        if row.id not in self.postlayout.rows:
            return ()
        post = {c.name for c in kit.corners(self.postlayout.corners[scope])}
        return tuple(c for c in out if c.name in post)

    def mc_corners(self, scope: str) -> tuple[kit.Corner, ...]:
        return kit.corners(self.scopes[scope]["mc"])


def _need(d: dict, key: str, where: str):
    if key not in d:
        raise SpecError(f"{where}: missing field {key!r}")
    return d[key]


def read_yaml(path: Path, error: type[Exception], what: str):
    """A committed YAML table, or `error` naming the file: missing, or not valid YAML."""
    try:
        return yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: {what} not found (restore it from git)") from None
    except yaml.YAMLError as exc:
        raise error(f"{path}: not valid YAML: {exc}") from None


def load(path: Path | str = SPEC_PATH) -> Spec:
    path = Path(path)
    raw = read_yaml(path, SpecError, "specification table")
    if not isinstance(raw, dict) or not isinstance(raw.get("rows"), list):
        raise SpecError(f"{path}: expected a mapping with a list 'rows'")
    rows = []
    for i, r in enumerate(raw["rows"]):
        where = f"{path} row {i + 1} ({r.get('id', '?') if isinstance(r, dict) else '?'})"
        if not isinstance(r, dict):
            raise SpecError(f"{where}: a row must be a mapping")
        rid = _need(r, "id", where)
        b, lim = _need(r, "requirement", where), _need(r, "limit", where)
        if b is None:
            if rid in REQUIREMENTS:
                raise SpecError(f"{where}: a requirement row must quote the requirement's figure")
            b = {"text": "none (project row)"}
        limit = Limit(_need(lim, "compare", where), lim.get("value"), _need(lim, "unit", where))
        if limit.compare not in COMPARES and limit.compare != "report":
            raise SpecError(f"{where}: unknown compare {limit.compare!r}")
        if limit.compare != "report" and not isinstance(limit.value, (int, float)):
            raise SpecError(f"{where}: limit value must be a number")
        corners = _need(r, "corners", where)
        for name in r.get("ci_corners") or ():
            kit.corner(name)
        if corners not in CORNER_CLASSES:
            raise SpecError(f"{where}: corners must be one of {CORNER_CLASSES}, not {corners!r}")
        row = Row(rid, _need(r, "title", where), _need(b, "text", where), limit, r.get("reason"),
                  _need(r, "metric", where), _need(r, "bench", where), _need(r, "definition", where),
                  corners, bool(r.get("mismatch", False)), tuple(r.get("also_report") or ()),
                  str(r.get("decision") or ""), tuple(r.get("ci_corners") or ()),
                  _bound(r.get("bound"), raw.get("scopes"), where))
        written = isinstance(row.reason, str) and len(row.reason.split()) >= 8
        if rid not in REQUIREMENTS and not written:
            raise SpecError(f"{where}: a row the project added needs a written reason")
        if rid in REQUIREMENTS:
            text, cmp_, value, unit = REQUIREMENTS[rid]
            if (b.get("text"), b.get("compare"), b.get("value"), b.get("unit")) != (text, cmp_, value, unit):
                raise SpecError(f"{where}: the requirement's figure is {text!r} "
                                f"({cmp_} {value} {unit}); the table quotes {b!r}. "
                                f"Restore the requirement's figure.")
            moved = (limit.compare, limit.value, limit.unit) != (cmp_, value, unit)
            if moved and not at_least_as_strict(limit, Limit(cmp_, value, unit)):
                raise SpecError(f"{where}: limit {limit.text()} is looser than the requirement's "
                                f"{text!r}; a limit may only equal the requirement's or be "
                                f"stricter, no reason eases it")
            if moved and not written:
                raise SpecError(f"{where}: limit {limit.text()} is stricter than the requirement's "
                                f"{text!r} without a written engineering reason (field 'reason')")
        rows.append(row)
    ids = [r.id for r in rows]
    dropped = [k for k in REQUIREMENTS if k not in ids]
    if dropped:
        raise SpecError(f"{path}: the requirement row(s) {', '.join(dropped)} were deleted; every "
                        f"requirement row stays in the table")
    if len(set(ids)) != len(ids):
        raise SpecError(f"{path}: duplicate row ids")
    scopes = _need(raw, "scopes", str(path))
    for name, m in scopes.items():
        for cls in CORNER_CLASSES + ("mc",):
            kit.corners(_need(m, cls, f"{path} scope {name}"))
        n = _need(m, "mc_samples", f"{path} scope {name}")
        if not isinstance(n, int) or isinstance(n, bool) or n < 1:
            raise SpecError(f"{path} scope {name}: mc_samples must be a positive whole number, not {n!r}")
    return Spec(path, tuple(_need(raw, "blocks", str(path))), tuple(rows), scopes,
                _gates(raw.get("gates"), path), _postlayout(raw.get("postlayout"), ids, scopes, path))


def _postlayout(raw, ids, scopes, path: Path) -> PostLayout:
    where = f"{path} postlayout"
    if not isinstance(raw, dict):
        raise SpecError(f"{where}: missing (the rows and corners the extracted views are held to)")
    rows = _need(raw, "rows", where)
    if not isinstance(rows, list) or not rows or any(r not in ids for r in rows):
        raise SpecError(f"{where}: rows must be a list of the table's row ids, not {rows!r}")
    corners = _need(raw, "corners", where)
    if not isinstance(corners, dict) or set(corners) != set(scopes):
        raise SpecError(f"{where}: corners must name a corner set for each scope {sorted(scopes)}")
    for name, cs in corners.items():
        if not kit.corners(cs):
            raise SpecError(f"{where}: scope {name} holds no corner")
    return PostLayout(tuple(rows), dict(corners))


def _bound(raw, scopes, where: str) -> Bound | None:
    """A row's `bound`: metric, confidence in (0.5, 1), a whole number of runs (>= 2) for
    every scope of the table."""
    if raw is None:
        return None
    if not isinstance(raw, dict):
        raise SpecError(f"{where}: 'bound' must be a mapping (metric, confidence, runs)")
    metric, conf, runs = (_need(raw, k, f"{where} bound") for k in ("metric", "confidence", "runs"))
    if not isinstance(conf, float) or not 0.5 < conf < 1:
        raise SpecError(f"{where} bound: confidence must be a number between 0.5 and 1, not {conf!r}")
    if not isinstance(runs, dict) or set(runs) != set(scopes or {}):
        raise SpecError(f"{where} bound: runs must give a number for every scope "
                        f"({', '.join(scopes or {})}), not {runs!r}")
    for scope, n in runs.items():
        if not isinstance(n, int) or isinstance(n, bool) or n < 2:
            raise SpecError(f"{where} bound: runs in scope {scope} must be a whole number >= 2, not {n!r}")
    return Bound(str(metric), float(conf), dict(runs))


def _gates(raw, path: Path) -> dict:
    if not isinstance(raw, dict) or not raw:
        raise SpecError(f"{path}: missing the 'gates' table (limits of the cells and methods)")
    out = {}
    for name, g in raw.items():
        where = f"{path} gate {name}"
        if not isinstance(g, dict):
            raise SpecError(f"{where}: a gate must be a mapping")
        lim = Limit(_need(g, "compare", where), _need(g, "value", where), _need(g, "unit", where))
        if lim.compare not in COMPARES or not isinstance(lim.value, (int, float)):
            raise SpecError(f"{where}: a gate needs compare in {sorted(COMPARES)} and a number")
        reason = _need(g, "reason", where)
        if not (isinstance(reason, str) and len(reason.split()) >= 8):
            raise SpecError(f"{where}: a gate needs a written reason")
        out[name] = Gate(name, lim, bool(g.get("abs", False)), reason)
    return out


@lru_cache(maxsize=1)
def committed() -> Spec:
    return load(SPEC_PATH)


def gate(name: str) -> Gate:
    """A gate of the committed table (cells and methods read their limits through this)."""
    return committed().gate(name)
