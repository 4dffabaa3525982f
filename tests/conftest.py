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


@pytest.fixture(scope="session")
def tdc_layouts():
    """Both TDC layouts drawn, then DRC (with antenna rules), LVS and Magic extraction, the tools
    side by side at most one process per core: {name: (CellResult, floorplan)}. The layout
    tests and the post-layout check of the specification read the same run."""
    import os
    from concurrent.futures import ThreadPoolExecutor
    from overtake_tdc.layout import cellflow, topflow
    from tdc_delayline import layout as dl_layout
    from tdc_vernier import layout as vn_layout
    out = {}
    for lay in (dl_layout, vn_layout):
        top, plan = lay.build()
        out[lay.CELL] = (topflow.prepare(top, lay.NETLIST, lay.CELL), plan)
    steps = [s for r, _ in out.values() for s in (lambda r=r: topflow.run_drc(r), lambda r=r: cellflow.run_lvs(r),
                                                  lambda r=r: cellflow.run_pex(r))]
    with ThreadPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)))) as pool:
        for f in [pool.submit(s) for s in steps]:
            f.result()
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
