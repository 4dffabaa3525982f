"""Layout flow on IHP SG13G2: a laygo2 technology, export to GDS, and the kit's DRC/LVS/extraction.

technology.load() -> templates and grids; export.write_gds(design, path); drc.run, lvs.run,
pex.extract, pex.simulate. See docs/layout-flow.md.
"""
