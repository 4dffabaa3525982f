"""Noise of the delay inverters and the transient-noise jitter method (overtake_tdc/jitter.py).

1. `.noise` of the static inverter at its trip point with its real load (the next stage):
   the output-voltage PSD, and the short-circuit output noise current in the white band --
   the PSD each trnoise source must carry.
2. Check of the method: the same static inverter pair in a transient with a trnoise current
   source at each output; the Welch PSD of the output must match `.noise` within 1 dB over
   1-10 GHz (the band of a 30 ps edge; flicker is 13 dB down there, and trnoise is white).
3. Jitter of a switching line: a chain with a trnoise source on every stage output, many
   edges in one transient; sigma of the edge time after 1 and after 15 stages, and the
   same run without noise to show the simulator's own timing floor.

    python -m cells.inverter.noise [--cell dinv6] [--long]
"""
from __future__ import annotations

import argparse
from dataclasses import replace
from pathlib import Path

import numpy as np

from overtake_tdc import deck, jitter, kit, runner, simview

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "inverter.sp"
BLOCK = "inverter_noise"
F_WHITE = 1e9
BAND = (1e9, 10e9)
NT = 1e-12           # noise step: 1/(4 NT) = 250 GHz, far above the band of an edge
SEED = 1             # numpy seed of every noise sequence here (overtake_tdc/jitter.py): runs repeat bit for bit


def _static_body(cell: str, vm: float | str, merged: bool = False) -> str:
    """`merged`: the nominal simulation view (overtake_tdc/simview.py) for the transients; the
    .noise decks keep every unit device, whose noise sources add."""
    return (deck.include(simview.merged_file(NETLIST) if merged else NETLIST) + "Vdd vdd 0 {vdd}\n"
            f"Vin in 0 dc {vm} ac 1\n"
            f"X1 in out vdd 0 {cell}\n"
            f"X2 out load vdd 0 {cell}\n")


def trip_point(c: kit.Corner, cell: str) -> float:
    cmds = f"dc vin 0 {c.vdd} 0.0005\nmeas dc vm when v(out)=v(in)"
    r = runner.run([runner.Job(BLOCK, "trip_point", c.name,
                               deck.build(c, _static_body(cell, 0), cmds, title=f"{cell} trip point"),
                               ("vm",), point=cell)], progress=False)[0]
    return r["vm"]


def noise_psd(c: kit.Corner, cell: str) -> dict:
    """Output-voltage PSD of the loaded static inverter at its trip point (file), and the
    short-circuit output noise current at F_WHITE (A^2/Hz)."""
    vm = trip_point(c, cell)
    out_cmds = ("noise v(out) vin dec 20 1e7 1e11\nsetplot noise1\n"
                "wrdata spectrum.txt onoise_spectrum")
    short = (deck.include(NETLIST) + "Vdd vdd 0 {vdd}\n"
             f"Vin in 0 dc {vm:.5f} ac 1\nVo out 0 dc {vm:.5f}\nX1 in out vdd 0 {cell}\n"
             "* short-circuit output noise current, read as a voltage (bench-only CCVS)\n"
             "Hn ni 0 Vo 1\n")
    sc_cmds = (f"noise v(ni) vin lin 1 {F_WHITE:g} {F_WHITE:g}\nsetplot noise1\n"
               "let sid = onoise_spectrum^2\nprint sid")
    jobs = [runner.Job(BLOCK, "noise_out", c.name,
                       deck.build(c, _static_body(cell, f"{vm:.5f}"), out_cmds, title=f"{cell} .noise"),
                       (), point=cell, files=("spectrum.txt",)),
            runner.Job(BLOCK, "noise_short", c.name,
                       deck.build(c, short, sc_cmds, title=f"{cell} short-circuit noise"), ("sid",), point=cell)]
    out, sc = runner.run(jobs, progress=False)
    data = np.loadtxt(out.files["spectrum.txt"])
    return {"vm": vm, "f": data[:, 0], "psd": data[:, 1] ** 2, "s_i": sc["sid"]}


TABLE_POINTS = 25    # input voltages 0..VDD of the switching-noise table


