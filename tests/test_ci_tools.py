""".ci/check-tools: the EDA tools of the machine image, each named when it is missing, and the
versions the project is measured with held at both edges (ngspice 45; KLayout 0.30.x)."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / ".ci" / "check-tools"
TOOLS = ("ngspice", "klayout", "magic", "netgen")


def _run(env_changes):
    env = dict(os.environ, **env_changes)
    return subprocess.run(["/bin/bash", str(SCRIPT)], env=env, capture_output=True, text=True)


def _bin(tmp_path, fakes=None, drop=()):
    """The only PATH folder: the shell tools the script uses and the real EDA tools linked, some
    dropped, some replaced by a script printing a version (this machine has a second KLayout
    in /usr/bin, so /usr/bin cannot be on the PATH)."""
    d = tmp_path / "bin"
    d.mkdir()
    for tool in ("sed", "awk", "head", "grep"):
        (d / tool).symlink_to(shutil.which(tool))
    for tool in TOOLS:
        if tool in drop:
            continue
        if fakes and tool in fakes:
            (d / tool).write_text(f"#!/bin/sh\necho '{fakes[tool]}'\n")
            (d / tool).chmod(0o755)
        else:
            (d / tool).symlink_to(shutil.which(tool))
    return {"PATH": str(d)}


def test_tools_of_this_machine_are_found():
    r = _run({})
    assert r.returncode == 0, r.stderr
    assert "ngspice 45" in r.stdout


@pytest.mark.parametrize("tool", TOOLS)
def test_each_missing_tool_is_named(tmp_path, tool):
    r = _run(_bin(tmp_path, drop=(tool,)))
    assert r.returncode == 1
    assert "MISSING" in r.stderr and f"'{tool}' is not on PATH" in r.stderr
    assert r.stderr.count("MISSING") == 1          # the others are found


@pytest.mark.parametrize("banner, ok", [
    ("** ngspice-44 : Circuit level simulation program", False),
    ("** ngspice-45 : Circuit level simulation program", True),
    ("** ngspice-46 : Circuit level simulation program", False),
])
def test_ngspice_version_edges(tmp_path, banner, ok):
    r = _run(_bin(tmp_path, {"ngspice": banner}))
    assert (r.returncode == 0) is ok, r.stderr
    assert ("WRONG ngspice" in r.stderr) is not ok


@pytest.mark.parametrize("banner, ok", [
    ("KLayout 0.29.12", False), ("KLayout 0.30.0", True), ("KLayout 0.30.12", True), ("KLayout 0.31.0", False),
])
def test_klayout_version_edges(tmp_path, banner, ok):
    r = _run(_bin(tmp_path, {"klayout": banner}))
    assert (r.returncode == 0) is ok, r.stderr
    assert ("WRONG KLayout" in r.stderr) is not ok


def test_missing_kit_is_named():
    r = _run({"PDK_ROOT": "/nokit"})
    assert r.returncode == 1
    assert "/nokit/ihp-sg13g2" in r.stderr and "PDK_ROOT" in r.stderr
