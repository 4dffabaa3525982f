"""Regeneration time constant of the flip-flop's sense amplifier by hand, from an ngspice
operating point at its metastable state.

Near the threshold the amplifier sits at the unstable equilibrium of its cross-coupled pair
and the difference of its regeneration nodes grows as exp(t / tau). Linearised there,
C dv/dt = -G v over the loop's nodes; tau is the inverse of the one positive eigenvalue of
-C^-1 G.

1. The metastable point (`balance`). Clock high, d = VDD, db = 0 -- the inputs long after a
   near-threshold edge. The circuit's own balance is found, not imposed: a voltage source
   between sp and sm is swept over the rails and the one point where it carries no current
   while the current rises through zero (the unstable equilibrium) is taken. Held by that
   source the amplifier cannot run away, so every point of the sweep converges; forcing
   sm = sp instead would leave a current in the source (the loop is asymmetric: x hangs on the
   tail through the input device that is on, y only through the weak equaliser), i.e. a point
   that is not an equilibrium. The second deck drops the source, starts from the
   interpolated node voltages (`.nodeset`) and solves the free circuit's operating point,
   which must land on the same balance.
2. At that point it reads, for every device touching the loop, gm, gmb, gds, the intrinsic
   charge derivatives and the overlap and junction capacitances (PSP 103 through OSDI; the
   kit's sg13_lv_nmos/pmos are subcircuits around one `N` instance, so a device XM1 of
   instance Xff is `@n.xff.xm1.nsg13_lv_nmos[gm]`), and stamps them into G and C over the
   state nodes (sm, sp, x, y, tail and the buffer outputs s, r; every other node is an AC
   ground). The same deck also measures the node admittance matrix by AC current injection
   (`ac_matrices`): the simulator's own linearisation, against which the hand stamps are held.
3. The two-node estimate: G reduced onto (sm, sp) (the other nodes eliminated at DC), gA,
   gB the transconductances each side feeds the other, tau2 = C / sqrt(gA gB); with both
   sides as strong as the stronger one it would be C / max(gA, gB), which is what the weak
   side costs.

Not in CI; the test (tests/test_srff_regen.py) runs no simulation.

## Model against simulation

Made by `TDC_JOBS=2 python -m cells.srff.regen` (the candidates' parameters from
cells/srff/study.py; 16 operating-point decks, about 2 s CPU) on this module's first commit.
"full, hand" is the eigenvalue of the stamped 7-node system (sm, sp, x, y, tail, s, r);
"simulator's G/C" the same eigenvalue on the admittance matrix ngspice's AC analysis gives at
the same point (checks the stamping: within 0.3 %). Simulated tau: ss_1p08_120 measured by
cells/srff/study.py, study.json; tt_1p20_27 from the redesign study's independent bench,
context only. Wire C: 3.1 fF from sm and from sp to ground and 0.8 fF between them, added to C
(not simulated). The same command prints each loop device's gm, gds, gmb and the node C of
sm, sp, x, y (current cell at tt: XM3 287, XM4 124, XM5 194, XM6 95 uS gm; sm 9.2, sp 9.4,
x 6.2, y 5.2 fF).

| circuit | corner | sp - sm at balance (V) | gA (uS) | gB (uS) | C diff (fF) | C/max(gA,gB) (ps) | C/sqrt(gA gB) (ps) | 2x2 (ps) | full, hand (ps) | full, simulator's G/C (ps) | simulated (ps) | error of full hand |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| current | tt_1p20_27 | -0.124 | 439.6 | 120.5 | 13.38 | 30.4 | 58.2 | 67.2 | 60.8 | 61.0 | 61.8 | -1.6 % |
| current + wire C | tt_1p20_27 | | | | 18.08 | 41.1 | 78.6 | 89.7 | 83.2 | 83.4 | - | - |
| current | ss_1p08_120 | -0.105 | 240.9 | 62.9 | 12.74 | 52.9 | 103.5 | 121.3 | 109.8 | 110.0 | 112 | -1.9 % |
| current + wire C | ss_1p08_120 | | | | 17.44 | 72.4 | 141.7 | 163.8 | 152.0 | 152.2 | - | - |
| footers_delayed | tt_1p20_27 | -0.007 | 472.9 | 426.9 | 13.60 | 28.8 | 30.3 | 32.3 | 32.5 | 32.7 | - | - |
| footers_delayed | ss_1p08_120 | -0.005 | 253.8 | 232.8 | 12.95 | 51.0 | 53.3 | 57.1 | 57.6 | 57.8 | - | - |

Reading it: the degenerated side (XM4, source y tied to the tail only through the 0.15/1 um
equaliser) feeds back 3.6-3.8 times less than the other (gB against gA), which makes tau
sqrt(gA/gB) = 1.9-2.0 times what two equally strong sides would give (C/max against
C/sqrt). Footers on x and y (footers_delayed) bring gB up to gA and the balance back to
sp = sm: tau about half the current cell's at both corners. The layout's wire C costs
+37 % (tt) and +38 % (ss) on the current cell's tau (152 ps at ss).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from overtake_tdc import deck, kit, runner

STATE = ("sm", "sp", "x", "y", "tail", "s", "r")   # nodes of the linearised system
LOOP = ("sm", "sp")                                # the regeneration nodes
HEADER = ".subckt srff d db clk q qb vdd vss"
# what each device reports; intrinsic charges: cxx = dQx/dVx, cxy = -dQx/dVy (PSP's signs)
DEVICE_PARAMS = ("gm", "gmb", "gds", "cdd", "cdg", "cds", "cgd", "cgg", "cgs", "csd", "csg", "css",
                 "cgdol", "cgsol", "cjd", "cjs", "vds")
F_AC = 1e8          # quasi-static: omega C << G at 100 MHz for fF against tens of uS
SWEEP_STEP = 0.005  # V, of the source between sp and sm
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


@dataclass(frozen=True)
class Mos:
    name: str          # instance name in the cell, lower case (xm1)
    d: str
    g: str
    s: str
    pmos: bool

    @property
    def vector(self) -> str:
        model = "sg13_lv_pmos" if self.pmos else "sg13_lv_nmos"
        return f"@n.xff.{self.name}.n{model}"


def spice_number(text: str, params: dict[str, str], source: Path) -> float:
    """A capacitor value of a netlist: a number with an optional scale letter or a {param}."""
    m = re.fullmatch(r"\{(\w+)\}", text)
    if m:
        if m.group(1) not in params:
            raise ValueError(f"{source}: parameter '{m.group(1)}' is not given")
        text = params[m.group(1)]
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not m:
        raise ValueError(f"{source}: cannot read the value '{text}'")
    return float(m.group(1)) * _SUFFIX.get(m.group(2)[:1], 1.0)


def read_cell(path: Path, params: dict[str, str]):
    """The cell's MOS devices touching a state node and its capacitors (node, node, farad)."""
    text = Path(path).read_text()
    if HEADER not in text:
        raise ValueError(f"{path}: no '{HEADER}' line")
    mos, caps = [], []
    for line in text.splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0][0] in "xX" and len(w) > 5 and w[5].startswith("sg13_lv_"):
            dev = Mos(w[0].lower(), w[1], w[2], w[3], w[5] == "sg13_lv_pmos")
            if {dev.d, dev.g, dev.s} & set(STATE):
                mos.append(dev)
        elif w[0][0] in "cC":
            caps.append((w[1], w[2], spice_number(w[3], params, path)))
    for n in LOOP:
        if not any(n in (m.d, m.g, m.s) for m in mos):
            raise ValueError(f"{path}: regeneration node '{n}' is on no device")
    return mos, caps


