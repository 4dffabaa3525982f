"""The flip-flop redesign study's inputs (cells/srff/study.py; the study itself is not in CI)."""
import pytest

from cells.srff import study


@pytest.mark.parametrize("name", sorted(study.CANDIDATES))
def test_every_candidate_netlist_is_complete(name):
    study.check_candidate(name)


def test_a_candidate_with_an_unset_parameter_is_refused():
    net, params, nodes, what = study.CANDIDATES["footers_delayed"]
    garbled = {"x": (net, {k: v for k, v in params.items() if k != "win"}, nodes, what)}
    with pytest.raises(ValueError, match="win"):
        study.check_candidate("x", garbled)


def test_a_candidate_with_a_missing_netlist_or_node_is_refused():
    net, params, nodes, what = study.CANDIDATES["current"]
    with pytest.raises(FileNotFoundError, match="gone.sp"):
        study.check_candidate("x", {"x": ("gone.sp", params, nodes, what)})
    with pytest.raises(ValueError, match="regeneration node 'zz'"):
        study.check_candidate("x", {"x": (net, params, ("zz", "sm"), what)})


def test_an_unknown_candidate_names_the_study():
    with pytest.raises(SystemExit, match="cells/srff/study.py: unknown candidate"):
        study.main(["--only", "nokit_candidate"])
