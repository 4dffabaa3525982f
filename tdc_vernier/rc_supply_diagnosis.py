"""Diagnosis (not a check): the Vernier's RC view with its supply nets collapsed to one node
each (every vdd.N -> vdd, vss.N -> vss, the supply resistors dropped), the signal wires'
resistance kept: is the RC view's INL bow the supply's or the signal wires'? Needs the RC view
of the layout flow (python -m tdc_vernier.layout); results under build/layout/tdc_vernier/.

    python -m tdc_vernier.rc_supply_diagnosis 'vdd|vss'      (or vdd, or vss)
"""
import json, re, sys
NETS = sys.argv[1]   # "vdd|vss", "vdd" or "vss": the supply nets collapsed
from pathlib import Path
from overtake_tdc import kit, tdc_postlayout as tp
from overtake_tdc import postlayout_rc as prc
from tdc_vernier import bench
src = Path("build/layout/tdc_vernier/tdc_vernier_pex_rc.sp")
out = src.with_name(f"tdc_vernier_pex_rc_ideal_{NETS.replace('|', '_')}.sp")
lines = []
for l in src.read_text().split("\n"):
    l2 = re.sub(rf"\b({NETS})\.\d+\b", r"\1", l)
    f = l2.split()
    if f and f[0].upper().startswith("R") and len(f) >= 4 and f[1] == f[2]:
        continue
    lines.append(l2)
out.write_text("\n".join(lines))
res = tp.compare(bench.design(), out, "tt_1p20_27", view="rc", options=tp.KLU + f"\n* ideal {NETS} (diagnosis)",
                 accept=prc.KLU_WARNINGS)
c = res["corners"]["tt_1p20_27"]["post"]
import numpy as np
print("LSB", c["lsb_ps"], "DNL", c["dnl_max_lsb"], "INL", c["inl_max_lsb"])
print("dx", np.round(np.diff(c["x_ps"]), 2)); print("dc", np.round(np.diff(c["c_ps"]), 2))
json.dump(res, open(src.with_name(f"rc_ideal_{NETS.replace('|', '_')}.json"), "w"), indent=1, default=float)