def op_cell(path: Path, params: dict[str, str]) -> str:
    """The cell with its state nodes brought out as pins, and its parameters."""
    text = Path(path).read_text().replace(HEADER, HEADER.replace("srff", "srff_op") + " " + " ".join(STATE))
    return "\n".join(f".param {k}={v}" for k, v in params.items()) + "\n" + text


def _bench(c: kit.Corner, path: Path, params: dict[str, str]) -> str:
    return (op_cell(path, params)
            + f"Vdd vdd 0 {c.vdd}\nVck clk 0 {c.vdd}\nVd d 0 {c.vdd}\nVdb db 0 0\n"
            + f"Xff d db clk q qb vdd 0 {' '.join(STATE)} srff_op\n")


def sweep_job(c: kit.Corner, name: str, path: Path, params: dict[str, str]) -> runner.Job:
    body = _bench(c, path, params) + "Vf sp sm dc 0\n"
    top = c.vdd - 0.05
    cmds = (f"dc vf {-top:.4f} {top:.4f} {SWEEP_STEP}\n"
            f"wrdata sweep.txt i(vf) {' '.join(f'v({n})' for n in STATE)}\n")
    return runner.Job("sizing", "srff_regen", c.name, deck.build(c, body, cmds, title=f"srff balance sweep {name}"),
                      point=f"{name}_sweep", files=("sweep.txt",))


