# Layout flow (IHP SG13G2, laygo2 + the kit's KLayout decks + Magic)

Code: `overtake_tdc/layout/`. Tests: `tests/test_layout_*.py` (inputs in `tests/cases/layout/`).
Everything a run writes goes to `build/layout/<cell>/` (git-ignored: GDS, reports, logs,
extracted netlists are never committed).

## What the technology holds

All lengths are integers in nm; the GDS database unit is 1 nm. Every rule value is in
`rules.py` with the rule's name and its source beside it (`main` = the deck's
`docs/main_rules.md`, `extra` = `docs/extra_rules.md`, `deck` = the rule text in
`rule_decks/sg13g2_maximal.drc`, all under `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/`);
`tests/test_layout_rules.py` checks each value against the source it names and against the
deck's value file `rule_decks/sg13g2_tech_default.json`.

| item | value | from |
|---|---|---|
| placement grid | 510 x 410 | one column x one row |
| column (vertical tracks) | 510, tracks at 255 + k*510 | the PCell's S/D pitch at L = 0.13 um: Cnt.a + 2 Cnt.f + L |
| row (Metal2 tracks) | 410, at k*410 | max(M2.a + M2.b, V1.a + V1.b, V2.a + V2.b) |
| `r12`: Metal1 vertical / Metal2 horizontal | M1 210 wide, M2 200, via12 | M1 = V1.a + 2 V1.c (a 160 nm wire with 210 nm pads notches, M1.b); M2.a |
| `r23`: Metal3 vertical / Metal2 horizontal | M3 200, via23 | M3.a |
| wire end extension | 145 | via half width + end-cap enclosure (V1.c1, M2.c1, V2.c1, M3.c1) |
| via12 | Via1 190; M1 pad 210 x 290; M2 pad 290 x 200 | V1.a, V1.c, V1.c1, M2.c, M2.c1 |
| via23 | Via2 190; M2 pad 290 x 200; M3 pad 200 x 290 | V2.a, V2.c, V2.c1, M3.c, M3.c1 |

Layer numbers (`layers.py`) are those of the deck's `layers_def.drc`. Pins are written as a
shape on the `pin` purpose (e.g. 8/2) and a label on `text` (8/25), where the LVS deck reads
net names. The deck pairs pins by name only, so the port order is carried as well: each layout
generator declares its ports once, in the order of its `.subckt` line
(`export.declare_ports(dsn, names)` for a laygo2 design, `Top(name, ports)` for a block), and
every pin label of the top cell carries GDS property 1 = its index in that list (`ports.py`).
The writers refuse a pin whose net is not declared and a declared port without a pin.

Templates (`templates.py`, laygo2 `UserDefinedTemplate`s making `VirtualInstance`s):

* `nmos`, `pmos` (params `w` total width, `l`, `nf` fingers; nm): the kit PCell
  (`SG13_dev` nmos/pmos = sg13_lv_nmos/pmos, parameters `w`, `l`, `ng` as strings such as
  `'1u'`) placed by reference, plus what the PCell lacks: gate extensions, a poly bar tying
  all fingers, and one gate contact (Cont in a 300 nm poly pad, Cnt.d; 300 nm Metal1 pad,
  big enough for a Via1 with end caps and for M1.d) over column 0. The template's top edge
  is the *gate line*, 330 nm above the channel (M1.b from the S/D strips to the pad; then
  Cnt.e and Gat.d hold too). An nmos (R0) and a pmos mirrored about x (MX) abutting there
  share one gate contact. The far edge keeps Gat.c + Gat.b/2 = 270 nm, so mirrored rows keep
  Gat.b between poly ends; the height is rounded up to whole rows. The pmos template fills
  its N-well out to its far edge so it merges with an N-well tap. S/D strips (the PCell's
  Metal1) lie on the tracks; pins `S0, D0, S1, ...`, gate pin `G`. The PCell's geometry is
  measured on an instance at build time, not assumed.
* `ptap`, `ntap`: one column of substrate tie (P+ Activ in pSD, pSD.c1, and pSD tall
  enough for pSD.k in a single column) or N-well tie (N+ Activ in an N-well over the whole
  template, NW.e beyond the column ends), Activ 300 nm (Cnt.a + 2 Cnt.c) under a Metal1
  rail, centred on the template's middle row (pin `RAIL`). Place as arrays
  (`shape=[n, 1]`); columns merge into one strip.
* `via12`, `via23`: centred on the origin, as laygo2's routing grids place them.

Correct by construction means: wires on neighbouring tracks, each with a via pad at the
same place, keep the width/space/enclosure rules. `test_routing_grids_are_correct_by_construction`
fills 5 x 7 tracks of `r12` and `r23` with a via12 and a via23 stacked at every crossing, next
to abutted 1/2/3-finger devices (R0, MX, MY, R180) between tap rows: clean on the full deck.
Not covered by construction: two nets on one track, wires shorter than minimum area,
Metal2 pads of a lone via (use it on a wire).

