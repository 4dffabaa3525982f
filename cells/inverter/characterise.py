"""Characterise the delay inverters and write their datasheet section.

    python -m cells.inverter.characterise [--long]

Chain delay of dinv6 and dinv14 at the `ci` corners (all 45 with --long), the transient-noise
method check at typical, the white noise current per corner and its curve against the input
voltage (what the TDC jitter benches inject), and the jitter of a 14-stage dinv6 line (20
edges; 100 with --long).
"""
from __future__ import annotations

import argparse
import json
import time

from overtake_tdc import kit, report, results, spec

from . import bench, noise

README = bench.HERE / "README.md"
PSD_GATE = "inverter.psd_error_db"   # spec/tdc.yaml: the trnoise fit within +-1 dB


def run(long: bool) -> dict:
    t0 = time.monotonic()
    corners = kit.corners("full" if long else "ci")
    data = {"delay": {cell: bench.delays(corners, cell) for cell in ("dinv6", "dinv14")}}
    chk = noise.psd_check(kit.TYPICAL[0], "dinv6", tstop=160e-9 if long else 60e-9)
    data["psd_check"] = {k: chk[k] for k in ("corner", "cell", "s_i", "noise_db", "trnoise_db", "error_db")}
    data["s_i"] = {cell: {c.name: noise.noise_psd(c, cell)["s_i"] for c in kit.corners("ci")}
                   for cell in ("dinv6", "dinv14")}
    tables = {cell: {c.name: noise.noise_table(c, cell) for c in kit.corners("ci")} for cell in ("dinv6", "dinv14")}
    data["table"] = {cell: {n: {"min": min(t.s), "vin0": t.s[0], "vdd": t.s[-1]} for n, t in ts.items()}
                     for cell, ts in tables.items()}
    data["line_jitter"] = noise.line_jitter(kit.TYPICAL[0], "dinv6", edges=100 if long else 20,
                                            s_i=tables["dinv6"]["tt_1p20_27"])
    data["wall_s"] = time.monotonic() - t0
    out = results.path("inverter", "characterise", "long" if long else "short")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1))
    return data


def datasheet(data: dict, long: bool) -> str:
    from sizing import noise_model, tdc_sizing
    rows = []
    for corner in data["delay"]["dinv6"]:
        d6, d14 = data["delay"]["dinv6"][corner], data["delay"]["dinv14"][corner]
        rows.append([corner, d6["tphl"], d6["tplh"], d14["tphl"], d14["tplh"]])
    chk = data["psd_check"]
    lj = data["line_jitter"]
    hand = noise_model.line_jitter(kit.TYPICAL[0], tdc_sizing.unit_inverter(6), lj["stages_measured"]) * 1e15
    s_rows = [[c, data["s_i"]["dinv6"][c], data["s_i"]["dinv14"][c],
               data["table"]["dinv6"][c]["vin0"] / data["s_i"]["dinv6"][c],
               data["table"]["dinv6"][c]["vdd"] / data["s_i"]["dinv6"][c]] for c in data["s_i"]["dinv6"]]
    return "\n".join([
        f"Measured by `python -m cells.inverter.characterise{' --long' if long else ''}`.\n",
        "Stage delay in a chain of the same cell (fan-out 1, no wire), ps:\n",
        report.table(["corner", "dinv6 tpHL", "dinv6 tpLH", "dinv14 tpHL", "dinv14 tpLH"], rows), "",
        "White short-circuit output noise current at the trip point (1 GHz), A^2/Hz, and the same with "
        "the output held at VDD/2 and the input at 0 and at VDD, against it (dinv6): each stage's noise "
        "source in the TDC jitter benches follows this curve with its input voltage "
        "(`noise.noise_table`, 25 points):\n",
        report.table(["corner", "dinv6", "dinv14", "dinv6 input 0 / trip", "dinv6 input VDD / trip"], s_rows), "",
        f"- Transient-noise method check ({chk['cell']}, {chk['corner']}; seeded trnoise-shaped sources "
        f"following their stage's input, overtake_tdc/jitter.py): mean PSD over 1-10 GHz "
        f".noise {chk['noise_db']:.2f} dB, transient {chk['trnoise_db']:.2f} dB, error "
        f"**{chk['error_db']:+.2f} dB** (limit +-{spec.gate(PSD_GATE).value} dB: "
        f"{spec.gate(PSD_GATE).verdict(chk['error_db'])})",
        f"- Jitter of a switching dinv6 line ({lj['edges']} edges, tt): "
        f"{lj['sigma_line_ps'] * 1e3:.1f} fs over {lj['stages_measured']} stages, "
        f"{lj['sigma_stage_fs']:.1f} fs per stage; first milestone's hand estimate (eq. 2.4) "
        f"{hand:.0f} fs ({100 * (hand / (lj['sigma_line_ps'] * 1e3) - 1):+.0f} %); the same run without "
        f"noise sources: {lj['floor_line_ps'] * 1e3:.2f} fs (the simulator's timing floor).",
    ])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true")
    a = ap.parse_args(argv)
    data = run(a.long)
    report.replace_section(README, "measured", datasheet(data, a.long))
    print(f"updated {README}")


if __name__ == "__main__":
    main()
