"""Transistor-level benches of the decoder: logic against the rule, delay, input cap, supply.

`logic` bench: each named sequence (stimulus.sequences) is cut into chunks of at most CHUNK
slots; one deck per (sequence, chunk, corner) plays its words through PWL sources into the
decoder (kit standard cells + kit models), each output loaded by one sg13g2_inv_1, and
writes the waveforms; waves.py reads them slot by slot.
`leak` bench: a DC sweep through a few static words gives the quiescent supply current (the
transient's current rings under trapezoidal integration, so it is not read there).
All decks of all corners go to the runner in one batch.

    python -m cells.decoder.bench --corners ci --form ci     # short form (CI)
    python -m cells.decoder.bench --corners ci --form long   # report form
"""
from __future__ import annotations

import argparse
import time
from pathlib import Path

import numpy as np

from overtake_tdc import deck, kit, results, runner

from . import model, rule, stimulus, waves

BLOCK = "decoder"
SLOT = 3e-9           # time each word is held; outputs read 5 ps before the next edge
CHUNK = 70            # slots per deck: about a CPU minute each
FREQ = 100e6          # reference rate: at most one code change per period
DELAY_GATE = "decoder.delay_s"  # spec/tdc.yaml; derived in README.md: a quarter of the 10 ns period
WAVE, LEAK = "wave.txt", "leak.txt"
PROBES = (" ".join(f"v(b{k})" for k in range(4)) + " i(vdd) "
          + " ".join(f"i(vt{k})" for k in range(16)))

DUT = """
{include}
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
{sources}
Xdut {ins} b0 b1 b2 b3 vdd 0 therm2bin
* fan-out of one kit inverter on each output, on its own supply so I(Vdd) is the decoder's
{loads}
"""
TRAN = """
set wr_singlescale
set wr_vecnames
tran 100p {tstop}
wrdata {wave} {probes}
"""
DC = """
set wr_singlescale
set wr_vecnames
dc vidx 0 {last} 1
wrdata {out} vdd#branch
"""


def _dut(corner: kit.Corner, sources: str, netlist: Path) -> str:
    return DUT.format(include=deck.include(netlist).strip(), vdd=corner.vdd, sources=sources,
                      ins=" ".join(model.INPUTS),
                      loads="\n".join(f"Xld{k} nb{k} b{k} vddl 0 sg13g2_inv_1" for k in range(4)))


def chunks(words: list[int], size: int = CHUNK) -> list[list[int]]:
    """Consecutive pieces overlapping by one word, so no step between pieces is lost."""
    return [words[i:i + size + 1] for i in range(0, max(len(words) - 1, 1), size)]


def logic_deck(corner: kit.Corner, words: list[int], netlist: Path = model.NETLIST) -> str:
    body = _dut(corner, stimulus.pwl_sources(words, SLOT, corner.vdd), netlist)
    cmds = TRAN.format(tstop=f"{len(words) * SLOT:.6g}", wave=WAVE, probes=PROBES)
    return deck.build(corner, body, cmds, title="therm2bin logic/delay bench", stdcells=True)


def leak_deck(corner: kit.Corner, words: list[int], netlist: Path = model.NETLIST) -> str:
    """Inputs follow a swept index through a table: word n at vidx = n (test bench only)."""
    src = ["Vidx vidx 0 0"]
    for k in range(rule.NBITS):
        pts = " ".join(f"({n},{corner.vdd * ((w >> k) & 1):g})" for n, w in enumerate(words))
        src.append(f"Et{k} t{k} 0 table {{v(vidx)}} = {pts}")
    cmds = DC.format(last=len(words) - 1, out=LEAK)
    return deck.build(corner, _dut(corner, "\n".join(src), netlist), cmds,
                      title="therm2bin quiescent current", stdcells=True)


def leak_words(form: str) -> list[int]:
    clean = stimulus.zigzag()
    return clean if form == "long" else clean[:4]


def jobs(corners, form: str = "ci", bench: str = "logic", netlist: Path = model.NETLIST,
         leak: bool = True) -> list[tuple[runner.Job, list[int]]]:
    out = []
    for c in corners:
        for name, seq in stimulus.sequences(form).items():
            for n, words in enumerate(chunks(seq)):
                job = runner.Job(BLOCK, bench, c.name, logic_deck(c, words, netlist),
                                 point=f"{form}_{name}_{n:02d}", files=(WAVE,))
                out.append((job, words))
        if leak:
            words = leak_words(form)
            out.append((runner.Job(BLOCK, bench, c.name, leak_deck(c, words, netlist),
                                   point=f"{form}_leak", files=(LEAK,)), words))
    return out


