"""The fixed list of planted faults: tests/cases/faults/<design>/<name>.<patch|py>.

Every file is a deliberate test bug applied to a COPY in a temporary folder, never a switch in
product code. Its first line says so ("DELIBERATE TEST BUG: ...", what it breaks); a line
`target: <check>` in its first lines names the one check it must fail:

* ``.patch`` -- a unified diff against committed files (paths from the repository root),
  applied with `patch -p1` to copies of exactly the files it names (apply_patch); a path
  ``kit/<path>`` names a file of the kit (under $PDK_ROOT/$PDK), copied the same way (the
  kit itself is never changed);
* ``.py`` -- a layout edit script defining ``apply(layout, top) -> str`` (klayout.db objects),
  run on a copy of the design's GDS; it returns what it changed.

Targets: ``lvs:size`` ``lvs:short`` ``lvs:open`` ``lvs:ports`` ``drc:<rule>`` (LVS or DRC of the
layout flow), ``spec:<row>`` (a row of spec/tdc.yaml), ``gate:<name>`` (a gate of spec/tdc.yaml),
``check:<design>.<name>`` (a design's own check that has no limit in spec/tdc.yaml, named by
the test that runs it, e.g. the decoder's logic against its rule).
"""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
FAULTS_DIR = Path(__file__).resolve().parent / "cases" / "faults"
DESIGNS = ("inverter", "srff", "decoder", "tdc_delayline", "tdc_vernier")
HEAD = "DELIBERATE TEST BUG"
KIT = "kit/"  # patched paths under the kit, not the repository (see source())


class FaultFileError(ValueError):
    """A fault file that cannot be read as one: the message names the file and the fix."""


@dataclass(frozen=True)
class Fault:
    path: Path
    design: str
    target: str
    what: str          # the first line, after the marker

    @property
    def name(self) -> str:
        return f"{self.design}/{self.path.name}"

    @property
    def kind(self) -> str:
        return "patch" if self.path.suffix == ".patch" else "layout"


def read(path: Path) -> Fault:
    path = Path(path)
    if path.suffix not in (".patch", ".py"):
        raise FaultFileError(f"{path}: a fault is a .patch or a .py layout edit script")
    design = path.parent.name
    if design not in DESIGNS:
        raise FaultFileError(f"{path}: folder {design!r} is no design; use one of {DESIGNS}")
    lines = path.read_text().splitlines()
    first = lines[0].lstrip("#\"' ") if lines else ""
    if not first.startswith(HEAD):
        raise FaultFileError(f"{path}: the first line must say '{HEAD}: <what it breaks>'")
    targets = [m.group(1) for l in lines[:8] if (m := re.match(r"^[#\s]*target:\s*(\S+)\s*$", l))]
    if len(targets) != 1:
        raise FaultFileError(f"{path}: expected one 'target: <check>' line among the first 8")
    if not re.fullmatch(r"(lvs:(size|short|open|ports)|drc:\S+|spec:\w+|gate:[\w.]+|check:\w+\.\w+)", targets[0]):
        raise FaultFileError(f"{path}: unknown target {targets[0]!r}")
    return Fault(path, design, targets[0], first[len(HEAD):].lstrip(": "))


def load_all(root: Path = FAULTS_DIR) -> list[Fault]:
    files = sorted(p for p in Path(root).glob("*/*") if p.is_file() and p.name != "README.md")
    return [read(p) for p in files]


def patched_files(fault: Fault) -> list[str]:
    names = re.findall(r"^\+\+\+ b/(\S+)", fault.path.read_text(), re.M)
    if not names:
        raise FaultFileError(f"{fault.path}: no '+++ b/<path>' header: not a unified diff from the repo root")
    return names


def source(rel: str) -> Path:
    """The file a patched path names: the repository's, or the kit's for kit/<path>."""
    if rel.startswith(KIT):
        from overtake_tdc import kit
        return kit.kit_dir() / rel[len(KIT):]
    return REPO / rel


def apply_patch(fault: Fault, dest: Path) -> dict[str, Path]:
    """Copies of the files the patch names, under dest (same relative paths), patched.
    Returns {repo-relative path: patched copy}."""
    patch = shutil.which("patch")
    if patch is None:
        raise FaultFileError("the program `patch` is missing: install the Debian package `patch`")
    out = {}
    for rel in patched_files(fault):
        src = source(rel)
        if not src.is_file():
            raise FaultFileError(f"{fault.path} patches {rel}, which is not in the repository (or the kit): no {src}")
        (dest / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(src, dest / rel)
        out[rel] = dest / rel
    # --fuzz=0: every context line must match today's file, or the fault is remade
    r = subprocess.run([patch, "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                        "-i", str(fault.path.resolve())], cwd=dest, capture_output=True, text=True)
    if r.returncode != 0:
        raise FaultFileError(f"{fault.path} does not apply to today's files: {r.stdout}{r.stderr}"
                             "-- remake the patch against the committed file")
    for rel, p in out.items():
        if p.read_bytes() == source(rel).read_bytes():
            raise FaultFileError(f"{fault.path} left {rel} unchanged")
    return out
