# ---------------------------------------------------------------------------
# test_leakage.py: diode card and per-instance leakage study
# ---------------------------------------------------------------------------

import pytest

from perivolt import card, leakage, spice


# --- card -----------------------------------------------------------------------

def test_card_reads_area_diode():
    darea = card.read("darea")
    assert darea["ibv"] == pytest.approx(3.458e-7)
    assert darea["bv"] == pytest.approx(11.64)
    assert darea["nbv"] == pytest.approx(48.9)


def test_card_garbled_value_fails(cases):
    with pytest.raises(spice.SimulationError):
        card.read("darea", cases / "diodes_garbled.lib")


def test_card_missing_model_fails(cases):
    with pytest.raises(spice.SimulationError):
        card.read("darea", cases / "diodes_other.lib")


def test_card_missing_file_fails(cases):
    with pytest.raises(spice.SimulationError):
        card.read("darea", cases / "absent.lib")


def test_breakdown_needs_its_parameters():
    with pytest.raises(spice.SimulationError):
        card.breakdown_current({"bv": 11.64, "nbv": 48.9}, 1.2, 25.0)


# --- one instance against the hand figure ---------------------------------------

def test_one_instance_matches_hand_figure_at_tt(tmp_path):
    typical = spice.corners()["tt"]
    segment = [case for case in leakage.CASES if case.name == "one_segment"]
    simulated = leakage.simulate(typical, tmp_path, segment)["one_segment"] * 1e-9
    hand = card.instance_current(card.read("darea"), typical.vdd, typical.temp)
    assert simulated == pytest.approx(hand, rel=0.01)


# --- the artefact -----------------------------------------------------------------

def test_leakage_follows_instance_count(tmp_path):
    results = leakage.simulate(spice.corners()["tt"], tmp_path)
    one = results["one_segment"]
    assert results["esd_dn_sq"] == pytest.approx(140 * one, rel=0.01)
    assert results["esd_dn_lin"] == pytest.approx(4 * one, rel=0.01)
    assert results["one_equal"] == pytest.approx(one, rel=0.01)


# --- report -----------------------------------------------------------------------

def test_report_lists_each_case():
    results = {"tt": {case.name: 0.1 * case.instances for case in leakage.CASES}}
    text = leakage.report(results, (85.0, 88.0))
    for case in leakage.CASES:
        assert case.name in text


def test_report_missing_figure_fails():
    results = {"tt": {"esd_dn_sq": 12.4}}
    with pytest.raises(spice.SimulationError):
        leakage.report(results, (85.0, 88.0))


def test_study_without_extraction_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(leakage, "EXTRACTED", tmp_path)
    with pytest.raises(spice.SimulationError):
        leakage.simulate(spice.corners()["tt"], tmp_path)
