# ---------------------------------------------------------------------------
# test_benches.py: bench formulas against hand figures
# ---------------------------------------------------------------------------

import math

import pytest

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