def balance(sweep_file: Path) -> dict[str, float]:
    """Node voltages where the source's current rises through zero (the unstable equilibrium),
    interpolated. Exactly one such crossing, else the sweep is not understood: error."""
    data = np.loadtxt(sweep_file, ndmin=2)
    cols = data[:, 1::2]        # wrdata: x, y pairs
    i = cols[:, 0]
    up = np.nonzero((i[:-1] < 0) & (i[1:] >= 0))[0]
    if len(up) != 1:
        raise ValueError(f"{sweep_file}: {len(up)} rising zero crossings of the balance source's current "
                         f"(one expected: the metastable point)")
    k = int(up[0])
    f = -i[k] / (i[k + 1] - i[k])
    v = cols[k] + f * (cols[k + 1] - cols[k])
    return {n: float(x) for n, x in zip(STATE, v[1:])}


def _let(name: str, expr: str) -> str:
    return f"let {name} = {expr}\nprint {name}"


def point_job(c: kit.Corner, name: str, path: Path, params: dict[str, str],
              nodes: dict[str, float]) -> runner.Job:
    mos, _ = read_cell(path, params)
    body = (_bench(c, path, params)
            + "".join(f"Iinj_{n} 0 {n} dc 0 ac 0\n" for n in STATE)
            + ".nodeset " + " ".join(f"v({n})={v:.6f}" for n, v in nodes.items()) + "\n")
    lines = ["op"] + [_let(f"v_{n}", f"v({n})") for n in STATE]
    lines += [_let(f"{m.name}_{p}", f"{m.vector}[{p}]") for m in mos for p in DEVICE_PARAMS]
    for k in STATE:
        lines += [f"alter @iinj_{k}[acmag] = 1", f"ac lin 1 {F_AC:g} {F_AC:g}"]
        lines += [_let(f"z_{j}_{k}_{part}", f"{part}(v({j}))") for j in STATE for part in ("real", "imag")]
        lines.append(f"alter @iinj_{k}[acmag] = 0")
    measures = (tuple(f"v_{n}" for n in STATE) + tuple(f"{m.name}_{p}" for m in mos for p in DEVICE_PARAMS)
                + tuple(f"z_{j}_{k}_{part}" for k in STATE for j in STATE for part in ("real", "imag")))
    return runner.Job("sizing", "srff_regen", c.name,
                      deck.build(c, body, "\n".join(lines), title=f"srff metastable point {name}"),
                      measures, point=f"{name}_op")


