"""Batch ngspice runner: one single-threaded ngspice process per job, ``nproc`` at a time.

Each job runs in ``build/sim/<block>/<bench>/<corner>[/<point>]/`` with the kit's
``.spiceinit`` beside the deck. Results are keyed by the content of the deck (and of the
start-up file and ngspice version), so a changed deck always runs again and an unchanged
one is taken from ``result.json``. A run that fails in any way raises ``SimError`` naming
the deck and its log; it never yields a number.
"""
from __future__ import annotations

import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import kit

REPO = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("TDC_BUILD", REPO / "build"))
PARSER_VERSION = "1"  # bump when parsing changes, so cached results are not reused

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({_NUM})\b")
# Lines by which ngspice tells that the run is not to be trusted, even when it exits 0.
_FATAL = [
    re.compile(p, re.I)
    for p in (
        r"\berror\b",
        r"timestep too small",
        r"no convergence",
        r"simulation\(s\) aborted",
        r"is not a valid .* ignored",
        r"\bfailed!",
        r"could not find",
        r"singular matrix",
    )
]


class SimError(RuntimeError):
    """One or more ngspice runs failed; the message names each deck and log."""


@dataclass
class Job:
    block: str
    bench: str
    corner: str
    deck: str
    measures: tuple[str, ...] = ()
    point: str = ""
    files: tuple[str, ...] = ()   # files the deck writes (wrdata) that must exist afterwards
    optional: tuple[str, ...] = ()  # measures that may legitimately fail (absent from values)
    parse_once: bool = True    # a seeded deck's circuit sourced after the seed (deck_files);
                               # False runs it as written (setseed + reset: parsed twice)

    @property
    def run_dir(self) -> Path:
        d = BUILD / "sim" / self.block / self.bench / self.corner
        return d / self.point if self.point else d

    @property
    def deck_path(self) -> Path:
        return self.run_dir / "deck.cir"

    @property
    def log_path(self) -> Path:
        return self.run_dir / "deck.log"

    def key(self) -> str:
        h = hashlib.sha256()
        for part in (self.deck, included_fingerprint(self.deck), kit.spiceinit().read_text(), ngspice_version(), PARSER_VERSION,
                     ",".join(self.measures), ",".join(self.files), ",".join(self.optional)):
            h.update(part.encode())
            h.update(b"\0")
        if not self.parse_once:
            h.update(b"parsed twice\0")
        return h.hexdigest()


@dataclass
class Result:
    job: Job
    values: dict[str, float]
    cpu_s: float
    reused: bool
    files: dict[str, Path] = field(default_factory=dict)

    def __getitem__(self, name: str) -> float:
        return self.values[name]


# A seeded deck (deck.control with a seed): `setseed N` then `reset`, which re-parses the circuit
# so that the mismatch draws follow the seed (the kit notes).
_SEEDED = re.compile(r"^setseed (\d+)\nreset\n", re.M)
CIRCUIT_FILE = "circuit.cir"


def deck_files(deck: str) -> dict[str, str]:
    """The files a deck is run as. A seeded deck is split in two: the circuit alone in
    circuit.cir, and deck.cir its control block, which sets the seed and then sources the
    circuit. ngspice then parses the circuit once, after the seed, where `setseed` + `reset`
    parsed it twice (the first time with unseeded draws, thrown away): the same draws and the
    same measurements to the last digit (docs/ci-speed.md), one parse less (4-5 s of CPU on a
    Vernier Monte Carlo deck). Any other deck is written as it is."""
    head, sep, ctl = deck.partition("\n.control\n")
    m = _SEEDED.search(ctl) if sep else None
    if m is None:
        return {"deck.cir": deck}
    title = head.splitlines()[0] if head else "*"
    control = ctl[:m.start()] + f"setseed {m.group(1)}\nsource {CIRCUIT_FILE}\n" + ctl[m.end():]
    return {"deck.cir": f"{title} (control block; the circuit is {CIRCUIT_FILE})\n.control\n" + control,
            CIRCUIT_FILE: head + "\n.end\n"}


def spice_content(text: str) -> str:
    """What the simulator reads of a netlist: its lines without comment lines (`*` first) and
    blank lines. Fingerprints of committed results hash this, so a reworded comment leaves them
    standing while any change to an element, a parameter or a model moves them."""
    return "\n".join(l for l in text.splitlines() if l.strip() and not l.lstrip().startswith("*"))


