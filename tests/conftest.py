import pytest

from overtake_tdc import runner


@pytest.fixture
def build_dir(tmp_path, monkeypatch):
    """A private build/ for one test, so tests never see each other's results."""
    monkeypatch.setattr(runner, "BUILD", tmp_path / "build")
    return tmp_path / "build"


# The short form of both TDCs, run once per session: their own tests and the unmet list's
# test read the same figures (build/results/), so nothing is simulated twice.
@pytest.fixture(scope="session")
def delayline_data():
    from overtake_tdc import tdc_flow
    from tdc_delayline import bench
    return tdc_flow.characterise(bench.design(), "ci", literal=False)


@pytest.fixture(scope="session")
def vernier_data():
    from overtake_tdc import tdc_flow
    from tdc_vernier import bench
    return tdc_flow.characterise(bench.design(), "ci", literal=False)


# The layouts of the cells and of both TDCs through DRC, LVS and extraction, built once per
# session: the layout tests and the LVS fault tests (test_lvs_faults.py) read the same GDS
# files. The tools run side by side, at most one process per core, to keep within the CI budget.
INVERTERS = ("dinv_unit", "dinv6", "dinv14", "gload_unit")
INV_ROW = ("gload_unit", "dinv_unit", "dinv6", "dinv14", "dinv6", "dinv_unit", "gload_unit")
INV_ROW_MIRRORED = (False, False, False, False, True, True, True)


def _side_by_side(tasks) -> None:
    import os
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)))) as pool:
        for f in [pool.submit(t) for t in tasks]:
            f.result()


@pytest.fixture(scope="session")
def cell_layouts():
    """{cell: CellResult} of the inverter cells, srff and therm2bin, and "inv_row": the inverter
    cells abutted in a row, DRC-checked together ({"drc": DrcResult, "gds", "gds_sha256", "cells"})."""
    from cells.decoder import layout as dec_layout
    from cells.inverter import layout as inv_layout
    from cells.srff import layout as ff_layout
    from overtake_tdc.layout import assemble, cellflow, drc
    res = {c: cellflow.prepare(inv_layout.build(c), inv_layout.NETLIST, c) for c in INVERTERS}
    res["srff"] = cellflow.prepare(ff_layout.build(), ff_layout.NETLIST, "srff")
    res["therm2bin"] = cellflow.prepare(dec_layout.build(), dec_layout.NETLIST, "therm2bin", stdcells=True)
    row_gds = assemble.row([inv_layout.build(c) for c in INV_ROW], "inv_row",
                           runner.BUILD / "layout" / "inv_row" / "inv_row.gds", INV_ROW_MIRRORED)
    row = {"gds": row_gds, "gds_sha256": cellflow.sha256(row_gds), "cells": INV_ROW}
    tasks = [lambda: row.setdefault("drc", drc.run(row_gds, "inv_row", cell="inv_row")),
             lambda: cellflow.run_drc(res["srff"]), lambda: cellflow.run_drc(res["therm2bin"])]
    for r in res.values():
        tasks += [lambda r=r: cellflow.run_lvs(r), lambda r=r: cellflow.run_pex(r)]
    _side_by_side(tasks)
    res["inv_row"] = row
    return res


@pytest.fixture(scope="session")
def tdc_layouts():
    """{block: (CellResult, floorplan)} of both TDCs: the layout tests, the LVS faults and the
    post-layout check of the specification (test_postlayout_spec.py) read the same run."""
    from overtake_tdc.layout import cellflow, topflow
    from tdc_delayline import layout as dl_layout
    from tdc_vernier import layout as vn_layout
    out = {}
    for lay in (dl_layout, vn_layout):
        top, plan = lay.build()
        out[lay.CELL] = (topflow.prepare(top, lay.NETLIST, lay.CELL), plan)
    _side_by_side([s for r, _ in out.values() for s in (lambda r=r: topflow.run_drc(r),
                                                       lambda r=r: cellflow.run_lvs(r),
                                                       lambda r=r: cellflow.run_pex(r))])
    return out


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    """The unmet list at the end of every run, whatever the tests did. pytest prints its own
    closing line ('N passed ...') after this hook, so that line stays the last one."""
    from overtake_tdc import unmet
    tr = terminalreporter
    tr.write_sep("=", "unmet list (spec/unmet.yaml against build/results, scope ci)")
    try:
        text = unmet.render(_final_verdict())
    except Exception as exc:  # noqa: BLE001 - the list must be printed or its failure said
        text = f"the unmet list could not be computed: {type(exc).__name__}: {exc}"
    for line in text.splitlines():
        tr.write_line(line)


# Outcomes of this run, test by test (the controller sees every worker's reports): an unbuilt
# row of the unmet list leaves it only when the test it names passed here.
_OUTCOMES: dict[str, str] = {}


def pytest_runtest_logreport(report):
    if report.failed:
        _OUTCOMES[report.nodeid] = "failed"
    elif report.skipped:
        _OUTCOMES.setdefault(report.nodeid, "skipped")
        if _OUTCOMES[report.nodeid] == "passed":
            _OUTCOMES[report.nodeid] = "skipped"
    elif report.when == "call":
        _OUTCOMES.setdefault(report.nodeid, "passed")


def _final_verdict():
    from overtake_tdc import unmet
    return unmet.verdict("ci", outcomes=dict(_OUTCOMES))


def pytest_sessionfinish(session, exitstatus):
    """The list must agree with the whole run: a row met by a test that passed, or a figure
    not met and not listed, fails the run even when every test passed."""
    if hasattr(session.config, "workerinput") or not _OUTCOMES:
        return          # a test worker, or a run that ran no test (collection only)
    from overtake_tdc import unmet
    try:
        agrees = unmet.run_agrees(_final_verdict(), _OUTCOMES)
    except Exception:  # noqa: BLE001 - a list that cannot be computed fails the run
        agrees = False
    if not agrees and session.exitstatus == 0:
        session.exitstatus = 1
