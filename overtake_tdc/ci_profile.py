"""Where CI's CPU goes: a pytest plugin that records, per test worker, each test's CPU (the
worker's own and its children's), each layout-tool run and each ngspice run, and a summary.

    TDC_PROFILE=build/ci-profile python -m pytest -p overtake_tdc.ci_profile -n 2 --dist loadgroup tests
    python -m overtake_tdc.ci_profile build/ci-profile

It measures only: results, verdicts and run folders are those of a run without it. A tool
run's CPU is its process tree's (os.wait4), a test's is the worker's rusage from the test's
start to its teardown (a fixture set up there counts with the first test that asked for it).
"""
from __future__ import annotations

import json
import os
import resource
import subprocess
import sys
import threading
import time
from collections import defaultdict
from pathlib import Path

_LOCK = threading.Lock()
_OUT: dict[str, object] = {}
_START: dict[str, tuple[float, float, float]] = {}


def _write(record: dict) -> None:
    folder = os.environ.get("TDC_PROFILE")
    if not folder:
        return
    with _LOCK:
        if "fh" not in _OUT:
            Path(folder).mkdir(parents=True, exist_ok=True)
            worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
            _OUT["fh"] = open(Path(folder) / f"{worker}.jsonl", "a", buffering=1)
        _OUT["fh"].write(json.dumps(record) + "\n")


def _cpu() -> tuple[float, float]:
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime, kids.ru_utime + kids.ru_stime


def pytest_runtest_logstart(nodeid, location):
    if not _OUT.get("controller"):      # the xdist controller sees every worker's tests: not its CPU
        _START[nodeid] = (time.time(), *_cpu())


def pytest_runtest_logreport(report):
    if report.when == "teardown" and report.nodeid in _START:
        t0, own0, kids0 = _START.pop(report.nodeid)
        own, kids = _cpu()
        _write({"ev": "test", "id": report.nodeid, "t0": t0, "t1": time.time(), "self": own - own0,
                "children": kids - kids0})


def pytest_configure(config):
    """Wrap the two places that start the simulator and the layout tools."""
    from . import runner
    from .layout import tools
    _OUT["controller"] = bool(getattr(config.option, "numprocesses", None)) and not hasattr(config, "workerinput")

    def tool_run(cmd, cwd, log_name, stdin=None):
        log, t0 = cwd / log_name, time.monotonic()
        with open(log, "w") as fh:
            proc = subprocess.Popen(cmd, cwd=cwd, env=tools.kit.tool_env(), stdout=fh, stderr=subprocess.STDOUT,
                                    stdin=subprocess.PIPE if stdin is not None else None, text=True)
            if stdin is not None:
                proc.stdin.write(stdin)
                proc.stdin.close()
            _, status, usage = os.wait4(proc.pid, 0)
        wall = time.monotonic() - t0
        _write({"ev": "tool", "cmd": " ".join(map(str, cmd))[:300], "cwd": str(cwd),
                "cpu": usage.ru_utime + usage.ru_stime, "wall": wall, "t": time.time()})
        return tools.Run(os.waitstatus_to_exitcode(status), log, wall)

    execute = runner._execute

    def sim_run(job):
        t0 = time.time()
        rc, cpu = execute(job)
        _write({"ev": "sim", "dir": str(job.run_dir), "cpu": cpu, "t0": t0, "t1": time.time()})
        return rc, cpu

    tools.run, runner._execute = tool_run, sim_run


def _kind(cmd: str) -> str:
    for key, name in (("run_drc", "DRC"), ("run_lvs", "LVS"), ("magic", "Magic"), ("ngspice", "ngspice (layout)")):
        if key in cmd:
            return name
    return cmd.split()[0]


def summary(folder: Path) -> str:
    recs = [json.loads(l) for f in sorted(Path(folder).glob("*.jsonl")) for l in f.read_text().splitlines()]
    if not recs:
        raise SystemExit(f"{folder}: no profile records (run pytest with -p overtake_tdc.ci_profile and TDC_PROFILE set)")
    tools_ = defaultdict(lambda: [0, 0.0])
    for r in (r for r in recs if r["ev"] == "tool"):
        tools_[_kind(r["cmd"])][0] += 1
        tools_[_kind(r["cmd"])][1] += r["cpu"]
    sims = [r for r in recs if r["ev"] == "sim"]
    tests = [r for r in recs if r["ev"] == "test"]
    lines = ["| what | runs | CPU-min |", "|---|---|---|",
             f"| ngspice (runner, every build folder) | {len(sims)} | {sum(r['cpu'] for r in sims) / 60:.1f} |"]
    lines += [f"| {k} | {n} | {c / 60:.1f} |" for k, (n, c) in sorted(tools_.items())]
    lines.append(f"| test workers' own CPU (Python) | {len(tests)} tests | {sum(r['self'] for r in tests) / 60:.1f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(summary(Path(sys.argv[1] if len(sys.argv) > 1 else "build/ci-profile")))
