# ---------------------------------------------------------------------------
# test_input_capacitance.py: own stand-in for the fixed-bias rows
# ---------------------------------------------------------------------------

# signoff will not judge esd_dn_sq_cin and esd_dn_lin_cin (see signoff/pending),
# so these runs hold the extracted cells to the locked rows at tt and ss

import pytest

from perivolt import rows, spice


# The card's series resistance sets a corner near 0.78 GHz, so the 1 GHz
# figure must also lie well under the 10 kHz one
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", ["esd_dn_sq", "esd_dn_lin"])
def test_input_capacitance_row(root, tmp_path, cell, corner):
    figures = spice.bench(root / "benches" / f"{cell}_ac.sp", root / "build" / "extracted" / f"{cell}.spice",
                          spice.corners()[corner], tmp_path, ["cin_ff", "cin_1g_ff"])
    assert rows.within(f"{cell}_cin", figures["cin_ff"]), f"{cell} at {corner}: {figures['cin_ff']} fF"
    assert figures["cin_1g_ff"] < 0.8 * figures["cin_ff"]
