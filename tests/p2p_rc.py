"""Magic RC extraction for the point-to-point resistance tests (tests/test_p2p.py).

The layout flow's own RC extraction is a module of its own (overtake_tdc/layout/pex_rc.py,
not in this tree yet); until it is, these tests run the same steps here, on the flattened
layout (pex.flatten, as the C-only extraction does): `extract do resistance`, `extract all`,
`ext2sim`, `extresist all`, then ext2spice with `extresist on` (the kit notes: Magic 8.3.629
runs this on SG13G2 layouts of a few thousand devices). p2p_check reads only the netlist, so
the tests move to pex_rc.py by changing `extract` alone.
"""
from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

import faultlib
from overtake_tdc import kit
from overtake_tdc.layout import pex, tools

# the planted fault the clock spread gate must catch (tests/test_p2p.py)
FAULT = faultlib.FAULTS_DIR / "tdc_delayline" / "clock_via_single.patch"

SCRIPT = """\
gds read {gds}
load {top}
select top cell
extract do resistance
extract do capacitance
extract do coupling
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist simplify off
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {out}
quit -noprompt
"""


def extract(gds: Path, top: str, key: str) -> Path:
    """The RC netlist of `top` in `gds`, written under build/layout/<key>/p2p_rc/."""
    magic = tools.need("magic", "the RC extraction")
    d = tools.build_dir(key, "p2p_rc")
    top = pex.flatten(Path(gds), top, d / "flat.gds")
    out = d / f"{top}_rc.spice"
    (d / "rc.tcl").write_text(SCRIPT.format(gds="flat.gds", top=top, out=out.name))
    r = tools.run([magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), "rc.tcl"], d, "magic.log")
    if r.returncode != 0 or not out.is_file():
        raise tools.ToolError(f"Magic RC extraction of {gds} failed (exit {r.returncode}); read {r.log}")
    return out


def faulty_delayline(dest: Path):
    """The delay line's top from a copy of its generator with FAULT applied, under dest (the
    product code is not touched)."""
    fault = faultlib.read(FAULT)
    path = faultlib.apply_patch(fault, Path(dest))["tdc_delayline/layout.py"]
    spec_ = importlib.util.spec_from_file_location("tdc_delayline._p2p_fault_layout", path)
    mod = importlib.util.module_from_spec(spec_)
    sys.modules[spec_.name] = mod          # dataclasses look their module up here
    try:
        spec_.loader.exec_module(mod)
        return mod.build()[0]
    finally:
        sys.modules.pop(spec_.name, None)


def main(argv=None) -> int:
    """Both TDCs as their generators draw them (the delay line optionally with its Metal3
    'clk' label dropped, as the layout will be; or only the delay line with the planted clock
    via fault): RC extraction, then the check's table."""
    import argparse

    import klayout.db  # noqa: F401  (the layout's text layers)
    from overtake_tdc import runner
    from overtake_tdc.layout import layers, p2p, p2p_check, p2p_targets
    from tdc_delayline import layout as dl_layout
    from tdc_vernier import layout as vn_layout
    ap = argparse.ArgumentParser(description=main.__doc__.splitlines()[0])
    ap.add_argument("--one-clk-label", action="store_true", help="drop the delay line's Metal3 'clk' label")
    ap.add_argument("--fault", action="store_true", help="only the delay line, with " + FAULT.name)
    a = ap.parse_args(argv)
    for lay in ((dl_layout,) if a.fault else (dl_layout, vn_layout)):
        key = lay.CELL
        if a.fault:
            top = faulty_delayline(runner.BUILD / "layout" / "p2p_fault_delayline" / "src")
            key = "p2p_fault_delayline"
        else:
            top, _ = lay.build()
        if lay is dl_layout and a.one_clk_label:
            li = top.ly.layer(*layers.text_of(["Metal3", "text"]))
            drop = [s for s in top.cell.shapes(li).each() if s.is_text() and s.text.string == "clk"]
            if len(drop) != 1:
                raise SystemExit(f"expected one Metal3 'clk' label, found {len(drop)}")
            top.cell.shapes(li).erase(drop[0])
            key += "_one_clk_label"
        gds = top.write(runner.BUILD / "layout" / key / "p2p" / f"{lay.CELL}.gds")
        rc_path = extract(gds, lay.CELL, key)
        m = p2p_check.measure(rc_path, lay.CELL)
        print(f"\n{key}: {rc_path}")
        print(p2p_check.table(m))
        if lay is dl_layout:      # the figure from the clk label (the tree's root) as well
            rc = p2p.parse(rc_path, lay.CELL)
            found = p2p_targets.find(rc, p2p_check.schematic(lay.CELL), lay.CELL)
            net = p2p.Network(rc)
            w = [float(max(net.resistance("clk", p2p_targets.clock_nodes(d)))) for d in found.flop_clock.values()]
            tail = [float(min(net.resistance("clk", p2p_targets.clock_nodes(d)))) for d in found.flop_clock.values()]
            print(f"from the clk label: worst gate per flip-flop {min(w):.3f}..{max(w):.3f} ohm, "
                  f"nearest gate {min(tail):.3f}..{max(tail):.3f} ohm")
        for f in p2p_check.failures(m):
            print("FAIL", f)
    return 0


if __name__ == "__main__":
    sys.exit(main())
