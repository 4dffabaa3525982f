import pytest

from overtake_tdc import runner


@pytest.fixture
def build_dir(tmp_path, monkeypatch):
    """A private build/ for one test, so tests never see each other's results."""
    monkeypatch.setattr(runner, "BUILD", tmp_path / "build")
    return tmp_path / "build"
