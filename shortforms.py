"""Every replaced CI short form against its replacement, for both TDCs and the flip-flop
(overtake_tdc/equal_forms.py): writes docs/ci_speed.json, which tests/test_ci_speed.py holds,
and docs/ci-speed.md.

    python -m shortforms [--mc-seeds N] [--noise-seeds N]
    python -m shortforms --not-taken      (the levers not taken and the jitter-bound case from the
                                           committed long forms; the pairs as committed)
"""
from __future__ import annotations

import argparse
import json

from overtake_tdc import equal_forms
from tdc_delayline import bench as dl
from tdc_vernier import bench as vn


def designs() -> dict:
    return {"tdc_delayline": dl.design(), "tdc_vernier": vn.design()}


LONG_FORMS = {"tdc_delayline": dl.JITTER_LONG, "tdc_vernier": vn.JITTER_LONG}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mc-seeds", type=int, default=2)
    ap.add_argument("--noise-seeds", type=int, default=2)
    ap.add_argument("--not-taken", action="store_true",
                    help="re-measure the levers not taken, re-judge the jitter bound, keep the committed pairs")
    a = ap.parse_args(argv)
    if a.not_taken:
        data = json.loads(equal_forms.REPORT_JSON.read_text())
        data["jitter_bound"] = equal_forms.jitter_bound_case(designs(), LONG_FORMS)
    else:
        data = equal_forms.run(designs(), LONG_FORMS, a.mc_seeds, a.noise_seeds)
    data["not_taken"] = equal_forms.not_taken(designs())
    equal_forms.REPORT_JSON.write_text(json.dumps(data, indent=1) + "\n")
    equal_forms.REPORT_MD.write_text(equal_forms.markdown(data))
    print(f"wrote {equal_forms.REPORT_JSON} and {equal_forms.REPORT_MD}")
    bad = equal_forms.verdict(data)
    for b in bad:
        print("DOES NOT HOLD:", b)
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
