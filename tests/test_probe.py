# ---------------------------------------------------------------------------
# test_probe.py: diode-net current probe and its ngspice driver
# ---------------------------------------------------------------------------

import pytest

from perivolt import probe, spice


@pytest.fixture
def signoff_run(spice_init, monkeypatch, cases, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "probe_diode.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(cases / "probe_header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path / "run"


# --- netlist ----------------------------------------------------------------

def test_probe_moves_both_fingers_and_nothing_else(cases):
    text = (cases / "probe_fingers.spice").read_text()
    assert probe.probe(text, "probe_fingers", "VBN") == (cases / "probe_fingers_probed.spice").read_text()


def test_probe_leaves_a_diode_on_another_net_alone(cases):
    text = (cases / "probe_fingers.spice").read_text()
    diode = "XMP2 PG  PG VDD VDD sg13_lv_pmos w=10u l=1.5u ng=10"
    assert diode in probe.probe(text, "probe_fingers", "VBN").splitlines()
    probed = probe.probe(text, "probe_fingers", "PG").splitlines()
    assert [line for line in probed if "probe_PG" in line] == [
        "XMP2 probe_PG  PG VDD VDD sg13_lv_pmos w=10u l=1.5u ng=10", "Vprobe PG probe_PG 0"]


def test_probe_picks_an_unused_inner_net(cases):
    probed = probe.probe((cases / "probe_taken.spice").read_text(), "probe_taken", "VBN")
    assert "XM1 probe_VBN_2 VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1" in probed.splitlines()
    assert "Vprobe VBN probe_VBN_2 0" in probed.splitlines()


@pytest.mark.parametrize("file, cell, net", [
    ("probe_fingers.spice",         "probe_fingers", "IOUT"),
    ("probe_fingers.spice",         "probe_fingers", "S"),
    ("probe_fingers.spice",         "nokit_cell",    "VBN"),
    ("probe_no_ends.spice",         "probe_fingers", "VBN"),
    ("probe_three_terminals.spice", "probe_fingers", "VBN"),
    ("probe_taken.spice",           "probe_source",  "VBN"),
], ids=["gate elsewhere", "no device", "no cell", "no ends", "three terminals", "source taken"])
def test_probe_refuses(cases, file, cell, net):
    with pytest.raises(probe.ProbeError):
        probe.probe((cases / file).read_text(), cell, net)


# --- deck and output --------------------------------------------------------

def test_compose_includes_after_the_title(tmp_path):
    text = probe.compose("* title\nXdut A 0 cell\n.end\n", tmp_path / "header.spice", tmp_path / "probed.spice")
    assert text.splitlines() == ["* title", f".include {tmp_path / 'header.spice'}",
                                 f".include {tmp_path / 'probed.spice'}", "Xdut A 0 cell", ".end"]


@pytest.mark.parametrize("output", [
    "No. of Data Rows : 1\nError: RHS \"t_start_s * 1e9\" invalid\n",
    "No. of Data Rows : 1\nError: measure  t_start_s  when(WHEN) : out of interval\nError: &t_start_ns: no such variable.\n",
    "Circuit: * title\nx = 1\n",
], ids=["error line", "error after a failed measure", "no analysis"])
def test_check_refuses_output(output):
    with pytest.raises(probe.ProbeError):
        probe.check(output)


def test_check_passes_a_failed_measure():
    probe.check("No. of Data Rows : 1\nError: measure  t_start_ns  find(AT) : out of interval\n"
                " meas tran t_start_ns find time_ns when i(v.xdut.vprobe)=36u rise=1 failed!\n")


def test_check_accepts_a_run():
    probe.check("Circuit: * title\nNo. of Data Rows : 1\nx = 1\n")


# --- driver -----------------------------------------------------------------

def test_driver_reads_the_diode_current(signoff_run, capsys):
    assert probe.main(["--cell", "probe_diode", "--net", "D", "tests/cases/probe_diode.sp"]) == 0
    figures = spice.parse(capsys.readouterr().out, ["id_ua"])
    assert figures["id_ua"] == pytest.approx(50.0, rel=5e-3)
    assert (signoff_run / "probed.spice").is_file()


def test_driver_arithmetic_on_a_failed_measure_fails(signoff_run, capsys):
    assert probe.main(["--cell", "probe_diode", "--net", "D", "tests/cases/probe_never.sp"]) != 0
    output = capsys.readouterr()
    assert "failed" in output.out
    assert "probe: ngspice" in output.err


def test_driver_passes_a_failed_measure_without_a_figure(signoff_run, capsys):
    assert probe.main(["--cell", "probe_diode", "--net", "D", "tests/cases/probe_never_plain.sp"]) == 0
    output = capsys.readouterr().out
    assert "failed!" in output
    with pytest.raises(spice.SimulationError):
        spice.parse(output, ["vdd_at"])


def test_driver_missing_netlist_fails(signoff_run, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert probe.main(["--cell", "probe_diode", "--net", "D", "tests/cases/probe_diode.sp"]) == 1
    assert "absent.spice" in capsys.readouterr().err


def test_driver_unset_header_fails(signoff_run, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert probe.main(["--cell", "probe_diode", "--net", "D", "tests/cases/probe_diode.sp"]) == 1


def test_driver_without_ngspice_fails(signoff_run, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert probe.main(["--cell", "probe_diode", "--net", "D", "tests/cases/probe_diode.sp"]) == 1
