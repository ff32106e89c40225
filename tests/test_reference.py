# ---------------------------------------------------------------------------
# test_reference.py: hand figure of the bias_ref current
# ---------------------------------------------------------------------------

import math

import pytest

from perivolt import probe, reference, spice


# --- schematic ----------------------------------------------------------------

def test_core_reads_the_schematic():
    core = reference.read_core()
    assert core.width == pytest.approx(7.6e-6)
    assert core.length == pytest.approx(2e-6)
    assert core.fingers == 8
    assert core.ratio == pytest.approx(4.0)
    assert core.strip_width == pytest.approx(0.5e-6)
    assert core.strips >= 1
    assert core.body_length == pytest.approx(169.51e-6, rel=1e-4)


@pytest.mark.parametrize("name", [
    "reference_no_diode.spice",
    "reference_open_chain.spice",
    "reference_mixed_widths.spice",
    "reference_garbled.spice",
    "absent.spice",
])
def test_core_refuses_a_broken_schematic(cases, name):
    with pytest.raises(spice.SimulationError):
        reference.read_core(cases / name)


# --- resistor card ------------------------------------------------------------

@pytest.mark.parametrize("section, sheet, celsius", [("res_typ", 7.0, 25.0), ("res_wcs", 7.98, 125.0)])
def test_resistance_against_card_values(section, sheet, celsius):
    core = reference.read_core()
    rise = celsius - 27.0
    width = core.strip_width * 1e6
    body = sheet * core.body_length * 1e6 / (width + 0.01)
    heads = 2 * core.strips * 4.5 / width
    expected = (body + heads) * (1 + 3100e-6 * rise + 0.3e-6 * rise ** 2)
    assert reference.resistance(core, section, celsius) == pytest.approx(expected, rel=1e-9)


def test_resistance_unknown_section_fails():
    with pytest.raises(spice.SimulationError):
        reference.resistance(reference.read_core(), "res_nokit", 25.0)


# --- comparison ---------------------------------------------------------------

@pytest.mark.parametrize("hand, simulated, expected", [
    (119.0, 100.0, True),
    (121.0, 100.0, False),
    (100.0, 119.0, True),
    (100.0, 126.0, False),
    (81.0, 100.0, True),
    (79.0, 100.0, False),
])
def test_agreement_in_both_orders(hand, simulated, expected):
    assert reference.agrees(hand, simulated) is expected


@pytest.mark.parametrize("hand, simulated", [(math.nan, 50.0), (50.0, 0.0), (-50.0, 50.0), (50.0, math.inf)])
def test_agreement_refuses_a_bad_figure(hand, simulated):
    with pytest.raises(spice.SimulationError):
        reference.agrees(hand, simulated)


# --- hand figure --------------------------------------------------------------

def test_hand_figure_at_tt(tmp_path):
    corner = spice.corners()["tt"]
    figure = reference.hand_figure(reference.read_core(), corner, tmp_path)
    assert 0 < figure.body < 0.5
    assert 40e-6 < figure.current < 70e-6


# Simulate the extracted cell through the bench's own probe, then compare
@pytest.fixture
def extracted_run(spice_init, monkeypatch, root, cases, tmp_path):
    netlist = root / "build" / "extracted" / "bias_ref.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(cases / "reference_header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


def test_hand_figure_agrees_with_the_extracted_cell(extracted_run, capsys, tmp_path):
    assert probe.main(["--cell", "bias_ref", "--net", "VBN", "benches/bias_ref_dc.sp"]) == 0
    simulated = spice.parse(capsys.readouterr().out, ["iref_ua"])["iref_ua"]
    figure = reference.hand_figure(reference.read_core(), spice.corners()["tt"], tmp_path / "hand")
    assert reference.agrees(figure.current * 1e6, simulated), (figure.current * 1e6, simulated)
