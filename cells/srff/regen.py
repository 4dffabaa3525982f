"""The hand model of the amplifier's regeneration time constant (sizing.srff_regen) on the
committed cell and on study candidates, against the simulated tau.

    python -m cells.srff.regen

Candidates and their parameters are the redesign study's (cells/srff/study.py); the
committed cell is srff.sp itself. Two operating-point decks per candidate and corner, a few
seconds each. Prints the table that sizing/srff_regen.py's docstring carries.
"""
from __future__ import annotations

import argparse

from overtake_tdc import kit, report
from sizing import srff_regen as model

from . import study

HERE = study.HERE
CORNERS = ("tt_1p20_27", "ss_1p08_120")
# simulated tau (ps), the same both sides of the threshold: ss measured by cells/srff/study.py
# (study.json, precise settings, timed on the amplifier's own nodes); tt from the independent
# bench of the redesign study, context only
SIMULATED = {("current", "ss_1p08_120"): (112.0, "cells/srff/study.py, study.json"),
             ("current", "tt_1p20_27"): (61.8, "independent bench (context)")}
LOOP_DEVICES = ("xm1", "xm2", "xms", "xf1", "xf2", "xm3", "xm4", "xm5", "xm6")
WIRE_C = (3.1e-15, 0.8e-15)     # the drawn layout's wire C: each node to ground, between them


def rows_for(name: str, path, params, corner: str) -> list[list]:
    r = model.run_point(kit.corner(corner), name, path, params)
    print(f"{name} {corner}: " + ", ".join(
        f"{d} gm {p['gm'] * 1e6:.1f} gds {p['gds'] * 1e6:.1f} gmb {p['gmb'] * 1e6:.1f} uS"
        for d, p in r["devices"].items() if d in LOOP_DEVICES))
    print(f"{name} {corner}: node C (fF) " + ", ".join(
        f"{n} {r['C'][i, i] * 1e15:.2f}" for i, n in enumerate(model.STATE) if n in ("sm", "sp", "x", "y")))
    G, C = r["G"], r["C"]
    two = model.two_node(*model.reduce(G, C))
    full = model.tau(G, C) * 1e12
    sim_lin = model.tau(r["G_sim"], r["C_sim"]) * 1e12
    eig2 = model.tau(*model.reduce(G, C)) * 1e12
    meas, src = SIMULATED.get((name, corner), (None, "not simulated"))
    err = "-" if meas is None else f"{(full / meas - 1) * 100:+.1f}"
    out = [[name, corner, r["nodes"]["sp"] - r["nodes"]["sm"], two["gA"] * 1e6, two["gB"] * 1e6,
            two["c_diff"] * 1e15, two["tau_strong"] * 1e12, two["tau2"] * 1e12, eig2, full, sim_lin,
            "-" if meas is None else meas, err, src]]
    if name in ("current", "srff"):
        Cw = model.with_wire(C, *WIRE_C)
        two_w = model.two_node(*model.reduce(G, Cw))
        out.append([name + " + wire C", corner, "", "", "", two_w["c_diff"] * 1e15, two_w["tau_strong"] * 1e12,
                    two_w["tau2"] * 1e12, model.tau(*model.reduce(G, Cw)) * 1e12, model.tau(G, Cw) * 1e12,
                    model.tau(r["G_sim"], model.with_wire(r["C_sim"], *WIRE_C)) * 1e12, "-", "-", "not simulated"])
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--only", default="srff,current,footers_delayed")
    a = ap.parse_args(argv)
    rows = []
    for name in a.only.split(","):
        if name == "srff":
            path, params = HERE / "srff.sp", {}
        elif name in study.CANDIDATES:
            study.check_candidate(name)
            net, params, _, _ = study.CANDIDATES[name]
            path = study.STUDY / net
        else:
            raise SystemExit(f"cells/srff/regen.py: unknown candidate '{name}'; known: srff, "
                             f"{', '.join(study.CANDIDATES)}")
        for c in CORNERS:
            rows += rows_for(name, path, params, c)
    print(report.table(["circuit", "corner", "sp - sm at balance (V)", "gA (uS)", "gB (uS)", "C diff (fF)",
                        "C/max(g) (ps)", "C/sqrt(gA gB) (ps)", "2x2 (ps)", "full, hand (ps)",
                        "full, simulator's G/C (ps)", "simulated (ps)", "error of full hand (%)",
                        "simulated by"], rows))


if __name__ == "__main__":
    main()
