import pytest

from overtake_tdc import kit


def test_pvt_grid_and_subsets():
    assert len(kit.FULL) == 45
    assert len(set(c.name for c in kit.FULL)) == 45
    assert [c.name for c in kit.corners("typical")] == ["tt_1p20_27"]
    ext = {c.name for c in kit.corners("extremes")}
    assert {"ss_1p08_120", "ff_1p32_m40"} <= ext
    assert {c.process for c in kit.corners("extremes")} >= {"ss", "ff", "sf", "fs"}
    assert len(kit.corners("full")) == 45
    assert kit.corners("tt_1p20_27,ss_1p08_120,tt_1p20_27") == (kit.TYPICAL[0], kit.corner("ss_1p08_120"))


def test_lib_sections():
    c = kit.corner("sf_1p32_m40")
    assert (c.vdd, c.temp) == (1.32, -40)
    assert c.lib_line() == ".lib cornerMOSlv.lib mos_sf"
    assert c.lib_section(mismatch=True) == "mos_sf_mismatch"
    text = kit.mos_corner_lib().read_text()
    for p in kit.PROCESSES:
        assert f".LIB mos_{p}\n" in text and f".LIB mos_{p}_mismatch\n" in text


def test_unknown_corner_is_clear():
    with pytest.raises(kit.KitError, match="unknown corner 'tt_1p25_27'.*tt_1p20_27"):
        kit.corners("tt_1p25_27")
    with pytest.raises(kit.KitError, match="unknown process"):
        kit.Corner("xx", 1.2, 27)


def test_wrong_pdk_root_says_what_to_set(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.pdk_root.cache_clear()
    try:
        with pytest.raises(kit.KitError, match="Set PDK_ROOT"):
            kit.spiceinit()
    finally:
        monkeypatch.undo()
        kit.pdk_root.cache_clear()


def test_tool_env_forces_the_kit(monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    env = kit.tool_env()
    assert env["PDK"] == "ihp-sg13g2" and (kit.pdk_root() / "ihp-sg13g2").is_dir()
