"""Small helpers for datasheets: generated sections inside hand-written Markdown, tables."""
from __future__ import annotations

import re
from pathlib import Path


def replace_section(path: Path, name: str, text: str) -> None:
    """Replace what lies between `<!-- begin NAME -->` and `<!-- end NAME -->` in a datasheet
    (appending the markers if absent), leaving the hand-written rest alone."""
    begin, end = f"<!-- begin {name} (generated, do not edit) -->", f"<!-- end {name} -->"
    block = f"{begin}\n{text.rstrip()}\n{end}"
    old = path.read_text() if path.is_file() else ""
    pat = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    new = pat.sub(lambda _: block, old) if pat.search(old) else old.rstrip() + "\n\n" + block + "\n"
    path.write_text(new)


def table(header: list[str], rows: list[list]) -> str:
    def cell(x):
        if isinstance(x, float):
            return f"{x:.4g}"
        return str(x)
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(x) for x in r) + " |" for r in rows]
    return "\n".join(lines)


def read_table(path: Path, first_header: str) -> list[dict[str, str]]:
    """The rows of the Markdown table in `path` whose header row starts with `first_header`,
    as {column header: cell text}: how a cross-check reads the figures a datasheet prints."""
    lines = Path(path).read_text().splitlines()
    for i, line in enumerate(lines):
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.lstrip().startswith("|") and cells[0] == first_header:
            rows = []
            for row in lines[i + 2:]:
                if not row.lstrip().startswith("|"):
                    break
                rows.append(dict(zip(cells, (c.strip() for c in row.strip().strip("|").split("|")))))
            return rows
    raise ValueError(f"{path}: no table whose first column is '{first_header}': regenerate the "
                     f"datasheet (its characterise module) or fix the heading")
