"""Hand models against ngspice: chain delay, Monte Carlo stage sigma, inverter noise current.

Each check returns rows (what, corner, hand, sim, error %) for the milestone report; the
short form (CI) uses fewer sizes and Monte Carlo samples than the long form.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from overtake_tdc import deck, kit, runner, smoke

from . import delay_model as dm
from . import mismatch_model as mm
from . import noise_model as nm

CORNERS = ("tt_1p20_27", "ss_1p08_120", "ff_1p32_m40")
LIMIT_PCT = 25.0


@dataclass
class Check:
    what: str
    corner: str
    hand: float
    sim: float
    unit: str

    @property
    def err_pct(self) -> float:
        return 100 * (self.hand / self.sim - 1)

    @property
    def ok(self) -> bool:
        return abs(self.err_pct) <= LIMIT_PCT


def delay_checks(long: bool = False) -> list[Check]:
    sizes = [(1, 1.4, 0.0), (4, 5.6, 0.0), (1, 1.4, 3.0)]
    if long:
        sizes += [(2, 2.8, 0.0), (1, 2.0, 0.0), (2, 2.8, 3.0), (4, 5.6, 3.0)]
    jobs = []
    for name in CORNERS:
        c = kit.corner(name)
        for wn, wp, cl in sizes:
            jobs.append(runner.Job("sizing", "validate_delay", c.name,
                                   smoke.chain_deck(c, n=11, wn=f"{wn}u", wp=f"{wp}u", cload_ff=cl),
                                   smoke.MEASURES, point=f"wn{wn}_wp{wp}_cl{cl}"))
    out = []
    for r, (name, (wn, wp, cl)) in zip(runner.run(jobs), [(n, s) for n in CORNERS for s in sizes]):
        m = dm.line_stage(kit.corner(name), dm.Inverter(wn, wp), cl * 1e-15)
        sim = 0.5 * (r["tpd_fall"] + r["tpd_rise"])
        out.append(Check(f"stage delay Wn/Wp {wn:g}/{wp:g} um +{cl:g} fF", name, m.tp * 1e12,
                         sim * 1e12, "ps"))
    return out


def mc_checks(samples: int = 20, units_list=(1, 4)) -> list[Check]:
    """Sigma of one stage (node to node) and of a 16-stage sum, from `samples` seeds."""
    c = kit.TYPICAL[0]
    out = []
    span = 16
    for units in units_list:
        jobs = [runner.Job("sizing", "validate_mc", c.name,
                           smoke.chain_deck(c, n=40, wn="1u", wp="1.4u", units=units, span=span,
                                            tstop="3n", mismatch=True, seed=1000 + i),
                           smoke.MEASURES + ("tline",), point=f"u{units}_s{i:04d}")
                for i in range(samples)]
        res = runner.run(jobs)
        sim = {k: np.std([r[k] for r in res], ddof=1) for k in ("tpd_fall", "tpd_rise", "tline")}
        s = mm.stage_sigma(c, 1.0, 1.4, units=units)
        line = s.sigma_line(span)
        tag = f"{units} x 1/1.4 um, n={samples}"
        out += [Check(f"sigma falling stage ({tag})", c.name, s.sigma_hl * 1e12, sim["tpd_fall"] * 1e12, "ps"),
                Check(f"sigma rising stage ({tag})", c.name, s.sigma_lh * 1e12, sim["tpd_rise"] * 1e12, "ps"),
                Check(f"sigma 16-stage line ({tag})", c.name, line * 1e12, sim["tline"] * 1e12, "ps")]
    return out


NOISE_BODY = """
Vdd vdd 0 {{vdd}}
Vin in 0 dc {vm} ac 1
Vo out 0 dc {vm}
XP out in vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng=1
XN out in 0 0 sg13_lv_nmos w={wn}u l=0.13u ng=1
* the short-circuit output noise current, read as a voltage (bench-only CCVS)
Hn ni 0 Vo 1
"""
TRIP_BODY = """
Vdd vdd 0 {{vdd}}
Vin in 0 dc 0
XP out in vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng=1
XN out in 0 0 sg13_lv_nmos w={wn}u l=0.13u ng=1
"""
F_WHITE = 1e9   # white band of the static inverter (flicker corner ~100 MHz, measured)


def trip_point(c: kit.Corner, wn: float, wp: float) -> float:
    """Inverter trip point V_M (output = input), from a DC sweep."""
    cmds = f"dc vin 0 {c.vdd} 0.0005\nmeas dc vm when v(out)=v(in)"
    r = runner.run([runner.Job("sizing", "trip_point", c.name,
                               deck.build(c, TRIP_BODY.format(wn=wn, wp=wp), cmds, title="trip point"),
                               ("vm",), point=f"wn{wn}_wp{wp}")], progress=False)[0]
    return r["vm"]


def noise_checks(wn: float = 1.0, wp: float = 1.4) -> list[Check]:
    jobs = []
    for name in CORNERS:
        c = kit.corner(name)
        vm = trip_point(c, wn, wp)
        cmds = (f"noise v(ni) vin lin 1 {F_WHITE:g} {F_WHITE:g}\nsetplot noise1\n"
                "let sid = onoise_spectrum^2\nprint sid")
        jobs.append(runner.Job("sizing", "validate_noise", c.name,
                               deck.build(c, NOISE_BODY.format(vm=f"{vm:.5f}", wn=wn, wp=wp), cmds,
                                          title="inverter noise current at trip point"),
                               ("sid",), point=f"wn{wn}_wp{wp}"))
    out = []
    for r, name in zip(runner.run(jobs, progress=False), CORNERS):
        hand = nm.trip_point_psd(kit.corner(name), dm.Inverter(wn, wp))["s_i"]
        out.append(Check(f"white output noise current Wn/Wp {wn:g}/{wp:g} um @1 GHz", name,
                         np.sqrt(hand) * 1e12, np.sqrt(r["sid"]) * 1e12, "pA/rtHz"))
    return out


def all_checks(long: bool = False) -> list[Check]:
    return delay_checks(long) + mc_checks(samples=100 if long else 20) + noise_checks()
