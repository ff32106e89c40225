# ---------------------------------------------------------------------------
# test_benches.py: bench formulas against hand figures
# ---------------------------------------------------------------------------

import math

import pytest
from helpers import variant

from perivolt import spice


def test_ac_bench_reads_a_known_capacitor(root, cases, tmp_path):
    figures = spice.bench(root / "benches" / "esd_dn_sq_ac.sp", cases / "esd_dn_sq_capacitor.spice",
                          spice.corners()["tt"], tmp_path, ["cin_ff", "cin_1g_ff"])
    omega = 2 * math.pi * 1e9
    series = omega * 5e3 * 40e-15
    assert figures["cin_ff"] == pytest.approx(40.0, rel=1e-3)
    assert figures["cin_1g_ff"] == pytest.approx(40.0 / (1 + series ** 2), rel=1e-3)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_dc_bench_current_into_pad_is_positive(root, cases, tmp_path, corner):
    corner = spice.corners()[corner]
    figures = spice.bench(root / "benches" / "esd_dn_sq_dc.sp", cases / "esd_dn_sq_resistor.spice",
                          corner, tmp_path, ["leak_na"])
    assert figures["leak_na"] == pytest.approx(corner.vdd, rel=1e-6)


# The offset bench prints one figure a sample, from the end of VT whose
# offset lies farther from zero
@pytest.mark.parametrize("low, high, picked", [
    (-2.0, 1.0, -2.0), (1.0, -2.0, -2.0), (3.0, -1.5, 3.0), (-1.5, 3.0, 3.0),
], ids=["low end negative", "high end negative", "low end positive", "high end positive"])
def test_offset_bench_takes_the_larger_end(root, cases, tmp_path, low, high, picked):
    netlist = variant(cases, tmp_path, "rx_cml_offset.spice",
                      (".param low_mv=-2.0 high_mv=1.0", f".param low_mv={low} high_mv={high}"))
    figures = spice.bench(root / "benches" / "rx_cml_mc.sp", netlist, spice.corners()["tt"], tmp_path / "run",
                          ["vos_low_mv", "vos_high_mv", "vos_mv"])
    assert figures["vos_low_mv"] == pytest.approx(low, abs=0.01)
    assert figures["vos_high_mv"] == pytest.approx(high, abs=0.01)
    assert figures["vos_mv"] == pytest.approx(picked, abs=0.01)
