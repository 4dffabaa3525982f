"""Post-layout check of the Vernier TDC (not run in CI: minutes).

Draws the layout, extracts it with Magic (coupling capacitances), then runs the composite
"taps" bench on the schematic and on the extracted netlist at typical, ss_1p08_120 and
ff_1p32_m40 and compares LSB, DNL, INL and offset (overtake_tdc/tdc_postlayout.py). Results
go to build/layout/tdc_vernier/postlayout.json.

    TDC_JOBS=4 python -m tdc_vernier.postlayout [--corners ...]
"""
from __future__ import annotations

from overtake_tdc import tdc_postlayout

from . import bench, layout


def clock_caps(pex, plan) -> dict:
    return {"clocks_fF": {n: pex.cap_on(n) * 1e15 for n in plan.clock_len}}


def main(argv=None):
    tdc_postlayout.cli(bench, layout, clock_caps, argv, __doc__, common_clock=False)


if __name__ == "__main__":
    main()
