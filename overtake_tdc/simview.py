"""The nominal simulation view of a netlist: identical instances in parallel merged into one.

The cells are drawn as separate unit devices in parallel (a `dinv14` is 14 unit inverters, a
Vernier load is 7 unit gate loads) because the kit's length and width mismatch is drawn per
device, not scaled with area: only separate devices average it. Without mismatch the units
are identical, and N identical devices on the same nodes are exactly one device of
multiplicity m=N (the kit's MOS subcircuits pass `m` to the model's `mult`). ngspice then
solves a few hundred devices instead of thousands: the Vernier's nominal runs are several
times faster, with the same tap times (tests/test_simview.py).

Used for every deck without mismatch; Monte Carlo decks and extracted netlists keep every
device. The merged files are derived, written under build/, never edited.

One exception (`keep`, nested_cells): instances of a cell whose own merged body carries an
m (a `dinv6` is one `dinv_unit` with m=6) are never merged. ngspice 45 drops that inner m for
every instance of the cell as soon as one instance of it carries an m of its own: one
`dinv6 ... m=1` in a deck made every dinv6 of it one unit wide (a loaded stage 4.1x slower),
with no message. Such an instance with an m already written is refused.
"""
from __future__ import annotations

import hashlib
from pathlib import Path

from . import runner


def _logical_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined."""
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _split_instance(line: str):
    """(name, nodes, subckt, params) of an X line; params keep their order, m is separate."""
    toks = line.split()
    plain = [t for t in toks[1:] if "=" not in t]
    params = [t for t in toks[1:] if "=" in t]
    if len(toks) < 2 or not plain or any("=" in t for t in toks[1:len(plain) + 1]):
        raise ValueError(f"cannot read instance line: {line!r}")
    m = 1.0
    rest = []
    for p in params:
        k, v = p.split("=", 1)
        if k.lower() == "m":
            m = float(v)
        else:
            rest.append(p)
    return toks[0], tuple(plain[:-1]), plain[-1], tuple(rest), m


def _instance_line(name, nodes, sub, params, m) -> str:
    return " ".join((name,) + tuple(nodes) + (sub,) + tuple(params)) + ("" if m == 1 else f" m={m:g}")


def merge_parallel(text: str, only=None, keep=frozenset()) -> str:
    """Merge X instances that differ only in their name (same nodes, subcircuit and
    parameters, inside the same subcircuit) into the first of them with m = their count;
    `only(subckt)`: merge just the instances of the subcircuits it accepts; instances of the
    subcircuits in `keep` (nested_cells) are left as they are, and refused if they carry an m."""
    lines = _logical_lines(text)
    groups: dict = {}
    order: list = []
    scope = ""
    for i, line in enumerate(lines):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            scope = line.split()[1]
        elif low.startswith(".ends"):
            scope = ""
        elif line[:1] in ("x", "X"):
            name, nodes, sub, params, m = _split_instance(line)
            if sub in keep and m != 1:
                raise ValueError(f"instance {name} of {sub} carries m={m:g}: ngspice 45 would drop the "
                                 f"m inside every {sub} (module docstring); draw {m:g} instances instead")
            merge = (only is None or only(sub)) and sub not in keep
            key = (scope, nodes, sub.lower(), params) if merge else ("", i)
            if key not in groups:
                groups[key] = [i, name, 0.0]
                order.append(key)
            groups[key][2] += m
    first = {g[0]: (key, g) for key, g in groups.items()}
    merged_away = set()
    for i, line in enumerate(lines):
        if line[:1] in ("x", "X") and i not in first:
            merged_away.add(i)
    out = []
    for i, line in enumerate(lines):
        if i in merged_away:
            continue
        if i in first:
            m = first[i][1][2]
            name, nodes, sub, params, _ = _split_instance(line)
            line = _instance_line(name, nodes, sub, params, m)
        out.append(line)
    return "\n".join(out) + "\n"


def nested_cells(paths) -> frozenset[str]:
    """The subcircuits of these cell files whose merged body holds an instance with an m:
    their instances must not be merged (module docstring)."""
    out = set()
    for p in paths:
        scope = ""
        for line in _logical_lines(merge_parallel(Path(p).read_text())):
            low = line.strip().lower()
            if low.startswith(".subckt"):
                scope = line.split()[1]
            elif low.startswith(".ends"):
                scope = ""
            elif line[:1] in ("x", "X") and scope and _split_instance(line)[4] != 1:
                out.add(scope)
    return frozenset(out)


def merged_file(path: Path | str, text: str | None = None, keep=frozenset()) -> Path:
    """The merged view of a netlist file (or of `text` standing for it), written under
    build/netlists/merged/ with a name keyed by its content."""
    path = Path(path)
    body = merge_parallel(path.read_text() if text is None else text, keep=keep)
    tag = hashlib.sha256(body.encode()).hexdigest()[:10]
    out = runner.BUILD / "netlists" / "merged" / f"{path.stem}_{tag}.sp"
    if not out.is_file():
        runner.write_whole(out, body)
    return out


# ------------------------------------------------------------------ Monte Carlo: offset-only parts
NOM = "_nom"


def nominal_cells(paths) -> str:
    """Copies of the cell netlists with every subcircuit renamed NAME_nom and every kit device
    given mm_ok=0 (the kit's per-instance switch for its mismatch), merged: for the parts of a
    block whose mismatch can only move its offset (the Vernier's lead-in)."""
    texts = [Path(p).read_text() for p in paths]
    names = {l.split()[1] for t in texts for l in t.splitlines() if l.lower().startswith(".subckt")}
    out = []
    for t in texts:
        for line in _logical_lines(t):
            low = line.lower()
            if low.startswith((".subckt", ".ends")) and len(line.split()) > 1 and line.split()[1] in names:
                toks = line.split()
                toks[1] += NOM
                line = " ".join(toks)
            elif line[:1] in ("x", "X"):
                name, nodes, sub, params, m = _split_instance(line)
                if sub in names:
                    sub += NOM
                elif sub.startswith("sg13_"):
                    params += ("mm_ok=0",)
                line = _instance_line(name, nodes, sub, params, m)
            out.append(line)
    return merge_parallel("\n".join(out))


def retarget(text: str, prefixes: tuple[str, ...], keep=frozenset()) -> str:
    """Instances whose names start with one of `prefixes` call the NAME_nom cells instead
    (merged where parallel, but for the cells in `keep`); every other line is left as it is."""
    out = []
    for line in _logical_lines(text):
        if line[:1] in ("x", "X") and line.split()[0].startswith(prefixes):
            name, nodes, sub, params, m = _split_instance(line)
            line = _instance_line(name, nodes, sub + NOM, params, m)
        out.append(line)
    return merge_parallel("\n".join(out), only=lambda sub: sub.endswith(NOM),
                          keep=frozenset(k + NOM for k in keep))
