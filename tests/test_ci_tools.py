""".ci/check-tools: the EDA tools of the machine image, each named when it is missing."""
import os
import shutil
import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / ".ci" / "check-tools"


def _run(env_changes):
    env = dict(os.environ, **env_changes)
    return subprocess.run(["bash", str(SCRIPT)], env=env, capture_output=True, text=True)


def test_tools_of_this_machine_are_found():
    r = _run({})
    assert r.returncode == 0, r.stderr
    assert "ngspice 45" in r.stdout


def test_missing_simulator_is_named(tmp_path):
    # a PATH with every tool but ngspice
    for tool in ("klayout", "magic", "netgen"):
        (tmp_path / tool).symlink_to(shutil.which(tool))
    r = _run({"PATH": f"{tmp_path}:/usr/bin:/bin"})
    assert r.returncode == 1
    assert "MISSING ngspice 45" in r.stderr


def test_missing_kit_is_named():
    r = _run({"PDK_ROOT": "/nokit"})
    assert r.returncode == 1
    assert "/nokit/ihp-sg13g2" in r.stderr and "PDK_ROOT" in r.stderr
