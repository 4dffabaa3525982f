"""The kit's PCell library (SG13_dev) inside this Python process.

The kit registers its PCells from a KLayout autorun macro; outside the KLayout application
the same module loads when its folders are on sys.path. It prints a harmless warning per
PCell about the missing ``psutil`` package (it only uses it to guess the calling program).
"""
from __future__ import annotations

import os
import sys
import tempfile
from functools import lru_cache

import klayout.db as kdb

from .. import kit

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


@lru_cache(maxsize=None)
def load() -> kdb.Library:
    for p in kit.klayout_python_dirs():
        if str(p) not in sys.path:
            sys.path.append(str(p))
    # KLayout writes the psutil warnings straight to the process's stdout: hold stdout and
    # stderr back during the import, and show them only if the import fails.
    with tempfile.TemporaryFile(mode="w+") as held:
        sys.stdout.flush()
        sys.stderr.flush()
        saved = [os.dup(1), os.dup(2)]
        os.dup2(held.fileno(), 1)
        os.dup2(held.fileno(), 2)
        try:
            import sg13g2_pycell_lib  # noqa: F401  (registers the library as a side effect)
            error = None
        except Exception as e:  # the kit module raises anything from a bad kit install
            error = e
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            for fd, old in ((1, saved[0]), (2, saved[1])):
                os.dup2(old, fd)
                os.close(old)
        if error is not None:
            held.seek(0)
            raise kit.KitError(
                f"the kit's PCell library did not load from {kit.klayout_python_dirs()[0]} ({error}); "
                f"check PDK_ROOT and that klayout (pip) is installed in this venv. Its output:\n{held.read()}"
            ) from error
    lib = kdb.Library.library_by_name(LIBRARY)
    if lib is None:
        raise kit.KitError(f"sg13g2_pycell_lib loaded but registered no library {LIBRARY!r}")
    return lib


def um(nm: int) -> str:
    """PCell parameters are strings in metres-with-suffix, e.g. 1000 nm -> '1u'."""
    return f"{nm / 1000:g}u"