## Drawing a cell

```python
import laygo2.object as lo
from overtake_tdc.layout import technology, export

tech = technology.load()
t, pg, r12 = tech.templates, tech.grids["placement"], tech.grids["r12"]
dsn = lo.Design(name="mycell", libname="overtake_tdc")
mn = t["nmos"].generate(name="MN0", params=dict(w=1000, l=130, nf=2))
dsn.place(mn, pg, [0, 2])                              # placement grid: columns, rows
dsn.route(grid=r12, mn=[[1, 4], [1, 8]])                 # Metal1 on track 1, rows 4..8
dsn.route(grid=r12, mn=[[0, 1], [3, 1]], via_tag=[True, True])  # Metal2 with via12 at both ends
dsn.pin(name="y", grid=r12, mn=[[1, 5], [1, 7]], netname="y")
export.declare_ports(dsn, ["y"])                         # the port order of its .subckt line
export.write_gds(dsn, "build/layout/mycell/mycell.gds")
```

`inverter.py` is the worked example (taps, nmos R0, pmos MX sharing the gate contact,
source straps on track 0, drain strap on track 1 across the gate line, Metal2 supply pins).
Kit standard cells go in as `lo.Instance(libname="sg13g2_stdcell", cellname="sg13g2_inv_1", ...)`;
the export copies them from the kit GDS at build time. `edit.drop(dsn, obj)` removes an
object (laygo2 has no removal).

The export (`export.py`) is our own: laygo2's gdspy writer drops rotation/mirroring and
skips paths and texts. It keeps one cell per distinct template instance, places it with
its transform (R0/R90/R180/R270/MX/MY/MXY) or as an instance array, writes kit PCells as
PCell variants, rectangles with laygo2's extensions, paths, texts, and pins as pin shape +
label. `tests/test_layout_export.py` checks, in all seven orientations, that every pin
laygo2 computes lies on exported Metal1.

## Running the checks

```sh
.venv/bin/python -m overtake_tdc.layout.inverter        # the whole flow on the test cell
.venv/bin/python -m overtake_tdc.layout.drc X.gds [--top C] [--antenna] [--density]
.venv/bin/python -m overtake_tdc.layout.lvs X.gds X.cdl [--top C]
.venv/bin/python -m overtake_tdc.layout.pex X.gds [--top C]
```

* **DRC** (`drc.run`): the kit's `run_drc.py` under `/opt/eda/bin/python` (override:
  `TDC_EDA_PYTHON`), main + extra rules, `--no_density` unless asked (density is a rule of
  a finished tile), `--antenna` on request. The verdict is read from `*_full.lyrdb`:
  violations per rule with marker boxes; the exit code must agree with it.
* **LVS** (`lvs.run`): `run_lvs.py --run_mode=deep`. It exits 0 on a mismatch, so the
  result is read from the log line *and* from the `.lvsdb` cross-reference (nets, devices,
  pins), and W/L of every paired device are compared (a wrong W is reported as
  `N0: W 1.2u in layout vs 1u in schematic`; the nets the deck flags only because such a
  device hangs on them, everything on them paired, are counted apart from bad nets). CDL:
  `.SUBCKT`, devices with the `M` prefix and kit model names, `lvs.stdcell_include()` for the
  standard cells. **Port order**: `lvs.run` reads the order the layout declares from the GDS
  top cell and compares it with the CDL's `.SUBCKT <top>` line; a difference makes the result
  a mismatch (`port order: layout (a y vdd vss) vs schematic (y a vdd vss)`). A layout with
  pins but no declared order, an index twice or missing, or a CDL without the top's `.SUBCKT`
  line raises `ToolError` before the deck runs; a `.lvsdb` that does not read or holds no
  cross-reference of the top, and a log without exactly one of the deck's verdict lines, raise
  it after.
* **Extraction** (`pex.extract`): Magic (`ext2spice lvs`, then `cthresh 0`, with coupling),
  on a flattened copy of the layout (a device is split over the template cell and the
  PCell; Magic's hierarchical extractor would not join it). Magic rather than klayout-pex:
  it is installed, takes < 1 s, and writes kit model calls that simulate as they are;
  klayout-pex needs a separate Python 3.12 environment. Capacitance only (to substrate and
  coupling), no wire resistance. The cell flows (`cellflow.run_pex`) write the extracted
  subcircuit with the port order the layout declares, and refuse (`ToolError`) when it is not
  the schematic's: no reordering of the extracted ports can hide a port mismatch.
* **RC view** (`pex_rc.extract`, `cellflow.run_pex_rc`, run by both flows after the C-only
  extraction, `<cell>_pex_rc.sp` beside `<cell>_pex.sp`, same name and port order): Magic's
  `extresist` resistor network (wire and supply resistance) on the same flattened layout,
  with the C-only view's capacitors put on its nodes, each counted once (Magic's own RC
  netlist counts the coupling capacitance twice: 1869 fF against 1173 fF on the delay line).
  The module docstring says how the capacitors are placed and why; the written view is
  checked against the C-only one (total and per net within 1 %) and for every port and
  labelled net by name. A net must be labelled at one place (`pex_rc.labels_once`; a port's
  several pins excepted): two labels make Magic join the two places into one node. Figures
  of both views: [postlayout-rc.md](postlayout-rc.md). Measured (December 2026, shared
  machine): delay line 13 s (Magic about 6 s of it), Vernier 57 s (Magic 39 s); a cell well
  under a second.