def noise_table(c: kit.Corner, cell: str, points: int = TABLE_POINTS) -> jitter.Modulated:
    """Short-circuit output noise current (white band, F_WHITE) of the inverter with its output
    held at VDD/2 -- where an edge is timed -- against its input voltage 0..VDD: the PSD a
    switching stage's noise source follows (jitter.Modulated; the input node is filled in by
    the bench). At the trip point it is the static PSD of noise_psd (the curve's minimum: both
    devices at Vgs = Vm); with the input at a rail the conducting device alone gives 2.7x
    (NMOS) and 3.7x (PMOS) of it at typical, 3.3x and 4.4x at ss_1p08_120, up to 7.6x at
    sf_1p08_m40 (dinv6; README.md)."""
    body = (deck.include(NETLIST) + "Vdd vdd 0 {vdd}\n"
            f"Vin in 0 dc 0 ac 1\nVo out 0 dc {c.vdd / 2:.5f}\nX1 in out vdd 0 {cell}\n"
            "* short-circuit output noise current, read as a voltage (bench-only CCVS)\n"
            "Hn ni 0 Vo 1\n")
    vs = [c.vdd * k / (points - 1) for k in range(points)]
    cmds = []
    for k, v in enumerate(vs):
        cmds += [f"alter vin dc = {v:.6f}", f"noise v(ni) vin lin 1 {F_WHITE:g} {F_WHITE:g}",
                 f"let sid{k} = onoise_spectrum^2", f"print sid{k}", "setplot const"]
    r = runner.run([runner.Job(BLOCK, "noise_table", c.name,
                               deck.build(c, body, "\n".join(cmds), title=f"{cell} switching noise table"),
                               tuple(f"sid{k}" for k in range(points)), point=cell)], progress=False)[0]
    return jitter.Modulated("", tuple(vs), tuple(r[f"sid{k}"] for k in range(points)))


def _follows(s_i, node: str, input_node: str):
    """(node, PSD) of a stage's noise source: a constant PSD, or a table following its input."""
    return (node, replace(s_i, input=input_node) if isinstance(s_i, jitter.Modulated) else s_i)


def trnoise_psd(c: kit.Corner, cell: str, vm: float, s_i, tstop: float = 160e-9,
                nt: float = NT) -> tuple[np.ndarray, np.ndarray]:
    """Output PSD of the static stage pair at vm with a noise source on both outputs: `s_i` a
    constant PSD or a noise_table (each source following its own stage's input)."""
    # both stages carry their noise, as in .noise: the load stage, also biased at its trip
    # point, couples its own output noise back through its gate-drain capacitance
    srcs = [_follows(s_i, "out", "in"), _follows(s_i, "load", "out")]
    body = (_static_body(cell, f"{vm:.5f}", merged=True).replace(" ac 1", "")
            + jitter.noise_sources("noise", srcs, nt, tstop, SEED) + "\n")
    cmds = (f"tran {nt:.3e} {tstop:.3e} 0 {nt:.3e}\n"
            "linearize v(out)\nwrdata vout.txt v(out)")
    r = runner.run([runner.Job(BLOCK, "trnoise_static", c.name,
                               deck.build(c, body, cmds, title=f"{cell} trnoise static"), (),
                               point=cell, files=("vout.txt",))], progress=False)[0]
    d = np.loadtxt(r.files["vout.txt"])
    t, v = d[:, 0], d[:, 1]
    keep = t > 5e-9           # skip the start-up
    return jitter.welch_psd(v[keep], t[1] - t[0], segments=8)


def psd_check(c: kit.Corner, cell: str = "dinv6", tstop: float = 60e-9) -> dict:
    """The noise sources as the TDC benches use them (following their stage's input by
    noise_table) on the static pair at its trip point, against `.noise` of the same pair."""
    ref = noise_psd(c, cell)
    f, p = trnoise_psd(c, cell, ref["vm"], noise_table(c, cell), tstop)
    # .noise on the Welch bins (log-log interpolation), so both means weigh the same bins
    ref_on_f = np.exp(np.interp(np.log(np.maximum(f, 1.0)), np.log(ref["f"]), np.log(ref["psd"])))
    noise_db = jitter.band_mean_db(f, ref_on_f, *BAND)
    tran_db = jitter.band_mean_db(f, p, *BAND)
    return {"corner": c.name, "cell": cell, "s_i": ref["s_i"], "noise_db": noise_db,
            "trnoise_db": tran_db, "error_db": tran_db - noise_db,
            "f_noise": ref["f"], "psd_noise": ref["psd"], "f_tran": f, "psd_tran": p}