# ------------------------------------------------------------------------------ the model
def device_params(values: dict[str, float], mos, source: Path) -> dict[str, dict[str, float]]:
    """Per device its DEVICE_PARAMS from an op run's values; any missing is an error naming
    the run (a device renamed in the netlist, or a garbled log)."""
    missing = [f"{m.name}_{p}" for m in mos for p in DEVICE_PARAMS if f"{m.name}_{p}" not in values]
    if missing:
        raise ValueError(f"{source}: device parameter(s) missing from the operating point: "
                         f"{', '.join(missing[:6])}{' ...' if len(missing) > 6 else ''}; re-run the op deck")
    return {m.name: {p: float(values[f"{m.name}_{p}"]) for p in DEVICE_PARAMS} for m in mos}


def reversed_devices(mos, volts: dict[str, float]) -> set[str]:
    """Devices conducting backwards: an NMOS drain below its source (the equaliser: x below
    y), a PMOS drain above its source. PSP is
    symmetric and reports such a device's parameters with drain and source exchanged (its vds
    comes out positive), so they are stamped exchanged."""
    out = set()
    for m in mos:
        if m.d in volts and m.s in volts and (volts[m.d] - volts[m.s]) * (-1 if m.pmos else 1) < 0:
            out.add(m.name)
        elif (m.d in STATE or m.s in STATE) and not (m.d in volts and m.s in volts):
            raise ValueError(f"{m.name}: drain/source node voltage unknown ({m.d}, {m.s})")
    return out


def stamp(mos, dev: dict[str, dict[str, float]], caps=(), nodes=STATE,
          backwards=frozenset()) -> tuple[np.ndarray, np.ndarray]:
    """G and C over `nodes` (current out of each node = G v + C dv/dt); other nodes are AC
    ground; devices named in `backwards` stamped with drain and source exchanged."""
    idx = {n: i for i, n in enumerate(nodes)}
    n = len(nodes)
    G, C = np.zeros((n, n)), np.zeros((n, n))

    def add(M, a, b, x):
        if a in idx and b in idx:
            M[idx[a], idx[b]] += x

    for m in mos:
        p = dev[m.name]
        t = {"d": m.s, "g": m.g, "s": m.d} if m.name in backwards else {"d": m.d, "g": m.g, "s": m.s}
        # drain current d(i_d)/dv: gm on vgs, gds on vds, gmb on vbs (bulk on a supply)
        for row, sign in (("d", 1), ("s", -1)):
            add(G, t[row], t["g"], sign * p["gm"])
            add(G, t[row], t["d"], sign * p["gds"])
            add(G, t[row], t["s"], -sign * (p["gm"] + p["gds"] + p["gmb"]))
        for a in "dgs":
            for b in "dgs":
                add(C, t[a], t[b], p[f"c{a}{b}"] if a == b else -p[f"c{a}{b}"])
        for a, b, x in (("g", "d", p["cgdol"]), ("g", "s", p["cgsol"])):
            add(C, t[a], t[a], x), add(C, t[b], t[b], x), add(C, t[a], t[b], -x), add(C, t[b], t[a], -x)
        add(C, t["d"], t["d"], p["cjd"])
        add(C, t["s"], t["s"], p["cjs"])
    for a, b, x in caps:
        add(C, a, a, x), add(C, b, b, x), add(C, a, b, -x), add(C, b, a, -x)
    return G, C


def ac_matrices(values: dict[str, float], nodes=STATE, f=F_AC) -> tuple[np.ndarray, np.ndarray]:
    """G and C measured by the simulator: Z[j, k] = v(j) for 1 A into k; Y = Z^-1 = G + j w C."""
    Z = np.array([[values[f"z_{j}_{k}_real"] + 1j * values[f"z_{j}_{k}_imag"] for k in nodes] for j in nodes])
    Y = np.linalg.inv(Z)
    return Y.real, Y.imag / (2 * np.pi * f)


