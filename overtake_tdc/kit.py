"""The one place that knows the IHP SG13G2 kit: paths, model corners and the PVT grid.

Everything that runs a tool asks this module for paths and for the environment, so a
wrong or missing PDK_ROOT fails in one place with one message.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

PDK_NAME = "ihp-sg13g2"
DEFAULT_PDK_ROOT = "/opt/pdk"  # where the kit lies on machines of this kind

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
VDDS = (1.08, 1.20, 1.32)
TEMPS = (-40, 27, 120)
VDD_NOM = 1.20
TEMP_NOM = 27


class KitError(RuntimeError):
    """The kit (or a tool around it) is not where or what the project expects."""


# ----------------------------------------------------------------------------- paths
@lru_cache(maxsize=None)
def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", DEFAULT_PDK_ROOT)
    probe = Path(root) / PDK_NAME / "libs.tech" / "ngspice" / ".spiceinit"
    if not probe.is_file():
        raise KitError(
            f"PDK_ROOT={root!r} does not hold {PDK_NAME} (missing {probe}). "
            f"Set PDK_ROOT to the folder that contains {PDK_NAME}/, "
            f"e.g. `export PDK_ROOT={DEFAULT_PDK_ROOT}`."
        )
    return Path(root)


def kit_dir() -> Path:
    return pdk_root() / PDK_NAME


def _must_exist(p: Path) -> Path:
    if not p.exists():
        raise KitError(f"kit file {p} is missing: is {PDK_NAME} under PDK_ROOT complete?")
    return p


def spiceinit() -> Path:
    """ngspice start-up file that loads the PSP OSDI models and sets the search path."""
    return _must_exist(kit_dir() / "libs.tech" / "ngspice" / ".spiceinit")


def models_dir() -> Path:
    return _must_exist(kit_dir() / "libs.tech" / "ngspice" / "models")


def mos_corner_lib() -> Path:
    return _must_exist(models_dir() / "cornerMOSlv.lib")


def stdcell_spice() -> Path:
    return _must_exist(kit_dir() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice")


# The kit's Liberty views of the standard cells and the PVT corner each stands for (process,
# supply; the views are characterised at 25 / 125 / -40 C against the grid's 27 / 120 / -40 C).
# The skewed process corners (sf, fs) have no view.
STDCELL_LIBERTY = {"tt_1p20_27": "typ_1p20V_25C", "ss_1p08_120": "slow_1p08V_125C",
                   "ff_1p32_m40": "fast_1p32V_m40C"}


def stdcell_liberty(corner_name: str) -> Path:
    """The Liberty file of the kit's standard cells that stands for `corner_name`."""
    if corner_name not in STDCELL_LIBERTY:
        raise KitError(f"no Liberty view of the standard cells stands for {corner_name}: the kit has "
                       f"{', '.join(f'{v} ({k})' for k, v in STDCELL_LIBERTY.items())}")
    return _must_exist(kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib"
                       / f"sg13g2_stdcell_{STDCELL_LIBERTY[corner_name]}.lib")


def stdcell_cdl() -> Path:
    return _must_exist(kit_dir() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl")


def stdcell_gds() -> Path:
    return _must_exist(kit_dir() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds")


def klayout_tech_dir() -> Path:
    return _must_exist(kit_dir() / "libs.tech" / "klayout")


def klayout_python_dirs() -> tuple[Path, Path]:
    """Folders to put on sys.path so the kit's PCell library (SG13_dev) loads in klayout.db."""
    py = klayout_tech_dir() / "python"
    return _must_exist(py), _must_exist(py / "pycell4klayout-api" / "source" / "python")


def drc_rule_values() -> Path:
    """JSON with the value of every rule of the kit's KLayout DRC deck."""
    return _must_exist(klayout_tech_dir() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json")


def drc_script() -> Path:
    return _must_exist(klayout_tech_dir() / "tech" / "drc" / "run_drc.py")


def lvs_script() -> Path:
    return _must_exist(klayout_tech_dir() / "tech" / "lvs" / "run_lvs.py")


def magicrc() -> Path:
    return _must_exist(kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc")


def tool_env() -> dict[str, str]:
    """Environment for every kit tool. PDK is forced: this machine defaults to sky130A."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = PDK_NAME
    env["KLAYOUT_PATH"] = str(kit_dir() / "libs.tech" / "klayout")
    return env


# ---------------------------------------------------------------------------- corners
def _vtag(v: float) -> str:
    return f"{v:.2f}".replace(".", "p")


def _ttag(t: int) -> str:
    return f"m{-t}" if t < 0 else str(t)


@dataclass(frozen=True, order=True)
class Corner:
    """One PVT point. Its name (e.g. ``ss_1p08_120``, ``ff_1p32_m40``) names folders and files."""

    process: str
    vdd: float
    temp: int

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise KitError(f"unknown process corner {self.process!r}; use one of {', '.join(PROCESSES)}")

    @property
    def name(self) -> str:
        return f"{self.process}_{_vtag(self.vdd)}_{_ttag(self.temp)}"

    def lib_section(self, mismatch: bool = False) -> str:
        """Section of cornerMOSlv.lib: mos_tt, or mos_tt_mismatch for per-device mismatch."""
        return f"mos_{self.process}" + ("_mismatch" if mismatch else "")

    def lib_line(self, mismatch: bool = False) -> str:
        return f".lib cornerMOSlv.lib {self.lib_section(mismatch)}"

    def __str__(self) -> str:
        return self.name


FULL = tuple(Corner(p, v, t) for p in PROCESSES for v in VDDS for t in TEMPS)
TYPICAL = (Corner("tt", VDD_NOM, TEMP_NOM),)
# Slowest and fastest corners, plus the two skewed process corners where the n/p imbalance
# bites hardest: low supply (least overdrive) and cold (highest threshold).
EXTREMES = (
    Corner("ss", 1.08, 120),
    Corner("ff", 1.32, -40),
    Corner("sf", 1.08, -40),
    Corner("fs", 1.08, -40),
)
SUBSETS = {"typical": TYPICAL, "extremes": EXTREMES, "ci": TYPICAL + EXTREMES, "full": FULL}
_BY_NAME = {c.name: c for c in FULL}


def corner(name: str) -> Corner:
    try:
        return _BY_NAME[name]
    except KeyError:
        raise KitError(
            f"unknown corner {name!r}: a corner is process_vdd_temp from the PVT grid, "
            f"e.g. tt_1p20_27 or ss_1p08_120 (processes {PROCESSES}, VDD {VDDS} V, T {TEMPS} C)"
        ) from None


def corners(spec: str | list[str] | tuple[str, ...]) -> tuple[Corner, ...]:
    """Named subset ('typical', 'extremes', 'ci', 'full'), one corner name, or a comma list."""
    if isinstance(spec, str):
        spec = [s.strip() for s in spec.split(",") if s.strip()]
    out: list[Corner] = []
    for item in spec:
        chosen = SUBSETS.get(item) or (corner(item),)
        out.extend(c for c in chosen if c not in out)
    if not out:
        raise KitError("empty corner list: name a subset (typical, extremes, ci, full) or corners")
    return tuple(out)
