"""Running the external layout tools: one place for paths, environment, logs and failures.

Every run goes to build/layout/<cell>/<step>/ with the tool's full output in <step>.log.
A missing tool or a run that dies raises ToolError naming the file to read and the fix.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from .. import kit, runner

# The machine's EDA Python, which the kit's run_drc.py / run_lvs.py are meant to run under.
EDA_PYTHON = Path(os.environ.get("TDC_EDA_PYTHON") or os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python")


# Reading a GDS with kit PCell variants re-runs the kit's PCell code, which is not safe in
# two threads at once (seen: "Impl not set!"): every reader in the flows holds this lock.
GDS_READ_LOCK = threading.Lock()


class ToolError(RuntimeError):
    """A layout tool is missing or failed to run (not: found violations)."""


def build_dir(cell: str, step: str) -> Path:
    """build/layout/<cell>/<step>/, emptied so no result of an earlier run can be read."""
    d = runner.BUILD / "layout" / cell / step
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def need(program: str | Path, what: str) -> str:
    p = Path(program)
    found = str(p) if p.is_absolute() and os.access(p, os.X_OK) else shutil.which(str(program))
    if not found:
        raise ToolError(
            f"{what} needs {program}, which is not on this machine (PATH={os.environ.get('PATH', '')}). "
            f"Install it, or point TDC_EDA_PYTHON at a Python that has klayout for the kit scripts."
        )
    return found


@dataclass
class Run:
    returncode: int
    log: Path
    seconds: float

    def text(self) -> str:
        return self.log.read_text(errors="replace")


def run(cmd: list[str], cwd: Path, log_name: str, stdin: str | None = None) -> Run:
    """Run cmd in cwd with the kit environment; stdout+stderr go to cwd/log_name. No time
    limit: a result never depends on how fast the machine is (the tool ends or fails)."""
    log = cwd / log_name
    t0 = time.monotonic()
    try:
        with open(log, "w") as fh:
            proc = subprocess.run(cmd, cwd=cwd, env=kit.tool_env(), stdout=fh, stderr=subprocess.STDOUT,
                                  input=stdin, text=True)
    except OSError as e:
        raise ToolError(f"could not start {cmd[0]}: {e}") from e
    return Run(proc.returncode, log, time.monotonic() - t0)
