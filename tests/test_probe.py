# ---------------------------------------------------------------------------
# test_probe.py: diode-net current probe and its ngspice driver
# ---------------------------------------------------------------------------

import subprocess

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


# --- split nets -------------------------------------------------------------

@pytest.mark.parametrize("node, net, expected", [
    ("VBN", "VBN", True),
    ("vbn", "VBN", True),
    ("VBN__label4xt0", "VBN", True),
    ("vbn__label4xt17", "VBN", True),
    ("VBNX", "VBN", False),
    ("VBN2", "VBN", False),
    ("VBN_t0", "VBN", False),
    ("VBNX__t0", "VBN", False),
    ("xVBN__t0", "VBN", False),
    ("VBN", "VBN__t0", False),
])
def test_on_net_takes_the_net_and_its_pieces(node, net, expected):
    assert probe.on_net(node, net) is expected


def test_probe_gives_each_drain_piece_its_own_source(cases):
    text = (cases / "probe_split.spice").read_text()
    assert probe.probe(text, "probe_split", "VBN") == (cases / "probe_split_probed.spice").read_text()


# All ends on one piece: one inner net and Vprobe from that piece, as for a whole net
def test_probe_on_a_single_piece(cases):
    text = (cases / "probe_split.spice").read_text().replace("+ vbn__t3 VSS", "+ VBN__t2 VSS")
    probed = probe.probe(text, "probe_split", "VBN").splitlines()
    assert [line for line in probed if "probe_VBN" in line] == [
        "XM1A probe_VBN VBN__t0 VSS VSS sg13_lv_nmos w=1u l=1u ng=1",
        "XM1B VSS VBN__t0 probe_VBN VSS sg13_lv_nmos w=1u l=1u ng=1",
        "+ probe_VBN VSS sg13_lv_nmos w=1u l=1u ng=1",
        "Vprobe VBN__t2 probe_VBN 0"]


# An end on the net itself is one more piece among the others
def test_probe_on_the_net_and_a_piece(cases):
    text = (cases / "probe_split.spice").read_text().replace("+ vbn__t3 VSS", "+ VBN VSS")
    probed = probe.probe(text, "probe_split", "VBN").splitlines()
    assert probed[-5:] == [
        "Vprobe_VBN__t2 VBN__t2 probe_VBN__t2 0",
        "Vprobe_VBN VBN probe_VBN 0",
        "Bprobe 0 probe_VBN_sum I = i(Vprobe_VBN__t2) + i(Vprobe_VBN)",
        "Vprobe probe_VBN_sum 0 0",
        ".ends probe_split"]


def test_probe_keeps_names_that_look_like_pieces_apart(cases):
    text = (cases / "probe_split.spice").read_text()
    probed = probe.probe(text, "probe_split", "VBN2").splitlines()
    assert [line for line in probed if "probe_VBN" in line] == [
        "XM2  probe_VBN2 VBN2 VBNX VSS sg13_lv_nmos w=1u l=1u ng=1", "Vprobe VBN2 probe_VBN2 0"]
    assert "XM2  VBN2 VBN2 VBNX VSS sg13_lv_nmos w=1u l=1u ng=1" in probe.probe(text, "probe_split", "VBN")
    text = (cases / "probe_split_no_diode.spice").read_text()
    probed = probe.probe(text, "probe_split_no_diode", "VBNX").splitlines()
    assert [line for line in probed if "probe_VBN" in line] == [
        "XMP  probe_VBNX    VBNX__t0 VDD     VDD sg13_lv_pmos w=1u l=1u ng=1", "Vprobe VBNX probe_VBNX 0"]


def test_probe_picks_unused_names_on_a_split_net(cases):
    text = (cases / "probe_split.spice").read_text().replace(
        "R2   VDD VBN2 20k", "R2   VDD VBN2 20k\nR3   probe_VBN__t2 Vprobe_VBN__t2 1k\nBprobe probe_VBN_sum VSS V=0")
    probed = probe.probe(text, "probe_split", "VBN").splitlines()
    assert "XM1A probe_VBN__t2_2 VBN__t0 VSS VSS sg13_lv_nmos w=1u l=1u ng=1" in probed
    assert probed[-5:] == [
        "Vprobe_VBN__t2_2 VBN__t2 probe_VBN__t2_2 0",
        "Vprobe_vbn__t3 vbn__t3 probe_vbn__t3 0",
        "Bprobe_2 0 probe_VBN_sum_2 I = i(Vprobe_VBN__t2_2) + i(Vprobe_vbn__t3)",
        "Vprobe probe_VBN_sum_2 0 0",
        ".ends probe_split"]


@pytest.mark.parametrize("file, cell, net", [
    ("probe_fingers.spice",         "probe_fingers", "IOUT"),
    ("probe_fingers.spice",         "probe_fingers", "S"),
    ("probe_fingers.spice",         "nokit_cell",    "VBN"),
    ("probe_no_ends.spice",         "probe_fingers", "VBN"),
    ("probe_three_terminals.spice", "probe_fingers", "VBN"),
    ("probe_taken.spice",           "probe_source",  "VBN"),
    ("probe_split_no_diode.spice",  "probe_split_no_diode", "VBN"),
    ("probe_split_no_diode.spice",  "probe_split_no_diode", "VBN_t0"),
    ("probe_split.spice",           "probe_split",   "VBN__t0"),
    ("probe_split.spice",           "probe_split",   "IOUT"),
], ids=["gate elsewhere", "no device", "no cell", "no ends", "three terminals", "source taken",
        "split without diode", "piece look-alike", "a piece as net", "split gate elsewhere"])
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


# The split net's diode current, summed from its two drain pieces, against the
# pieces' own sources and the feed (which also carries some 40 pA of gate
# leakage); then the feed of the netlist as it is, which the probe must not move
def test_driver_sums_a_split_net(signoff_run, monkeypatch, cases, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "probe_split.spice"))
    assert probe.main(["--cell", "probe_split", "--net", "VBN", "tests/cases/probe_split.sp"]) == 0
    figures = spice.parse(capsys.readouterr().out, ["id_ua", "ends_rel", "feed_rel", "ifeed_ua"])
    assert 50.0 < figures["id_ua"] < 70.0
    assert abs(figures["ends_rel"]) < 1e-9
    assert abs(figures["feed_rel"]) < 2e-6

    plain = signoff_run.parent / "plain"
    plain.mkdir()
    (plain / "run.sp").write_text(probe.compose((cases / "probe_split_plain.sp").read_text(),
                                                cases / "probe_header.spice", cases / "probe_split.spice"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=plain, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, check=True)
    unprobed = spice.parse(result.stdout, ["ifeed_ua"])["ifeed_ua"]
    assert figures["ifeed_ua"] == pytest.approx(unprobed, rel=1e-8)
