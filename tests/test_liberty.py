"""The Liberty reader (overtake_tdc/liberty.py) on a hand-written library and on the kit's."""
import pytest

from overtake_tdc import kit, liberty

SMALL = r"""
/* a comment */
library (tiny) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  operating_conditions (tiny) { voltage : 1.2; temperature : 25; }
  lu_table_template (T2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.11");
    index_2 ("0.001, 0.011");
  }
  cell (inv) {
    pin (A) { direction : "input"; capacitance : 0.002; rise_capacitance : 0.003; }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (T2x2) { values ( "0.1, 0.2", \
                                    "0.3, 0.4" ); }
        cell_fall (T2x2) { index_1 ("0.01, 0.21"); values ("1, 2", "3, 4"); }
      }
    }
  }
}
"""


def test_small_library_units_and_bilinear_lookup(tmp_path):
    p = tmp_path / "tiny.lib"
    p.write_text(SMALL)
    lib = liberty.load(p)
    assert lib.name == "tiny" and lib.voltage == 1.2 and (lib.slew_low, lib.slew_high) == (0.2, 0.8)
    inv = lib.cell("inv")
    assert inv["A"].capacitance == pytest.approx(3e-15)          # the larger of the three
    arc = inv["Y"].arcs[0]
    assert (arc.related, arc.sense) == ("A", "negative_unate")
    rise = arc.tables["cell_rise"]
    assert rise(0.01e-9, 1e-15) == pytest.approx(0.1e-9)           # grid points, in seconds
    assert rise(0.11e-9, 11e-15) == pytest.approx(0.4e-9)
    assert rise(0.06e-9, 6e-15) == pytest.approx(0.25e-9)          # the middle of the cell
    assert rise(0.21e-9, 1e-15) == pytest.approx(0.5e-9)           # extended beyond the grid
    fall = arc.tables["cell_fall"]                                 # own index_1 over the template's
    assert fall(0.11e-9, 1e-15) == pytest.approx(2e-9)
    assert lib.ramp_to_slew(100e-12) == pytest.approx(60e-12)
    assert lib.slew_to_ramp(60e-12) == pytest.approx(100e-12)
    with pytest.raises(liberty.LibertyError, match="no cell nand"):
        lib.cell("nand")


def test_bad_liberty_is_refused_naming_the_file(tmp_path):
    p = tmp_path / "broken.lib"
    p.write_text(SMALL.replace("pin (Y) {", "pin (Y) ", 1))
    with pytest.raises(liberty.LibertyError, match="broken.lib"):
        liberty.load(p)
    q = tmp_path / "ps.lib"
    q.write_text(SMALL.replace('"1ns"', '"1fs"'))
    with pytest.raises(liberty.LibertyError, match="units"):
        liberty.load(q)
    with pytest.raises(liberty.LibertyError, match="no such Liberty file"):
        liberty.load(tmp_path / "absent.lib")


def test_kit_views_read_as_printed():
    lib = liberty.load(kit.stdcell_liberty("tt_1p20_27"))
    assert lib.name == "sg13g2_stdcell_typ_1p20V_25C" and lib.voltage == 1.2 and lib.temperature == 25
    xor = lib.cell("sg13g2_xor2_1")
    arc = next(a for a in xor["X"].arcs if a.related == "A" and a.when == "!B")
    # the file's first value of this table: 0.0718354 ns at 0.0186 ns and 0.001 pF
    assert arc.tables["cell_rise"](0.0186e-9, 0.001e-12) == pytest.approx(71.8354e-12)
    assert 3e-15 < xor["A"].capacitance < 10e-15
    slow = liberty.load(kit.stdcell_liberty("ss_1p08_120"))
    assert slow.voltage == 1.08 and slow.temperature == 125
    with pytest.raises(kit.KitError, match="sf_1p08_m40"):
        kit.stdcell_liberty("sf_1p08_m40")
