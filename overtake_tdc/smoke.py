"""A small inverter chain: the runner's smoke bench and its parallel speed-up measurement.

Kept deliberately plain (its own two-transistor inverter) so that it checks the kit, the
runner and the models without depending on the project's cell library.
"""
from __future__ import annotations

import argparse
import os
import time
from pathlib import Path

from . import deck, kit, runner

BODY = """
.subckt sinv a y vdd vss
{devices}
.ends
Vdd vdd 0 {{vdd}}
Vin n0 0 pulse(0 {{vdd}} 100p 20p 20p 2n 4n)
{stages}
"""
COMMANDS = """
tran 1p {tstop}
meas tran tpd_fall trig v(n{a}) val={{half}} rise=1 targ v(n{b}) val={{half}} fall=1
meas tran tpd_rise trig v(n{a}) val={{half}} fall=1 targ v(n{b}) val={{half}} rise=1
meas tran iavg avg i(vdd) from=0 to={tstop}
"""
MEASURES = ("tpd_fall", "tpd_rise", "iavg")


def chain_deck(corner: kit.Corner, n: int = 9, wn: str = "1u", wp: str = "1.4u",
               tstop: str = "4n", mismatch: bool = False, seed: int | None = None,
               cload_ff: float = 0.0, units: int = 1, span: int = 0) -> str:
    """Per-stage delay in the middle of an n-stage chain (stage n//2 -> n//2+1).
    cload_ff: an extra (bench-only, ideal) load capacitor on every stage output.
    units: each inverter is this many separate wn/wp devices in parallel (mismatch averages).
    span: also measure `tline`, the rising-edge delay over `span` (even) stages."""
    devices = "\n".join(f"XP{u} y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1\n"
                        f"XN{u} y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1" for u in range(units))
    stages = "\n".join(f"X{i} n{i} n{i + 1} vdd 0 sinv" for i in range(n))
    if cload_ff:
        stages += "\n" + "\n".join(f"CL{i} n{i + 1} 0 {cload_ff}f" for i in range(n))
    a = n // 2 if (n // 2) % 2 == 0 else n // 2 - 1  # even node: rises with the input
    cmds = COMMANDS.format(a=a, b=a + 1, tstop=tstop)
    if span:
        if span % 2 or a + span > n:
            raise ValueError(f"span {span} must be even and fit the {n}-stage chain")
        cmds += f"meas tran tline trig v(n{a}) val={{half}} rise=1 targ v(n{a + span}) val={{half}} rise=1\n"
    cmds = cmds.replace("{half}", f"{corner.vdd / 2:g}")
    return deck.build(corner, BODY.format(devices=devices, stages=stages), cmds,
                      title=f"inverter chain n={n}", mismatch=mismatch, seed=seed)


def chain_jobs(corners, bench: str = "inv_chain", **kw) -> list[runner.Job]:
    return [runner.Job("smoke", bench, c.name, chain_deck(c, **kw), MEASURES) for c in corners]


def speedup(n_decks: int = 16, out: Path | None = None) -> dict:
    """Wall time of n_decks distinct chain decks on 1 worker and on nproc workers."""
    c = kit.TYPICAL[0]
    workers = os.cpu_count() or 1
    times = {}
    for w, tag in ((1, "serial"), (workers, "parallel")):
        # a distinct deck per job and per pass, so nothing is reused from the cache
        jobs = [runner.Job("smoke", f"speedup_{tag}", f"{c.name}", chain_deck(
                    c, n=31, tstop=f"{40 + i}n"), MEASURES, point=f"d{i:02d}_{time.time_ns()}")
                for i in range(n_decks)]
        t0 = time.monotonic()
        runner.run(jobs, workers=w, progress=False)
        times[tag] = time.monotonic() - t0
    res = {"decks": n_decks, "workers": workers, "serial_s": times["serial"],
           "parallel_s": times["parallel"], "speedup": times["serial"] / times["parallel"]}
    if out:
        out.write_text(
            "# Runner speed-up\n\n"
            f"Measured by `python -m overtake_tdc.smoke --speedup` ({time.strftime('%Y-%m-%d')}): "
            f"{n_decks} distinct 31-stage inverter-chain decks (tt, 1.20 V, 27 C), "
            "one single-threaded ngspice process per deck.\n\n"
            "| workers | wall time | speed-up |\n|---|---|---|\n"
            f"| 1 | {res['serial_s']:.1f} s | 1.00 |\n"
            f"| {workers} (nproc) | {res['parallel_s']:.1f} s | {res['speedup']:.2f} |\n\n"
            f"Ideal would be {min(workers, n_decks)}x; the rest is process start-up and model "
            "loading, and memory bandwidth shared by the cores.\n")
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description="inverter-chain smoke bench")
    ap.add_argument("--corners", default="ci")
    ap.add_argument("--speedup", action="store_true", help="measure and write docs/runner-speedup.md")
    a = ap.parse_args(argv)
    if a.speedup:
        print(speedup(out=runner.REPO / "docs" / "runner-speedup.md"))
        return
    for r in runner.run(chain_jobs(kit.corners(a.corners))):
        v = r.values
        print(f"{r.job.corner:14s} tpHL {v['tpd_fall'] * 1e12:6.2f} ps  tpLH {v['tpd_rise'] * 1e12:6.2f} ps"
              f"  {'(reused)' if r.reused else ''}")


if __name__ == "__main__":
    main()