def tau(G: np.ndarray, C: np.ndarray) -> float:
    """1 / the positive eigenvalue of C dv/dt = -G v; exactly one, else an error."""
    lam = np.linalg.eigvals(np.linalg.solve(C, -G))
    pos = lam[(lam.real > 0)]
    if len(pos) != 1 or abs(pos[0].imag) > 1e-6 * abs(pos[0].real):
        raise ValueError(f"{len(pos)} growing modes (eigenvalues {np.sort_complex(lam)}): "
                         f"not one real regeneration mode")
    return float(1 / pos[0].real)


def reduce(G: np.ndarray, C: np.ndarray, nodes=STATE, keep=LOOP) -> tuple[np.ndarray, np.ndarray]:
    """G onto `keep` with the other nodes eliminated at DC (Schur complement); C of `keep` as it is."""
    a = [nodes.index(n) for n in keep]
    b = [i for i in range(len(nodes)) if i not in a]
    Gr = G[np.ix_(a, a)] - G[np.ix_(a, b)] @ np.linalg.solve(G[np.ix_(b, b)], G[np.ix_(b, a)])
    return Gr, C[np.ix_(a, a)]


def two_node(G2: np.ndarray, C2: np.ndarray) -> dict[str, float]:
    """gA, gB (what each side's devices feed the other, from the reduced G), the differential
    capacitance (mean node C plus the coupling once more: the two nodes move in opposite
    directions) and tau = C / sqrt(gA gB)."""
    gA, gB = G2[0, 1], G2[1, 0]    # > 0: a node's current rises with the other node (regeneration)
    if gA <= 0 or gB <= 0:
        raise ValueError(f"no positive feedback: gA = {gA:.3g} S, gB = {gB:.3g} S")
    c = 0.5 * (C2[0, 0] + C2[1, 1] - C2[0, 1] - C2[1, 0])
    return {"gA": gA, "gB": gB, "c_diff": c, "tau2": c / np.sqrt(gA * gB),
            "tau_strong": c / max(gA, gB), "go_A": G2[0, 0], "go_B": G2[1, 1]}


def with_wire(C: np.ndarray, c_ground: float, c_between: float, nodes=STATE, pair=LOOP) -> np.ndarray:
    """C with c_ground from each of `pair` to ground and c_between between them."""
    i, j = (nodes.index(n) for n in pair)
    C = C.copy()
    C[i, i] += c_ground + c_between
    C[j, j] += c_ground + c_between
    C[i, j] -= c_between
    C[j, i] -= c_between
    return C


def run_point(c: kit.Corner, name: str, path: Path, params: dict[str, str]) -> dict:
    """Sweep for the balance, solve the free op there, and the model's figures."""
    path = Path(path)
    sw = runner.run([sweep_job(c, name, path, params)], progress=False)[0]
    nodes = balance(sw.files["sweep.txt"])
    job = point_job(c, name, path, params, nodes)
    r = runner.run([job], progress=False)[0]
    got = r["v_sp"] - r["v_sm"]
    if abs(got - (nodes["sp"] - nodes["sm"])) > 0.01:
        raise runner.SimError(f"{job.deck_path}: the free operating point left the balance "
                              f"(sp - sm = {got:.4f} V, the sweep found {nodes['sp'] - nodes['sm']:.4f} V)")
    mos, caps = read_cell(path, params)
    dev = device_params(r.values, mos, job.deck_path)
    volts = {**{n: r[f"v_{n}"] for n in STATE}, "vdd": c.vdd, "vss": 0.0, "d": c.vdd, "db": 0.0, "clk": c.vdd}
    G, C = stamp(mos, dev, caps, backwards=reversed_devices(mos, volts))
    Gs, Cs = ac_matrices(r.values)
    return {"corner": c.name, "nodes": {n: r[f"v_{n}"] for n in STATE}, "devices": dev,
            "G": G, "C": C, "G_sim": Gs, "C_sim": Cs, "deck": job.deck_path}