_INCLUDE = re.compile(r'^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?', re.I | re.M)


def included_fingerprint(text: str, depth: int = 0) -> str:
    """Content of every file a deck includes by absolute path (recursively), so that a
    changed netlist included by a deck invalidates its cached result. Kit files, found on
    ngspice's search path by relative name, are covered by the kit version in .spiceinit."""
    if depth > 8:
        return ""
    parts = []
    for name in _INCLUDE.findall(text):
        p = Path(name)
        if p.is_absolute() and p.is_file():
            body = p.read_text(errors="replace")
            parts.append(f"{p}:{hashlib.sha256(body.encode()).hexdigest()}")
            parts.append(included_fingerprint(body, depth + 1))
        elif p.is_absolute():
            parts.append(f"{p}:missing")
    return ";".join(parts)


@lru_cache(maxsize=None)
def ngspice_version() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise kit.KitError("ngspice is not on PATH: install ngspice 45 (this project is measured with it)")
    out = subprocess.run([exe, "-v"], capture_output=True, text=True, env=kit.tool_env()).stdout
    m = re.search(r"ngspice-(\S+)", out)
    return m.group(1) if m else out.strip()


def parse_log(text: str) -> tuple[dict[str, float], list[str]]:
    """Values printed as ``name = number`` and the lines that make the run untrustworthy."""
    values: dict[str, float] = {}
    problems: list[str] = []
    for line in text.splitlines():
        m = _VALUE_LINE.match(line)
        if m:
            values.setdefault(m.group(1).lower(), float(m.group(2)))
        if any(p.search(line) for p in _FATAL):
            problems.append(line.strip())
    return values, problems


def _about_optional(line: str, optional: tuple[str, ...]) -> bool:
    """A failed-measure line naming one of the job's optional measures."""
    words = set(re.findall(r"[\w.]+", line.lower()))
    return "meas" in line.lower() and any(o.lower() in words for o in optional)


def _check(job: Job, rc: int, log: str) -> dict[str, float]:
    values, problems = parse_log(log)
    problems = [p for p in problems if not _about_optional(p, job.optional)]
    missing = [m for m in job.measures if m.lower() not in values]
    bad = [m for m in job.measures if m.lower() in values and not math.isfinite(values[m.lower()])]
    absent = [f for f in job.files if not (job.run_dir / f).is_file()]
    reasons = []
    if rc != 0:
        reasons.append(f"ngspice exited with {rc}")
    reasons += problems[:5]
    if missing:
        reasons.append(f"measurement(s) not found in the log: {', '.join(missing)}")
    if bad:
        reasons.append(f"measurement(s) not finite: {', '.join(bad)}")
    if absent:
        reasons.append(f"output file(s) not written: {', '.join(absent)}")
    if reasons:
        raise SimError(f"{job.deck_path}: " + "; ".join(reasons) + f" (log: {job.log_path})")
    out = {m: values[m.lower()] for m in job.measures}
    out.update({m: values[m.lower()] for m in job.optional if m.lower() in values})
    return out


def _execute(job: Job) -> tuple[int, float]:
    """Run ngspice on the job's deck; return (exit code, CPU seconds of the child). No time
    limit: whether a run counts never depends on how fast the machine is."""
    with open(job.log_path, "w") as log:
        proc = subprocess.Popen(
            ["ngspice", "-b", job.deck_path.name], cwd=job.run_dir, stdout=log,
            stderr=subprocess.STDOUT, env=kit.tool_env(), start_new_session=True)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    if proc.returncode < 0:
        with open(job.log_path, "a") as log:
            log.write(f"\nerror: killed by signal {-proc.returncode}\n")
    return proc.returncode, usage.ru_utime + usage.ru_stime


