# ============================================================================
# test_measure_noise_breakdown.py    RF noise shares by device class
# ============================================================================

import math

from measure import noise_breakdown
from measure.netlist import Device

# A noise bench's top level over a two-level core
DECK = """* noise breakdown case
vrf    rf_source 0 dc 0 ac 1
rrf    rf_source rf 50
xbias  vdd 0 vb_tail vb_rf bias
xcore  vdd 0 rf lo_qp lo_qn out_p out_n vb_rf vb_tail core
.subckt bias vdd vss vb_tail vb_rf
xmd    vb_tail vb_tail vss vss sg13_hv_nmos w=20u l=1u
.ends bias
.subckt core vdd vss rf lo_qp lo_qn out_p out_n vb_rf vb_tail
xm1    x_p   g_p   s_p vss sg13_hv_nmos w=10u l=0.5u
xrs1   s_p   tail  vss rsil w=4u l=2.5u
xmb1   x_p   vb_bleed vdd vdd sg13_hv_pmos w=5u l=1.5u
xmq1   out_p lo_qp x_p vss sg13_hv_nmos w=10u l=0.45u
xrl1   vdd   out_p vss rppd w=5u l=19.3u
xmt    tail  vb_tail vss vss sg13_hv_nmos w=20u l=1u
.ends core
.end
"""

# Output densities, V/sqrt(Hz), of each device
DENSITIES = {"rrf": 3e-10, "xcore.xm1": 4e-10, "xcore.xrs1": 2e-10, "xcore.xmb1": 2e-10,
             "xcore.xmq1": 1e-10, "xcore.xrl1": 2e-10, "xcore.xmt": 1e-11, "xbias.xmd": 1e-12}


def write_case(folder):
    (folder / "run.sp").write_text(DECK)
    lines = ["frequency = 8.685e+08"]
    for path, value in DENSITIES.items():
        if path == "rrf":
            lines += [f"onoise_rrf = {value:.6e}", f"onoise_rrf_thermal = {value:.6e}"]
            continue
        local = "nr1" if ".xr" in path else "nsg13_hv"
        lines.append(f"onoise_n.{path}.{local} = {value:.6e}")
        lines.append(f"onoise_n.{path}.{local}_idid = {0.8 * value:.6e}")
    total = math.sqrt(sum(value ** 2 for value in DENSITIES.values()))
    lines.append(f"onoise_spectrum = {total:.6e}")
    (folder / "noise_rf.txt").write_text("\n".join(lines) + "\n")


def test_classes_from_nets():
    def kind(model, nets, path="xcore.x1"):
        return noise_breakdown.device_class(Device(path, model, nets, {}))
    assert kind("sg13_hv_nmos", ["xcore.x_p", "xcore.xgm_g_p", "xcore.xgm_s_p", "0"]) == "pair"
    assert kind("sg13_hv_nmos", ["out_p", "lo_qn", "xcore.x_n", "0"]) == "quad"
    assert kind("sg13_hv_nmos", ["xcore.tail", "vb_tail", "0", "0"]) == "tail"
    assert kind("rppd", ["vdd", "out_n", "0"]) == "load"
    assert kind("rppd", ["xcore.g_n", "vb_rf", "0"]) == "gate bias"
    assert kind("sg13_hv_nmos", ["vdd", "vg", "rft", "0"], path="xbias.xmfc") == "bias"


def test_shares_add_up(tmp_path):
    write_case(tmp_path)
    power, mechanisms, printed = noise_breakdown.breakdown(str(tmp_path))
    assert math.isclose(math.sqrt(sum(power.values())), printed, rel_tol=1e-5)
    assert math.isclose(power["pair"], 16e-20, rel_tol=1e-5)
    assert math.isclose(power["source"], 9e-20, rel_tol=1e-5)
    assert math.isclose(power["load"], 4e-20, rel_tol=1e-5)
    assert math.isclose(mechanisms["channel"], 0.64 * 16e-20, rel_tol=1e-5)