LINE_BODY = """
Vdd vdd 0 {{vdd}}
Vin in0 0 pulse(0 {{vdd}} 200p 20p 20p {half} {period})
Xd1 in0 in1 vdd 0 {cell}
Xd2 in1 n0 vdd 0 {cell}
{stages}
"""


def line_jitter(c: kit.Corner, cell: str = "dinv6", stages: int = 15, edges: int = 40,
                s_i=None, nt: float = NT, period: float = 400e-12) -> dict:
    """Sigma of the rising-edge time after 1 and after `stages` stages (relative to stage 0),
    with a noise source on every stage output -- `s_i` a constant PSD, or (default) the
    cell's noise_table, each source following its stage's input as in the TDC benches -- and
    without (numerical floor)."""
    if s_i is None:
        s_i = noise_table(c, cell)
    n = stages + 2                                   # + load stages at the end
    lines = [f"X{i} n{i} n{i + 1} vdd 0 {cell}" for i in range(n)]
    tstop = 0.4e-9 + edges * period
    srcs = [_follows(s_i, f"n{i + 1}", f"n{i}") for i in range(n)]
    noisy = lines + [jitter.noise_sources("noise", srcs, nt, tstop, SEED)]
    cmds = (f"tran {nt:.3e} {tstop:.3e} 0 {nt:.3e}\n"
            f"set wr_singlescale\nwrdata taps.txt v(n0) v(n2) v(n{2 * (stages // 2)})")
    res = {}
    for tag, body_lines in (("noise", noisy), ("quiet", lines)):
        body = deck.include(simview.merged_file(NETLIST)) + LINE_BODY.format(cell=cell, half=period / 2 - 20e-12,
                                                        period=period, stages="\n".join(body_lines))
        r = runner.run([runner.Job(BLOCK, f"line_{tag}", c.name,
                                   deck.build(c, body, cmds, title=f"{cell} line jitter {tag}"), (),
                                   point=f"{cell}_{stages}_{edges}", files=("taps.txt",))], progress=False)[0]
        d = np.loadtxt(r.files["taps.txt"])
        t = d[:, 0]
        ts = [jitter.crossings(t, d[:, k], c.vdd / 2) for k in (1, 2, 3)]
        m = min(len(x) for x in ts)
        ts = [x[1:m] for x in ts]                     # drop the first (start-up) edge
        res[tag] = {"sigma_2": float(np.std(ts[1] - ts[0], ddof=1)),
                    "sigma_n": float(np.std(ts[2] - ts[0], ddof=1)), "edges": m - 1}
    span = 2 * (stages // 2)
    return {"corner": c.name, "cell": cell, "stages_measured": span,
            "s_i": s_i if not isinstance(s_i, jitter.Modulated) else {"v": list(s_i.v), "s": list(s_i.s)},
            "sigma_line_ps": res["noise"]["sigma_n"] * 1e12,
            "sigma_stage_fs": res["noise"]["sigma_n"] / np.sqrt(span) * 1e15,
            "floor_line_ps": res["quiet"]["sigma_n"] * 1e12, "edges": res["noise"]["edges"]}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", default="dinv6")
    ap.add_argument("--long", action="store_true")
    a = ap.parse_args(argv)
    c = kit.TYPICAL[0]
    chk = psd_check(c, a.cell)
    print(f"{a.cell} at {c.name}: S_i {chk['s_i']:.3e} A^2/Hz; 1-10 GHz: .noise {chk['noise_db']:.2f} dB, "
          f"trnoise {chk['trnoise_db']:.2f} dB, error {chk['error_db']:+.2f} dB")
    lj = line_jitter(c, a.cell, edges=100 if a.long else 40, s_i=chk["s_i"])
    print(f"line of {lj['stages_measured']} stages: {lj['sigma_line_ps'] * 1e3:.1f} fs "
          f"({lj['sigma_stage_fs']:.1f} fs per stage), numerical floor {lj['floor_line_ps'] * 1e3:.2f} fs")


if __name__ == "__main__":
    main()
