# ---------------------------------------------------------------------------
# test_swing.py: hand figure of the rx_cml output swing
# ---------------------------------------------------------------------------

import subprocess

import pytest

from perivolt import probe, reference, resistor, spice, swing


# --- schematic ----------------------------------------------------------------

def test_stage_reads_the_schematic():
    stage = swing.read_stage()
    assert stage.load_width == pytest.approx(1e-6)
    assert stage.load_length == pytest.approx(14e-6)
    assert stage.tail_width == pytest.approx(15.2e-6)
    assert stage.tail_length == pytest.approx(3.5e-6)


@pytest.mark.parametrize("name", [
    "swing_unequal_loads.spice",
    "swing_tail_lengths.spice",
    "swing_no_tail.spice",
    "absent.spice",
])
def test_stage_refuses_a_broken_schematic(cases, name):
    with pytest.raises(spice.SimulationError):
        swing.read_stage(cases / name)


# --- resistor card ------------------------------------------------------------

def test_rppd_at_the_card_temperature():
    expected = 260.0 * 14.0 / 1.012 + 2 * 35.0 / 1.0
    assert resistor.series("rppd", 1e-6, [14e-6], "res_typ", 27.0) == pytest.approx(expected, rel=1e-9)


# The card's formula against ngspice on one strip of each card
@pytest.mark.parametrize("model, width, length, name", [
    ("rsil", 0.5e-6, 95e-6, "rsil_ohm"),
    ("rppd", 1e-6,   14e-6, "rppd_ohm"),
    ("rppd", 1e-6,   0.9e-6, "short_ohm"),
])
def test_series_against_ngspice(spice_init, cases, tmp_path, model, width, length, name):
    text = (cases / "resistor_strips.sp").read_text()
    simulated = spice.run(text, tmp_path / "run", [name])[name]
    assert resistor.series(model, width, [length], "res_typ", 27.0) == pytest.approx(simulated, rel=1e-3)


@pytest.mark.parametrize("width, lengths", [(1e-6, []), (0.0, [14e-6]), (1e-6, [-1e-6])])
def test_series_refuses_empty_or_negative_strips(width, lengths):
    with pytest.raises(spice.SimulationError):
        resistor.series("rppd", width, lengths, "res_typ", 25.0)


def test_unknown_resistor_setting_has_no_section():
    with pytest.raises(spice.SimulationError):
        resistor.section("nokit")


# --- hand figure --------------------------------------------------------------

def test_hand_swing_doubles_tail_times_load():
    corner = spice.corners()["tt"]
    stage, core = swing.read_stage(), reference.read_core()
    load = resistor.series("rppd", 1e-6, [14e-6], "res_typ", corner.temp)
    tail = 57.86e-6 * 15.2 / 7.6
    assert swing.hand_swing(stage, core, 57.86e-6, corner) == pytest.approx(2 * tail * load, rel=1e-9)


@pytest.mark.parametrize("current", [0.0, -5e-5, float("nan")])
def test_hand_swing_refuses_a_bad_current(current):
    with pytest.raises(spice.SimulationError):
        swing.hand_swing(swing.read_stage(), reference.read_core(), current, spice.corners()["tt"])


def test_hand_swing_refuses_unlike_lengths():
    stage = swing.Stage(1e-6, 14e-6, 15.2e-6, 1e-6)
    with pytest.raises(spice.SimulationError):
        swing.hand_swing(stage, reference.read_core(), 57.86e-6, spice.corners()["tt"])


# --- against the extracted cells ----------------------------------------------

@pytest.fixture
def extracted(spice_init, monkeypatch, root, cases, tmp_path):
    netlists = [root / "build" / "extracted" / f"{cell}.spice" for cell in ("bias_ref", "rx_cml")]
    for netlist in netlists:
        assert netlist.is_file(), f"{netlist} is missing; run make extract"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlists[0]))
    monkeypatch.setenv("SIGNOFF_HEADER", str(cases / "reference_header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bias"))
    return netlists


def test_hand_swing_agrees_with_the_extracted_cells(extracted, capsys, root, cases, tmp_path):
    assert probe.main(["--cell", "bias_ref", "--net", "VBN", "benches/bias_ref_dc.sp"]) == 0
    current = spice.parse(capsys.readouterr().out, ["iref_ua"])["iref_ua"] * 1e-6

    # The swing bench with both extracted cells at tt; its first figure is at VT = 0.87 V
    folder = tmp_path / "swing"
    folder.mkdir()
    bench = (root / "benches" / "rx_cml_dc.sp").read_text()
    deck = probe.compose(bench, cases / "reference_header.spice", extracted[0])
    title, rest = deck.split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n.include {extracted[1]}\n{rest}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    probe.check(result.stdout + result.stderr)
    swings = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("swing_vpp =")]
    assert len(swings) == 2, result.stdout[-2000:]

    hand = swing.hand_swing(swing.read_stage(), reference.read_core(), current, spice.corners()["tt"])
    assert reference.agrees(hand, swings[0]), (hand, swings[0])
