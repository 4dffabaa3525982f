"""Post-layout check of the Vernier TDC, long form (minutes): the datasheet's post-layout table.

Draws the layout, extracts it with Magic (coupling capacitances), then runs the composite
"taps" bench on the schematic and on the extracted netlist at the long form's post-layout
corners (spec/tdc.yaml `postlayout`: the five CI corners) and compares LSB, DNL, INL and offset
(overtake_tdc/tdc_postlayout.py); the extracted view's figures go to the checker as block
tdc_vernier_pex. Results: build/layout/tdc_vernier/postlayout.json and the committed
tdc_vernier/postlayout.json. CI runs the extracted view at its own two corners
(tests/test_postlayout_spec.py), which must equal this run's there.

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
