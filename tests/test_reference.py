# ---------------------------------------------------------------------------
# test_reference.py: hand figure of the bias_ref current
# ---------------------------------------------------------------------------

import math
from dataclasses import replace

import pytest

from helpers import variant
from perivolt import probe, reference, spice


# --- schematic ----------------------------------------------------------------

# Sizes drawn in the cell's schematic
def test_core_reads_the_schematic():
    core = reference.read_core()
    assert core.width == pytest.approx(7.6e-6)
    assert core.length == pytest.approx(3.5e-6)
    assert core.fingers == 8
    assert core.ratio == pytest.approx(4.0)
    assert [part.model for part in core.parts] == ["rsil", "rppd"]
    assert core.parts[0].width == pytest.approx(0.5e-6)
    assert sum(core.parts[0].lengths) == pytest.approx(203.3e-6, rel=1e-4)
    assert core.parts[1].width == pytest.approx(1e-6)
    assert core.parts[1].lengths == pytest.approx((0.9e-6,))


@pytest.mark.parametrize("name, parts", [
    ("reference_mixed_models.spice", [("rsil", 0.5e-6, [95e-6, 92e-6, 16e-6]), ("rppd", 1e-6, [0.9e-6])]),
    ("reference_rppd_alone.spice",   [("rppd", 1e-6, [6e-6, 5.5e-6])]),
])
def test_core_reads_each_model_of_the_chain(cases, name, parts):
    core = reference.read_core(cases / name)
    assert [part.model for part in core.parts] == [model for model, _, _ in parts]
    for part, (_, width, lengths) in zip(core.parts, parts):
        assert part.width == pytest.approx(width)
        assert list(part.lengths) == pytest.approx(lengths)


# Links between share sources are wires to the hand figure, in either order
@pytest.mark.parametrize("name", ["reference_shares.spice", "reference_shares_swapped.spice"])
def test_core_reads_a_degenerated_device_in_linked_shares(cases, name):
    core = reference.read_core(cases / name)
    assert core.ratio == pytest.approx(4.0)
    assert core.width == pytest.approx(7.6e-6)
    assert [part.model for part in core.parts] == ["rsil", "rppd"]
    assert sum(core.parts[0].lengths) == pytest.approx(203.3e-6, rel=1e-4)
    assert core.parts[1].lengths == pytest.approx((0.9e-6,))


@pytest.mark.parametrize("name", [
    "reference_shares_unlinked.spice",
    "reference_shares_two_chains.spice",
    "reference_shares_lengths.spice",
    "reference_no_diode.spice",
    "reference_open_chain.spice",
    "reference_mixed_widths.spice",
    "reference_garbled.spice",
    "reference_unknown_model.spice",
    "reference_open_rppd.spice",
    "reference_branch.spice",
    "reference_off_ground.spice",
    "absent.spice",
])
def test_core_refuses_a_broken_schematic(cases, name):
    with pytest.raises(spice.SimulationError):
        reference.read_core(cases / name)


# --- resistor card ------------------------------------------------------------

# Kit card numbers: sheet ohms by section, width growth of the subcircuit
# and of the model and head in um, body and head temperature coefficients
# about 27 C
CARDS = {
    "rsil": {"sheet": {"res_typ": 7.0, "res_wcs": 7.98, "res_bcs": 6.02}, "widening": 0.01 + 0.01, "head": 4.5,
             "body": (3100e-6, 0.3e-6), "heads": (3100e-6, 0.3e-6)},
    "rppd": {"sheet": {"res_typ": 260.0, "res_wcs": 286.0, "res_bcs": 234.0}, "widening": 0.006 + 0.006, "head": 35.0,
             "body": (170e-6, 0.4e-6), "heads": (-950e-6, 0.0)},
}


@pytest.mark.parametrize("name", [None, "reference_mixed_models.spice", "reference_rppd_alone.spice"])
@pytest.mark.parametrize("section, celsius", [("res_typ", 25.0), ("res_wcs", 125.0), ("res_bcs", -40.0)])
def test_resistance_against_card_values(cases, name, section, celsius):
    core = reference.read_core(cases / name) if name else reference.read_core()
    rise = celsius - 27.0
    expected = 0.0
    for strip in core.chain:
        card = CARDS[strip.model]
        width, length = strip.width * 1e6, strip.length * 1e6
        body = card["sheet"][section] * length / (width + card["widening"])
        heads = 2 * card["head"] / width
        expected += body * (1 + card["body"][0] * rise + card["body"][1] * rise ** 2)
        expected += heads * (1 + card["heads"][0] * rise + card["heads"][1] * rise ** 2)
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
def extracted_run(spice_init, monkeypatch, root, tmp_path):
    netlist = root / "build" / "extracted" / "bias_ref.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return monkeypatch


@pytest.mark.parametrize("celsius", [-40, 25, 125])
def test_hand_figure_agrees_with_the_extracted_cell(extracted_run, cases, capsys, tmp_path, celsius):
    header = variant(cases, tmp_path, "reference_header.spice", (".temp 25", f".temp {celsius}"))
    extracted_run.setenv("SIGNOFF_HEADER", str(header))
    assert probe.main(["--cell", "bias_ref", "--net", "VBN", "benches/bias_ref_dc.sp"]) == 0
    simulated = spice.parse(capsys.readouterr().out, ["iref_ua"])["iref_ua"]
    corner = replace(spice.corners()["tt"], temp=float(celsius))
    figure = reference.hand_figure(reference.read_core(), corner, tmp_path / "hand")
    assert reference.agrees(figure.current * 1e6, simulated), (figure.current * 1e6, simulated)
