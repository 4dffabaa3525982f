# Both TDCs on the RC extracted view (typical)

The layout flows write two extracted views of every cell and block (`build/layout/<cell>/`):
`<cell>_pex.sp`, Magic's capacitance-only netlist (the view the checker judges, block
`<block>_pex`), and `<cell>_pex_rc.sp`, the RC view of `overtake_tdc/layout/pex_rc.py`:
Magic's `extresist` resistor network (wire and supply resistance, each net split into nodes)
with the C-only view's capacitors put on its nodes, every capacitance counted once. How the
capacitors are placed and why is in that module's docstring. This page compares the two
views with the same composite taps bench (`overtake_tdc/tdc_postlayout.py` `compare()`), at
typical only.

## What was run

```sh
# delay line: schematic, C-only, RC with ngspice's default solver and with KLU
PDK_ROOT=/opt/pdk TDC_JOBS=2 taskset -c 4,5 python -m overtake_tdc.postlayout_rc tdc_delayline --solver both
# Vernier: schematic, C-only, RC with KLU only
PDK_ROOT=/opt/pdk TDC_JOBS=2 taskset -c 4,5 python -m overtake_tdc.postlayout_rc tdc_vernier --solver klu
```

Code: the commits up to 89e9ff9 (the tables were printed again with `--reuse`, which reads
the views the flow left and the stored runs). Results: `build/layout/<block>/postlayout_rc.json`
(not committed). Two cores, a shared machine (other sessions' ngspice runs beside these).

## Figures

| block | view | LSB (ps) | offset (ps) | max abs DNL (LSB) | max abs INL (LSB) | ngspice CPU per run |
|---|---|---|---|---|---|---|
| delay line | schematic | 28.74 | -58.30 | 0.005 | 0.008 | 15 s |
| delay line | C-only | 31.95 | -80.26 | 0.010 | 0.010 | 22 s |
| delay line | RC, default solver | **34.25** | **-91.52** | 0.010 | 0.019 | 1148 s |
| delay line | RC, KLU | 34.25 | -91.45 | 0.010 | 0.019 | about 80 s (wall) |
| Vernier | schematic | 9.85 | 36.87 | 0.001 | 0.001 | 61 s |
| Vernier | C-only | 9.66 | 33.88 | 0.002 | 0.002 | 190 s |
| Vernier | RC, KLU | 9.12 | 29.77 | 0.023 | 0.109 | about 840 s (wall) |

The schematic and C-only rows are those of the datasheets' "After extraction" tables at
typical (`tdc_*/postlayout.json`), reproduced here by the same bench.

The KLU rows are marked as such because the runner refuses them: KLU's operating point
passes through dynamic gmin stepping with "singular matrix" warnings (delay line: two nodes
inside flip-flops; Vernier: three, one of them a STOP-line node), which the runner counts as an untrusted run, and then
completes. `postlayout_rc` reads those runs only for the RC view and only when every refused
line is such a warning (`tdc_postlayout.compare(accept=...)`); their CPU time is not stored,
so the figure given is the run folder's wall time (deck written to log closed).

**KLU against the default solver (delay line, the same deck):** LSB 34.2478 vs 34.2483 ps,
max |DNL| and max |INL| equal to 0.0002 LSB, but every tap and clock time moves by up to
0.085 ps (the STOP pin's own edge by 0.062 ps) and the offset by 0.075 ps: **over the
0.05 ps the KLU check allows**. KLU is therefore not taken as equal: the delay line's RC
figures are the default solver's; the Vernier's RC figures are KLU's only (its default-solver
run, at the delay line's ratio of about 14, would take about 3 CPU-hours and was not run),
good for LSB, DNL and INL to the digits above but not for the offset to better than about
0.1 ps.

## With the TopMetal1 supply buses

The figures above are of the layouts before the supply buses (7c5783b). With the buses
(`overtake_tdc/layout/power.py` `buses`; layouts of 5e51891, the delay line with one `clk`
label), the same commands on main at d03dbfc, KLU for both RC views:

```sh
PDK_ROOT=/opt/pdk TDC_JOBS=3 python -m overtake_tdc.postlayout_rc tdc_vernier --solver klu
PDK_ROOT=/opt/pdk TDC_JOBS=3 python -m overtake_tdc.postlayout_rc tdc_delayline --solver klu
```

| block | view | LSB (ps) | offset (ps) | max abs DNL (LSB) | max abs INL (LSB) | ngspice CPU per run |
|---|---|---|---|---|---|---|
| delay line | schematic | 28.74 | -58.30 | 0.005 | 0.008 | 12 s |
| delay line | C-only | 32.09 | -83.38 | 0.009 | 0.010 | 24 s |
| delay line | RC, KLU | 33.96 | -92.86 | 0.018 | 0.026 | refused by the runner |
| Vernier | schematic | 9.85 | 36.87 | 0.001 | 0.001 | 71 s |
| Vernier | C-only | 9.49 | 32.27 | 0.002 | 0.003 | 255 s |
| Vernier | RC, KLU | 9.14 | 28.84 | 0.012 | 0.058 | refused by the runner |

The buses halve the Vernier's RC bow (0.109 -> 0.058 LSB) but do not remove it: the limit
of issue 23 (within 0.025 LSB of the C-only INL) is not met (unmet row `vernier_rc_inl`).
The START line's stage delay on the RC view is flat (78.71-78.73 ps), the STOP line's
climbs along the line (69.47 ps at stage 1 to 69.69 ps at stage 14): the bow is the STOP
line's, while the supply resistance along either line now varies by at most 0.06 ohm
(docs/p2p-resistance.md). The buses add wire capacitance under them: the C-only delay
line's LSB moves 31.95 -> 32.09 ps, its clock net 145.9 -> 164.6 fF; the Vernier's C-only
LSB 9.66 -> 9.49 ps. The delay line's RC INL went from 0.019 to 0.026 LSB (its C-only
from 0.010 to 0.010): not analysed.

**Which supply.** The same RC view of the bus Vernier with its supply nets collapsed, each
`vdd.N` node to `vdd` and/or each `vss.N` to `vss` (the supply resistors dropped, every signal
wire's resistance kept), KLU at typical (`python -m tdc_vernier.rc_supply_diagnosis 'vdd|vss'`,
then `vdd`, then `vss`; a diagnosis, not a check):

| supply resistance kept | LSB (ps) | max abs DNL (LSB) | max abs INL (LSB) | STOP stage delay along the line (ps) |
|---|---|---|---|---|
| both (the RC view) | 9.14 | 0.012 | 0.058 | 69.47 -> 69.69 |
| vss only (vdd ideal) | 9.29 | 0.006 | 0.020 | 68.37 -> 68.41 |
| vdd only (vss ideal) | 9.58 | 0.011 | 0.040 | 68.04 -> 68.14 |
| neither | 9.75 | 0.004 | 0.004 | 66.90 -> 66.89 |

The signal wires' resistance leaves the C-only INL (0.003) as it is: the bow is the supply
network's, both rails, vdd's about twice vss's. A static resistance spread of 0.06 ohm cannot make
it (docs/p2p-resistance.md): the drop that builds along the line is a dynamic one, most likely
the flip-flops' and the lines' currents summed over the conversion on the shared rails.

## What the RC view changes

* **Capacitance counted once**: delay line 1172.5 fF in both views (Magic's own RC netlist:
  1869.3 fF); Vernier 2275.5 fF in both (Magic's: 3965.9 fF). The RC views hold 12,726 and
  39,564 resistors, 15,909 and 33,293 capacitors.
* **Delay line clock**: the C-only view has one clock node, read at 123.15 ps after the STOP
  pin; on the RC view each flip-flop's clock is read at its own bar (`clk.ff<k>`): 137.30 to
  138.40 ps (1.1 ps of skew across the 16 flip-flops). Before the layout carried one `clk`
  label, Magic made the root and the first tree level one node, and a bench reading `clk`
  read the root.
* **Delay line**: LSB 31.95 -> 34.25 ps (+7 %), INL 0.010 -> 0.019 LSB; the wire resistance
  slows every stage. The LSB row's limit was already not met on the C-only view (unmet list).
* **Vernier**: LSB 9.66 -> 9.12 ps (the START line slows more than the STOP line) and INL
  0.002 -> 0.109 LSB (limit 0.25 LSB), the largest change; the kit notes report the same
  order on an earlier Vernier layout (0.065 LSB) and trace it to the VDD and VSS rails. Which
  wires carry it here was not traced.

## Not done

* Corners other than typical; Monte Carlo on the RC view; the checker does not judge the RC
  view (no `postlayout` rows for it).
* The Vernier on the default solver (about 3 CPU-hours estimated).
* Two extractions of one layout differ: Magic's `extresist` moves a few resistor values by
  about 0.03 % from run to run (the RC view names its nodes by geometry, not by Magic's
  numbering, which is different on every run); the effect on the figures was not measured.
