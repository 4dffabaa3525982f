"""The SG13G2 technology for laygo2: its templates and grids in one object.

    tech = technology.load()
    tech.templates["nmos"].generate(name="MN0", params=dict(w=1000, l=130, nf=1))
    tech.grids["placement"], tech.grids["r12"], tech.grids["r23"]

Units are nanometres (laygo2 works in integers; the exported GDS has dbu = 1 nm).
"""
from __future__ import annotations

from functools import lru_cache

import laygo2.object as lo
from laygo2.object.technology import BaseTechnology

from . import grids, templates

LIBNAME = "sg13g2"


class SG13G2Technology(BaseTechnology):
    """laygo2's BaseTechnology builds the grids from our table; the templates are ours."""

    def __init__(self):
        super().__init__(tech_params={"templates": {LIBNAME: {}}, "grids": {LIBNAME: grids.grid_params()}},
                         libname=LIBNAME)

    def load_tech_templates(self, libname=None):
        tlib = lo.database.TemplateLibrary(name=libname or LIBNAME)
        for t in templates.all_templates():
            tlib.append(t)
        self.tech_templates = tlib
        return tlib

    @property
    def templates(self):
        return self.tech_templates

    @property
    def grids(self):
        return self.tech_grids


@lru_cache(maxsize=None)
def load() -> SG13G2Technology:
    return SG13G2Technology()
