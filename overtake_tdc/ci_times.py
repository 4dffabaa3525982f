"""Where CI's time goes: the per-test times pytest wrote (`make test` writes them to
build/test-times.xml, JUnit XML) summed per test file, longest first, as a Markdown table.

    python -m overtake_tdc.ci_times [build/test-times.xml]

A test's time includes the fixtures it set up first (the TDC characterisation lands on the
first test that asks for it). The two test workers run side by side, so the file times add up
to about twice the wall time, not to it.
"""
from __future__ import annotations

import sys
import xml.etree.ElementTree as ET
from collections import defaultdict
from pathlib import Path

from . import runner

DEFAULT = runner.BUILD / "test-times.xml"


class TimesError(RuntimeError):
    """The test-time file is missing or not what pytest writes."""


def per_file(path: Path) -> dict[str, tuple[int, float]]:
    """{test file: (tests, seconds)} from a JUnit XML file."""
    if not Path(path).is_file():
        raise TimesError(f"{path}: no test times (run `make test`, which writes them)")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise TimesError(f"{path}: not a JUnit XML file ({exc})") from None
    out: dict[str, list] = defaultdict(lambda: [0, 0.0])
    cases = list(root.iter("testcase"))
    if not cases:
        raise TimesError(f"{path}: no test case in it")
    for tc in cases:
        name = tc.get("classname", "").split(".")[1] if "." in tc.get("classname", "") else tc.get("classname", "?")
        try:
            t = float(tc.get("time"))
        except (TypeError, ValueError):
            raise TimesError(f"{path}: test {tc.get('name')} has no time") from None
        out[f"tests/{name}.py"][0] += 1
        out[f"tests/{name}.py"][1] += t
    return {k: (v[0], v[1]) for k, v in out.items()}


def table(times: dict[str, tuple[int, float]]) -> str:
    total = sum(t for _, t in times.values())
    lines = ["| test file | tests | seconds | share |", "|---|---|---|---|"]
    for f, (n, t) in sorted(times.items(), key=lambda kv: -kv[1][1]):
        lines.append(f"| `{f}` | {n} | {t:.0f} | {100 * t / total:.1f} % |")
    lines.append(f"| all | {sum(n for n, _ in times.values())} | {total:.0f} | 100 % |")
    return "\n".join(lines)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        print(table(per_file(Path(argv[0]) if argv else DEFAULT)))
    except TimesError as exc:
        print(f"ci_times: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