* **Simulation** (`pex.simulate`): one ngspice run beside the kit `.spiceinit`; the runner's
  log reader decides whether it is to be trusted.

A missing tool, a missing input or a run that dies raises `tools.ToolError` naming the file
to read and the fix; found violations are results, not errors.

## Measured (this machine, December 2026)

Inverter (nmos 1 um / pmos 1.4 um, L 0.13 um; 1.02 x 5.33 um):

| step | time |
|---|---|
| draw + export | 0.3 s |
| DRC, full deck (862 rules), no density | 11.5 s quiet machine, up to 27 s under load |
| LVS, deep | 3.3-4.4 s (mismatching runs up to 7 s) |
| Magic extraction | 0.3-0.6 s |
| two transients (schematic, extracted) | 0.6-1.0 s |
| all `tests/test_layout_*.py` (75 tests, 2 cores, loaded machine) | 75 s |

Results: DRC clean, LVS match (4/4 nets, 2/2 devices), 6 extracted capacitances, 0.99 fF
in all. FO1 delay at tt, 1.2 V, 27 C (driver and load are copies of the same cell):
schematic tpHL 25.1 ps / tpLH 24.3 ps, extracted 28.4 ps / 27.7 ps.

Planted faults (`tests/test_layout_drc.py`, `tests/test_layout_lvs.py`): Metal1 10 nm under
M1.b -> only M1.b, markers only in that gap (a probe at exactly M1.b beside it passes);
input shorted to output -> 3 layout nets vs 4, net `a,y`; output strap opened -> 5 vs 4;
nmos W 1.2 um against 1 um -> connectivity matches, size mismatch on N0 W.

Schematic-copy faults (`tests/test_lvs_faults.py`, patches in `tests/cases/faults/<design>/`
applied to copies; the layout, the GDS the session's DRC passed, is untouched): on each of
the five designs (dinv6, srff, therm2bin, both TDCs) one device's W and one device's L 5 nm
over the layout's (the smallest drawable step; the kit deck sets no tolerance for MOS, only
for inductors and diodes) fail LVS on exactly the stepped devices with both values (dinv6 six
unit devices, srff one, the decoder one inside the kit's `sg13g2_and2_1`, through a patched
copy of the kit CDL, the TDCs one per flip-flop: 16 and 24), no bad net; two ports swapped in
the `.subckt` line fail on the port order alone. The edges: an order that agrees passes, a
layout without an order, with an index twice or missing, a truncated `.lvsdb`, one without
its cross-reference and a log without the verdict each raise `ToolError`. Measured: the 15
fault runs take 110-116 s on one core (the blocks' six about 70 s of it); they run one per core.

Planted faults in every layout itself (`tests/test_layout_faults.py`): four edit scripts per
design in `tests/cases/faults/<design>/` (inverter = dinv6, srff, decoder, both TDCs), each
run on a copy of the design's GDS and failing only its target: `missized` (one device's Activ
5 nm longer, W +5 nm; in a TDC inside a private copy of one inverter; in the decoder in the
kit nand2 as placed, since a renamed kit cell has no schematic partner) -> size mismatch on
that device's W, DRC clean; `short` (two nets bridged at legal width) -> the merged net,
DRC clean; `open` (a via removed) -> one net split, DRC clean; `spacing` (a loose bar one
grid step under M1.b/M2.b/M3.b) -> that rule alone, at the bar, LVS match. The copies' DRC
runs in two runs of the flow's own step (cells: full deck; TDCs: with antenna rules), every
copy placed unflattened in one wrapper and each marker laid to its copy by the cell that
holds it; on one core the module takes about 7 minutes (TDC copies' DRC 172-180 s, cell
copies' 61-64 s, 20 LVS runs 125-165 s, building the five layouts 26-30 s).

## Limits

* MOS templates support L = 0.13 um only: the column grid is the PCell's S/D pitch, which
  grows with L (0.38 um + L). Longer L needs its own column pitch.
* nmos and pmos gates are tied when the two abut at the gate line; separate gates need a
  spacer row or a non-abutting placement.
* No wire resistance in the C-only extracted netlist (the one the checker judges); the RC
  view has it and is compared, not judged ([postlayout-rc.md](postlayout-rc.md)). The
  point-to-point resistance check (`overtake_tdc/layout/p2p_check.py`,
  [p2p-resistance.md](p2p-resistance.md)) reads Magic's RC extraction of the TDCs: the
  spread of the clock paths and of the supply resistance along each delay line against gates
  of their own.
