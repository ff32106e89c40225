# ---------------------------------------------------------------------------
# test_netlist.py: CML outputs on kit cell inputs in a gate netlist
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest
from helpers import variant

from perivolt import netlist


def failures(result, kind):
    return [line for line in result.failures if line.startswith(kind + ":")]


# --- passing netlists -------------------------------------------------------

@pytest.mark.parametrize("name", ["netlist_port.v", "netlist_cml2cmos.v"], ids=["port", "cml2cmos"])
def test_outputs_on_ports_or_cml2cmos_pass(cases, name):
    result = netlist.check(cases / name)
    assert result.failures == []
    assert (result.instances, result.outputs) == (1, 2)
    assert result.lines()[-1] == "NETLIST PASS"


def test_both_views_are_read(cases):
    assert [path.name for path in netlist.liberties()] == ["sg13g2_stdcell_typ_1p20V_25C.lib", "perivolt_tt.lib"]
    assert all(path.is_file() for path in netlist.liberties())


def test_command_passes_with_status_zero(root, cases):
    run = subprocess.run([sys.executable, "-m", "perivolt.netlist", str(cases / "netlist_port.v")],
                         cwd=root, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1] == "NETLIST PASS"


# --- CML outputs on kit cells -----------------------------------------------

def test_y_on_a_kit_buffer_fails(cases):
    assert failures(netlist.check(cases / "netlist_buffer.v"), "cml") == [
        "cml: receiver/Y reaches output_buffer/A (sg13g2_buf_1) directly on net y, with no cml2cmos between them"]


def test_y_n_on_a_flip_flop_d_fails(cases):
    assert failures(netlist.check(cases / "netlist_flop.v"), "cml") == [
        "cml: receiver/Y_N reaches flop/D (sg13g2_dfrbp_1) directly on net y_n, with no cml2cmos between them"]


def test_y_renamed_by_an_assign_fails(cases):
    result = netlist.check(cases / "netlist_assign.v")
    assert [line.split(" directly")[0] for line in failures(result, "cml")] == [
        "cml: receiver/Y reaches output_buffer/A (sg13g2_buf_1)"]


def test_y_out_of_a_submodule_fails(cases):
    assert failures(netlist.check(cases / "netlist_hierarchy.v"), "cml") == [
        "cml: data.receiver/Y reaches output_buffer/A (sg13g2_buf_1) directly on net y, with no cml2cmos between them"]


def test_kit_cell_in_place_of_cml2cmos_fails(cases, tmp_path):
    path = variant(cases, tmp_path, "netlist_cml2cmos.v",
                   ("    cml2cmos converter (", "    sg13g2_nand2_1 converter ("),
                   ("        .A_N (y_n),", "        .B   (y_n),"))
    result = netlist.check(path)
    assert failures(result, "input") == []
    assert [line.split(" directly")[0] for line in failures(result, "cml")] == [
        "cml: receiver/Y reaches converter/A (sg13g2_nand2_1)",
        "cml: receiver/Y_N reaches converter/B (sg13g2_nand2_1)",
    ]


def test_command_fails_with_status_one(root, cases):
    run = subprocess.run([sys.executable, "-m", "perivolt.netlist", str(cases / "netlist_buffer.v")],
                         cwd=root, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout.splitlines()[-1] == "NETLIST FAIL"


# --- input ------------------------------------------------------------------

def test_unknown_cell_on_y_fails(cases):
    result = netlist.check(cases / "netlist_unknown.v")
    assert failures(result, "input") == ["input: nokit_buffer is in no given Liberty or module, used by output_buffer"]
    assert not result.passed


def test_kit_cell_of_no_liberty_fails(cases, tmp_path):
    path = variant(cases, tmp_path, "netlist_port.v", ("sg13g2_dfrbp_1 flop", "sg13g2_nokit_1 flop"))
    assert failures(netlist.check(path), "input") == [
        "input: sg13g2_nokit_1 is in no given Liberty or module, used by flop"]


def test_netlist_without_rx_cml_fails(cases):
    result = netlist.check(cases / "netlist_no_receiver.v")
    assert result.failures == ["input: no rx_cml instance, nothing to judge"]
    assert result.instances == 0


def test_garbled_netlist_fails(cases):
    result = netlist.check(cases / "netlist_garbled.v")
    assert len(result.failures) == 1
    assert result.failures[0].startswith("input: yosys failed on ")


def test_missing_netlist_fails(tmp_path):
    result = netlist.check(tmp_path / "absent.v")
    assert result.failures == [f"input: {tmp_path / 'absent.v'} is missing"]


def test_missing_liberty_fails(cases, tmp_path):
    views = [netlist.liberties()[0], tmp_path / "absent.lib"]
    result = netlist.check(cases / "netlist_port.v", views)
    assert result.failures == [f"input: {tmp_path / 'absent.lib'} is missing"]


def test_without_the_perivolt_liberty_rx_cml_is_unknown(cases):
    result = netlist.check(cases / "netlist_port.v", netlist.liberties()[:1])
    assert "input: rx_cml is in no given Liberty or module, used by receiver" in result.failures


def test_top_module_that_is_absent_fails(cases):
    result = netlist.check(cases / "netlist_port.v", top="nokit_top")
    assert failures(result, "input")[0].startswith("input: yosys failed on ")


def test_missing_yosys_fails(cases, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert netlist.check(cases / "netlist_port.v").failures == ["input: yosys is not on PATH"]
