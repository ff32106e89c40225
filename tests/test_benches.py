# ---------------------------------------------------------------------------
# test_benches.py: bench formulas against hand figures
# ---------------------------------------------------------------------------

import math
import os
import subprocess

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


# --- term_d100_dc -------------------------------------------------------------

# Every name = value line, since the bench prints rdiff_ohm at each end of VT
def printed(root, netlist, folder):
    text = spice.deck("term_d100_dc", spice.corners()["tt"], spice.bench_body(root / "benches" / "term_d100_dc.sp"),
                      [netlist])
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder)))
    output = result.stdout + result.stderr
    faults = [line for line in output.splitlines() if spice.FAULT.search(line)]
    if result.returncode != 0 or faults:
        raise spice.SimulationError(f"ngspice exited {result.returncode}: {faults}")
    found = {}
    for line in output.splitlines():
        match = spice.FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


# The rated case prints the greater leg current, at 0.15 V a leg
@pytest.mark.parametrize("rp, rn, leg", [
    (50, 50, 3.0), (40, 60, 3.75), (60, 40, 3.75),
], ids=["equal legs", "P leg lower", "N leg lower"])
def test_termination_bench_reads_resistance_and_leg_current(root, cases, tmp_path, rp, rn, leg):
    netlist = variant(cases, tmp_path, "term_d100_legs.spice", (".param rp=50 rn=50", f".param rp={rp} rn={rn}"))
    found = printed(root, netlist, tmp_path / "run")
    assert found["rdiff_ohm"] == pytest.approx([rp + rn, rp + rn], rel=1e-6)
    assert found["ileg_ma"] == pytest.approx([leg], rel=1e-6)


def test_termination_bench_fails_without_the_cell(root, cases, tmp_path):
    netlist = variant(cases, tmp_path, "term_d100_legs.spice", (".subckt term_d100 ", ".subckt term_d101 "),
                      (".ends term_d100", ".ends term_d101"))
    with pytest.raises(spice.SimulationError):
        printed(root, netlist, tmp_path / "run")