def collect(pairs: list[tuple[runner.Job, list[int]]], res: list[runner.Result]) -> dict[str, dict]:
    """Per corner: the slots read back, quiescent currents, CPU time and number of decks."""
    per: dict[str, dict] = {}
    for (job, words), r in zip(pairs, res):
        c = kit.corner(job.corner)
        entry = per.setdefault(job.corner, {"slots": [], "cpu_s": 0.0, "decks": 0, "i_leak": []})
        entry["cpu_s"] += r.cpu_s
        entry["decks"] += 1
        if LEAK in r.files:
            entry["i_leak"] = list(-waves.load(r.files[LEAK])["vdd#branch"])
        else:
            entry["slots"] += waves.slots(waves.load(r.files[WAVE]), words, SLOT, c.vdd)
    return per


def run(corners, form: str = "ci", bench: str = "logic", netlist: Path = model.NETLIST,
        leak: bool = True, workers: int | None = None, progress: bool = True) -> dict[str, dict]:
    pairs = jobs(corners, form, bench, netlist, leak)
    return collect(pairs, runner.run([j for j, _ in pairs], workers=workers, progress=progress))


def figures(entry: dict, vdd: float) -> dict:
    """Measured figures of one corner from its slots."""
    sl = entry["slots"]
    bad = [s for s in sl if not s.ok]
    steps = [s for s in sl if s.prev is not None and s.prev != s.word]
    worst = max(steps, key=lambda s: s.delay)
    cin: dict[int, float] = {}
    for s in steps:
        for k, q in s.q_in.items():
            cin[k] = max(cin.get(k, 0.0), q / vdd)
    q_dyn = np.array([s.q_dd for s in steps])  # static part: nA x ns, far below the fC switched
    slowest = sorted(steps, key=lambda s: -s.delay)[:3]
    out = {
        "patterns": len(sl), "distinct_words": len({s.word for s in sl}), "errors": len(bad),
        "first_errors": [f"{model.as_bits(s.word)} read b3..b0={s.levels} want {s.want}" for s in bad[:5]],
        "delay_max_s": worst.delay,
        "slowest_steps": [[s.prev, s.word, s.delay] for s in slowest],
        "cin_max_f": max(cin.values()), "cin_min_f": min(cin.values()),
        "cin_f": {f"t{k}": cin[k] for k in sorted(cin)},
        "e_step_mean_j": float(np.mean(q_dyn)) * vdd,
        "e_step_max_j": float(np.max(q_dyn)) * vdd,
        # one worst step every period: an upper bound of the average supply current
        "i_avg_100mhz_max_a": float(np.max(q_dyn)) * FREQ,
        "cpu_s": entry["cpu_s"], "decks": entry["decks"],
    }
    if entry["i_leak"]:
        out["i_quiescent_max_a"] = max(entry["i_leak"])
    return out


def summary(name: str, f: dict) -> str:
    w = f["slowest_steps"][0]
    line = (f"{name:12s} {f['patterns']:5d} slots {f['errors']:3d} errors  "
            f"delay {f['delay_max_s'] * 1e12:6.0f} ps ({model.as_bits(w[0])}->{model.as_bits(w[1])})  "
            f"Cin {f['cin_min_f'] * 1e15:.2f}-{f['cin_max_f'] * 1e15:.2f} fF  "
            f"E/step {f['e_step_mean_j'] * 1e15:.0f} (max {f['e_step_max_j'] * 1e15:.0f}) fJ  "
            f"Iq {f.get('i_quiescent_max_a', float('nan')) * 1e9:.2f} nA  "
            f"cpu {f['cpu_s']:.0f} s / {f['decks']} decks")
    return line + "".join(f"\n    {e}" for e in f["first_errors"])


def main(argv=None):
    ap = argparse.ArgumentParser(description="therm2bin transistor-level benches")
    ap.add_argument("--corners", default="ci")
    ap.add_argument("--form", default="ci", choices=("ci", "long"))
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    per = run(kit.corners(a.corners), a.form)
    for name, entry in per.items():
        f = figures(entry, kit.corner(name).vdd)
        results.write(BLOCK, f"bench_{a.form}", name, f)
        print(summary(name, f))
    print(f"wall {time.monotonic() - t0:.0f} s")


if __name__ == "__main__":
    main()
