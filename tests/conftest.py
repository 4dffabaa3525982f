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


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    """The unmet list at the end of every run, whatever the tests did. pytest prints its own
    closing line ('N passed ...') after this hook, so that line stays the last one."""
    from overtake_tdc import unmet
    tr = terminalreporter
    tr.write_sep("=", "unmet list (spec/unmet.yaml against build/results, scope ci)")
    try:
        text = unmet.render(unmet.verdict("ci"))
    except Exception as exc:  # noqa: BLE001 - the list must be printed or its failure said
        text = f"the unmet list could not be computed: {type(exc).__name__}: {exc}"
    for line in text.splitlines():
        tr.write_line(line)
