"""The batch runner on a real (tiny) inverter-chain deck, and its refusals."""
import pytest

from overtake_tdc import deck, kit, runner, smoke


def test_chain_at_typical_and_extremes(build_dir):
    corners = kit.corners("typical,extremes")
    res = {r.job.corner: r for r in runner.run(smoke.chain_jobs(corners), progress=False)}
    assert set(res) == {c.name for c in corners}
    tt, ss, ff = (res[n]["tpd_fall"] * 1e12 for n in ("tt_1p20_27", "ss_1p08_120", "ff_1p32_m40"))
    # the kit notes: ~26 ps tt, ~41 ps ss/1.08/120, ~17 ps ff/1.32/-40 for this inverter
    assert 20 < tt < 32 and 33 < ss < 50 and 13 < ff < 22
    assert ff < tt < ss
    for r in res.values():
        assert (build_dir / "sim" / "smoke" / "inv_chain" / r.job.corner / "deck.log").is_file()
        assert (r.job.run_dir / ".spiceinit").is_file()


def test_results_keyed_by_deck_content(build_dir):
    c = kit.TYPICAL
    first = runner.run(smoke.chain_jobs(c), progress=False)[0]
    again = runner.run(smoke.chain_jobs(c), progress=False)[0]
    assert not first.reused and again.reused and again.values == first.values
    changed = runner.run(smoke.chain_jobs(c, wn="2u"), progress=False)[0]
    assert not changed.reused and changed.values != first.values


def test_syntax_error_names_deck_and_log(build_dir):
    c = kit.TYPICAL[0]
    bad = deck.build(c, "Vdd vdd 0 1.2\nX1 vdd out nosuchcell", "op\nprint v(vdd)", title="bad")
    job = runner.Job("smoke", "bad_syntax", c.name, bad, ("vdd",))
    with pytest.raises(runner.SimError) as err:
        runner.run([job], progress=False)
    msg = str(err.value)
    assert str(job.deck_path) in msg and str(job.log_path) in msg


def test_missing_measurement_is_an_error_not_a_number(build_dir):
    c = kit.TYPICAL[0]
    d = smoke.chain_deck(c).replace("meas tran iavg", "meas tran iavg_renamed")
    job = runner.Job("smoke", "missing_meas", c.name, d, smoke.MEASURES)
    with pytest.raises(runner.SimError, match=r"not found in the log: iavg"):
        runner.run([job], progress=False)
    assert not (job.run_dir / "result.json").exists()


def _never_crossing(d: str) -> str:
    """The chain deck with a measure of a level v(n1) never reaches (v(n1) saved with the rest)."""
    assert ".save " in d
    return d.replace("tran 1p 4n", "tran 1p 4n\nmeas tran never when v(n1)=5").replace(".save ", ".save v(n1) ")


def test_failed_measure_is_an_error(build_dir):
    c = kit.TYPICAL[0]
    d = _never_crossing(smoke.chain_deck(c))
    job = runner.Job("smoke", "failed_meas", c.name, d, smoke.MEASURES)
    with pytest.raises(runner.SimError, match="never.*failed|failed.*never"):
        runner.run([job], progress=False)


def test_one_failure_does_not_lose_the_others(build_dir):
    good = smoke.chain_jobs(kit.corners("typical,ff_1p32_m40"))
    bad = runner.Job("smoke", "inv_chain", "broken", "* empty\n.end\n", ("x",))
    with pytest.raises(runner.SimError, match="1 of 3 runs failed"):
        runner.run(good + [bad], progress=False)
    assert all((j.run_dir / "result.json").is_file() for j in good)


def test_monte_carlo_seed_is_fixed_and_matters(build_dir):
    c = kit.TYPICAL[0]
    def mc(seed, point):
        d = smoke.chain_deck(c, mismatch=True, seed=seed)
        return runner.Job("smoke", "mc", c.name, d, smoke.MEASURES, point=point)
    a, b, a2 = runner.run([mc(11, "a"), mc(12, "b"), mc(11, "a2")], progress=False)
    assert a.values == a2.values            # same seed, same sample
    assert a["tpd_fall"] != b["tpd_fall"]   # mismatch is really on
    with pytest.raises(ValueError, match="fixed seed"):
        smoke.chain_deck(c, mismatch=True)


