# ---------------------------------------------------------------------------
# test_spice.py: corner table, figure parsing and ngspice runs
# ---------------------------------------------------------------------------

import pytest

from perivolt import spice


# --- corners ------------------------------------------------------------------

def test_corners_follow_the_locked_limits():
    corners = spice.corners()
    assert corners["tt"] == spice.Corner("tt", "tt", 1.20, 25.0)
    assert corners["ss"] == spice.Corner("ss", "ss", 1.08, 125.0, "wcs", "wcs")


def test_corners_garbled_file_fails(cases):
    with pytest.raises(spice.SimulationError):
        spice.corners(cases / "limits_garbled.toml")


def test_corners_missing_table_fails(cases):
    with pytest.raises(spice.SimulationError):
        spice.corners(cases / "limits_no_corner.toml")


def test_corners_missing_file_fails(cases):
    with pytest.raises(spice.SimulationError):
        spice.corners(cases / "absent.toml")


def test_models_without_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        spice.models()


def test_models_without_variable_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.models()


# --- parsing ------------------------------------------------------------------

def test_parse_reads_named_figures():
    text = "Circuit: x\ncin_ff = 43.9546\nnoise = 1\ncin_1g_ff = 2.6e+01\n"
    assert spice.parse(text, ["cin_ff", "cin_1g_ff"]) == {"cin_ff": 43.9546, "cin_1g_ff": 26.0}


@pytest.mark.parametrize("text", [
    "cin_ff = 4.3x\n",
    "cin_1g_ff = 26\n",
    "Error: unknown subckt: xdut pad 0 esd_dn_sq\ncin_ff = 1\n",
    "cin_ff = nan\n",
    "cin_ff = 40\ncin_ff = 41\n",
], ids=["garbled", "missing", "error line", "not finite", "printed twice"])
def test_parse_refuses_bad_output(text):
    with pytest.raises(spice.SimulationError):
        spice.parse(text, ["cin_ff"])


# --- running ------------------------------------------------------------------

def test_run_gives_a_resistor_current(tmp_path):
    corner = spice.corners()["tt"]
    body = "R1 A 0 1k\nV1 A 0 {vdd}\n.control\nop\nlet i_ma = -i(v1) * 1e3\necho \"i_ma = $&i_ma\"\n.endc\n.end\n"
    figures = spice.run(spice.deck("resistor", corner, body), tmp_path, ["i_ma"])
    assert figures["i_ma"] == pytest.approx(1.2, rel=1e-6)


def test_run_without_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        spice.run("* empty\n.end\n", tmp_path, ["x"])


def test_run_unknown_cell_fails(tmp_path):
    corner = spice.corners()["tt"]
    body = "Xdut A 0 no_such_cell\nV1 A 0 {vdd}\n.control\nop\necho \"x = 1\"\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(spice.deck("unknown", corner, body), tmp_path, ["x"])


def test_bench_without_netlist_fails(root, tmp_path):
    corner = spice.corners()["tt"]
    with pytest.raises(spice.SimulationError):
        spice.bench(root / "benches" / "esd_dn_sq_ac.sp", tmp_path / "absent.spice", corner, tmp_path, ["cin_ff"])


# --- start-up file ------------------------------------------------------------

def test_spiceinit_loads_every_compiled_model(tmp_path):
    text = (spice.spiceinit(tmp_path / "init") / ".spiceinit").read_text()
    compiled = sorted((spice.models().parent / "osdi").glob("*.osdi"))
    assert compiled and all(f"osdi {path}" in text for path in compiled)
    assert "set num_threads=1" in text
    assert "sourcepath" not in text


def test_spiceinit_without_compiled_models_fails(monkeypatch, tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerDIO.lib").write_text("* no models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        spice.spiceinit(tmp_path / "init")