def write_whole(path: Path, text: str) -> Path:
    """Write a file whole or not at all (a temporary file renamed over it): another process --
    a test worker, ngspice -- never reads it half written."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path


def run_one(job: Job) -> Result:
    """The job's result: from its folder if the same deck ran there, else from a new run.
    Several processes may ask for the same job at once (test workers): the folder's lock lets
    one run it while the others wait, then take its result."""
    job.run_dir.mkdir(parents=True, exist_ok=True)
    with open(job.run_dir / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _run_locked(job)


def _run_locked(job: Job) -> Result:
    key = job.key()
    res_path = job.run_dir / "result.json"
    if res_path.is_file():
        try:
            cached = json.loads(res_path.read_text())
        except json.JSONDecodeError:
            cached = {}
        if cached.get("key") == key and all((job.run_dir / f).is_file() for f in job.files):
            return Result(job, cached["values"], cached["cpu_s"], True,
                          {f: job.run_dir / f for f in job.files})
    job.run_dir.mkdir(parents=True, exist_ok=True)
    res_path.unlink(missing_ok=True)
    for f in job.files:
        (job.run_dir / f).unlink(missing_ok=True)
    (job.run_dir / CIRCUIT_FILE).unlink(missing_ok=True)
    for name, text in (deck_files(job.deck) if job.parse_once else {"deck.cir": job.deck}).items():
        (job.run_dir / name).write_text(text)
    shutil.copy(kit.spiceinit(), job.run_dir / ".spiceinit")
    rc, cpu = _execute(job)
    values = _check(job, rc, job.log_path.read_text(errors="replace"))
    write_whole(res_path, json.dumps({"key": key, "values": values, "cpu_s": cpu}, indent=1))
    return Result(job, values, cpu, False, {f: job.run_dir / f for f in job.files})


def workers_default() -> int:
    env = os.environ.get("TDC_JOBS")
    if env:
        return max(1, int(env))
    # the CPUs this process may run on (as `nproc`), not the host's count: a CI container or
    # taskset gives fewer
    return len(os.sched_getaffinity(0)) or 1


class _Progress:
    """One line, rewritten in a terminal and printed every ~10% otherwise."""

    def __init__(self, total: int, label: str, workers: int, enabled: bool):
        self.total, self.label, self.workers = total, label, workers
        self.enabled = enabled and total > 1
        self.done = self.reused = 0
        self.cpu = 0.0
        self.t0 = time.monotonic()
        self.tty = sys.stderr.isatty()
        self._last_pct = -1

    def update(self, r: Result | None):
        self.done += 1
        if r is not None:
            self.reused += r.reused
            self.cpu += 0 if r.reused else r.cpu_s
        if not self.enabled:
            return
        elapsed = time.monotonic() - self.t0
        left = elapsed / self.done * (self.total - self.done)
        msg = (f"[{self.label}] {self.done}/{self.total} jobs ({self.reused} reused), "
               f"{elapsed:.0f} s elapsed, ~{left:.0f} s left")
        pct = 10 * self.done // self.total
        if self.tty:
            sys.stderr.write("\r" + msg + ("\n" if self.done == self.total else ""))
            sys.stderr.flush()
        elif pct != self._last_pct:
            self._last_pct = pct
            print(msg, file=sys.stderr, flush=True)


def run(jobs: list[Job], workers: int | None = None, progress: bool = True) -> list[Result]:
    """Run jobs in parallel and return their results in the order given.

    Every job is run (or reused) even if some fail, so nothing already simulated is lost;
    then all failures are raised together.
    """
    if not jobs:
        return []
    dirs = [j.run_dir for j in jobs]
    if len(set(dirs)) != len(dirs):
        raise ValueError("two jobs share a run folder: give each a distinct corner/point")
    workers = workers or workers_default()
    label = f"{jobs[0].block}/{jobs[0].bench}"
    bar = _Progress(len(jobs), label, workers, progress)
    results: list[Result | None] = [None] * len(jobs)
    errors: list[str] = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futs = {pool.submit(run_one, j): i for i, j in enumerate(jobs)}
        for fut in as_completed(futs):
            try:
                results[futs[fut]] = fut.result()
                bar.update(results[futs[fut]])
            except Exception as exc:  # noqa: BLE001 - collected and re-raised below
                errors.append(str(exc))
                bar.update(None)
    if errors:
        more = f"\n... and {len(errors) - 10} more" if len(errors) > 10 else ""
        raise SimError(f"{len(errors)} of {len(jobs)} runs failed:\n" + "\n".join(errors[:10]) + more)
    return results  # type: ignore[return-value]