def test_seeded_deck_is_parsed_once_with_the_same_draws(build_dir):
    """A seeded deck runs as its control block sourcing the circuit after the seed: the same
    sample to the last digit as the deck run as written (setseed + reset), another seed
    another sample, and an unseeded deck is written as it is."""
    c = kit.TYPICAL[0]
    def mc(seed, point, once=True):
        d = smoke.chain_deck(c, mismatch=True, seed=seed)
        return runner.Job("smoke", "mc_once", c.name, d, smoke.MEASURES, point=point, parse_once=once)
    once, twice, other = runner.run([mc(11, "once"), mc(11, "twice", False), mc(12, "other")], progress=False)
    assert once.values == twice.values and once["tpd_fall"] != other["tpd_fall"]
    assert (once.job.run_dir / runner.CIRCUIT_FILE).is_file()
    assert not (twice.job.run_dir / runner.CIRCUIT_FILE).exists()
    ctl = (once.job.run_dir / "deck.cir").read_text()
    assert "setseed 11\nsource circuit.cir\n" in ctl and "reset" not in ctl and ".lib" not in ctl
    assert once.job.key() != twice.job.key()            # the two ways never share a result
    plain = smoke.chain_deck(c)
    assert runner.deck_files(plain) == {"deck.cir": plain}


def test_optional_measure_may_fail_but_others_may_not(build_dir):
    c = kit.TYPICAL[0]
    d = _never_crossing(smoke.chain_deck(c))
    r = runner.run([runner.Job("smoke", "optional", c.name, d, smoke.MEASURES, optional=("never",))],
                   progress=False)[0]
    assert "never" not in r.values and r["tpd_fall"] > 0


def test_changed_included_netlist_is_not_reused(build_dir, tmp_path):
    c = kit.TYPICAL[0]
    sub = tmp_path / "cell.sp"
    sub.write_text(".subckt cell a y vdd vss\nXN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n"
                   "XP y a vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1\n.ends\n")
    body = deck.include(sub) + "Vdd vdd 0 1.2\nVin a 0 pulse(0 1.2 50p 20p 20p 1n 2n)\nX1 a y vdd 0 cell\nC1 y 0 5f"
    cmds = "tran 1p 1n\nmeas tran t when v(y)=0.6 fall=1"
    job = lambda: runner.Job("smoke", "include", c.name, deck.build(c, body, cmds, title="inc"), ("t",))
    first = runner.run([job()], progress=False)[0]
    assert runner.run([job()], progress=False)[0].reused
    sub.write_text(sub.read_text().replace("w=1u", "w=2u"))
    again = runner.run([job()], progress=False)[0]
    assert not again.reused and again["t"] < first["t"]


def test_save_names_every_vector_the_measures_read():
    """A transient deck saves the vectors its measures read (differential ones too, currents of
    sources), each once; a deck with another analysis, or commands that may read any vector,
    saves everything as before."""
    cmds = ("tran 5p 3n 0 20p\nmeas tran x when v(xdut.s0)=v(xdut.sb0) rise=1\n"
            "meas tran p avg i(vdut)\nmeas tran d find v(a,b) at=1n\nmeas tran y when v(xdut.s0)=0.6")
    assert deck.saves(cmds) == ".save v(xdut.s0) v(xdut.sb0) i(vdut) v(a) v(b)\n"
    assert deck.saves("op\nmeas tran x find v(a) at=1n") == ""
    assert deck.saves(cmds + "\nwrdata out.txt v(c)") == ""
    assert deck.saves("noise v(out) vin dec 10 1 1e9") == ""
    assert deck.saves("tran 1p 1n") == ""
    built = deck.build(kit.TYPICAL[0], "R1 a 0 1k", cmds, title="t")
    assert built.index(".save") < built.index(".control")


def test_spice_content_drops_comments_only():
    """Fingerprints of committed results hash what the simulator reads: a reworded comment or a
    blank line leaves it, a changed element, value or model line moves it."""
    base = "* a cell\n.subckt x a y vdd vss\nXM1 y a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    same = "* the cell, reworded\n\n.subckt x a y vdd vss\n  * inner note\nXM1 y a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    assert runner.spice_content(base) == runner.spice_content(same)
    for changed in (base.replace("w=1u", "w=1.005u"), base.replace("XM1 y a", "XM1 a y"),
                    base.replace(".ends", "C1 y 0 1f\n.ends")):
        assert runner.spice_content(changed) != runner.spice_content(base)
