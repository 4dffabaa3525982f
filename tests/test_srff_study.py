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


# ----------------------------------------------------------------------------- study_sigma
from cells.srff import study_sigma  # noqa: E402


def test_sigma_study_names_an_unknown_netlist():
    with pytest.raises(SystemExit, match="no study netlist 'nokit'"):
        study_sigma.netlist("nokit")


@pytest.mark.parametrize("kind", ["vt", "w", "l"])
def test_sensitivity_variant_shifts_exactly_one_device(tmp_path, kind):
    lines = study_sigma.netlist("in4").read_text().splitlines()
    out = study_sigma._variant(lines, "XMT", kind, tmp_path).read_text().splitlines()
    changed = [ln for ln in out if ln not in lines]
    if kind == "vt":
        assert changed == ["XMT tail gx_XMT vss vss sg13_lv_nmos w=8u l=0.13u ng=1", "Vsx_XMT gx_XMT clk 0.01"]
    elif kind == "w":
        assert changed == ["XMT tail clk vss vss sg13_lv_nmos w=8.08u l=0.13u ng=1"]
    else:
        assert changed == ["XMT tail clk vss vss sg13_lv_nmos w=8u l=0.132u ng=1"]


def test_group_netlists_draw_mismatch_on_their_group_only():
    """g_mt: mismatch on the tail alone (every other device mm_ok=0)."""
    devs = [ln.split() for ln in study_sigma.netlist("g_mt").read_text().splitlines() if ln.startswith("X")]
    assert [d[0] for d in devs if "mm_ok=0" not in d] == ["XMT"]
    assert len(devs) == 29
