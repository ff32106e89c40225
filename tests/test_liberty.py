# ---------------------------------------------------------------------------
# test_liberty.py: row cell characterisation, Liberty and Verilog views
# ---------------------------------------------------------------------------

import dataclasses
import itertools
import math
import re
import shutil
import subprocess

import pytest
from helpers import variant

from perivolt import liberty, verilog, waveform
from perivolt.spice import SimulationError
from perivolt.waveform import Edge


# Ports of the rx_cml schematic's .subckt line
PORTS = ["A", "A_N", "Y", "Y_N", "VBN", "VDD", "VSS"]


@pytest.fixture
def rows(cases):
    return liberty.read_config(cases / "liberty_rows.toml")


@pytest.fixture
def waves(cases):
    read = waveform.read(cases / "liberty_waves.txt")
    return [value * 1e9 for value in read["time"]], read


def outline(path, name="rx_cml", boundary=True):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.shapes(layout.layer(8, 0)).insert(db.DBox(-0.5, -0.2, 28.0, 7.8))
    if boundary:
        top.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, 27.36, 7.56))
    layout.write(str(path))
    return path


# --- waveforms --------------------------------------------------------------

def test_read_gives_every_vector_by_lower_case_name(cases):
    read = waveform.read(cases / "liberty_waves.txt")
    assert list(read) == ["time", "v(a)", "v(a_n)", "v(y)", "v(y_n)", "i(vvdd)", "i(vtrue)", "i(vfalse)"]
    assert len({len(values) for values in read.values()}) == 1
    assert read["v(y)"][0] == 0.8


@pytest.mark.parametrize("name", ["liberty_garbled.txt", "liberty_time_back.txt", "liberty_cut.txt", "absent.txt"],
                         ids=["garbled", "time back", "cut row", "missing"])
def test_read_refuses_bad_output(cases, name):
    with pytest.raises(waveform.MeasurementError):
        waveform.read(cases / name)


def test_read_refuses_an_empty_file(tmp_path):
    (tmp_path / "waves.txt").write_text("")
    with pytest.raises(waveform.MeasurementError):
        waveform.read(tmp_path / "waves.txt")


def test_missing_vector_fails(cases):
    with pytest.raises(waveform.MeasurementError):
        waveform.vector(waveform.read(cases / "liberty_no_supply.txt"), "i(vvdd)")


def test_value_outside_the_waveform_fails(waves):
    time, read = waves
    assert waveform.value_at(time, read["v(a)"], 1.05) == pytest.approx(0.9)
    with pytest.raises(waveform.MeasurementError):
        waveform.value_at(time, read["v(a)"], time[-1] + 1e-6)


# --- crossings --------------------------------------------------------------

def test_crossing_on_a_reduced_swing_in_both_directions(waves):
    time, read = waves
    assert waveform.crossing(time, read["v(y)"], 1.0, 0.0, True) == pytest.approx(1.08)
    assert waveform.crossing(time, read["v(y)"], 1.0, 2.0, False) == pytest.approx(5.18)
    assert waveform.crossing(time, read["v(y_n)"], 1.0, 0.0, False) == pytest.approx(1.08)
    assert waveform.crossing(time, read["v(y_n)"], 1.0, 2.0, True) == pytest.approx(5.18)


def test_crossing_just_inside_the_peak_passes(waves):
    time, read = waves
    assert waveform.crossing(time, read["v(y)"], 1.2 - 1e-6, 0.0, True) == pytest.approx(1.13, abs=1e-6)


def test_crossing_just_past_the_peak_fails(waves):
    time, read = waves
    with pytest.raises(waveform.MeasurementError):
        waveform.crossing(time, read["v(y)"], 1.2 + 1e-6, 0.0, True)


def test_crossing_just_past_the_trough_fails(waves):
    time, read = waves
    with pytest.raises(waveform.MeasurementError):
        waveform.crossing(time, read["v(y)"], 0.8 - 1e-6, 2.0, False)


def test_crossing_after_the_last_edge_fails(waves):
    time, read = waves
    with pytest.raises(waveform.MeasurementError):
        waveform.crossing(time, read["v(y)"], 1.0, 5.3, True)


# --- edges ------------------------------------------------------------------

def test_rising_edge_on_its_own_swing(waves):
    time, read = waves
    edge = waveform.edge(time, read["v(y)"], 1.0, 5.1)
    assert (edge.start, edge.final) == (pytest.approx(0.8), pytest.approx(1.2))
    assert edge.rising
    assert (edge.lower, edge.middle, edge.upper) == (pytest.approx(1.05), pytest.approx(1.08), pytest.approx(1.11))
    assert edge.slew == pytest.approx(0.06)


def test_falling_edge_on_its_own_swing(waves):
    time, read = waves
    edge = waveform.edge(time, read["v(y)"], 5.1, 9.2)
    assert not edge.rising
    assert edge.middle == pytest.approx(5.18)
    assert edge.slew == pytest.approx(0.072)


def test_edge_with_swing_just_above_the_least_passes(waves):
    time, read = waves
    assert waveform.edge(time, read["v(y)"], 1.0, 5.1, least_swing=0.4 - 1e-6).rising


def test_edge_with_swing_just_below_the_least_fails(waves):
    time, read = waves
    with pytest.raises(waveform.MeasurementError):
        waveform.edge(time, read["v(y)"], 1.0, 5.1, least_swing=0.4 + 1e-6)


def test_start_level_inside_the_ramp_shifts_the_delay(waves):
    time, read = waves
    early = waveform.edge(time, read["v(y)"], 1.0, 5.1)
    late = waveform.edge(time, read["v(y)"], 1.08, 5.1)
    assert late.start == pytest.approx(1.0)
    assert late.middle > early.middle + 0.02


def test_ramp_starts_where_the_start_level_is_sampled(cell, typical):
    first, second, stop = liberty.schedule(0.06)
    text = liberty.source("Vtrue", "A", 0.75, 1.05, 0.06, True)
    points = [float(word[:-1]) for word in re.findall(r"[\d.]+n", text)]
    assert points == [0.0] + [pytest.approx(value) for value in (first, first + 0.1, second, second + 0.1)]
    assert stop == pytest.approx(second + 0.1 + liberty.HOLD_NS)


def test_integral_of_a_triangle(waves):
    time, read = waves
    charge = waveform.integral(time, read["i(vtrue)"], 1.0, 5.1)
    assert charge == pytest.approx(-120e-6 * 0.1 / 2)


def test_integral_outside_the_waveform_fails(waves):
    time, read = waves
    with pytest.raises(waveform.MeasurementError):
        waveform.integral(time, read["i(vtrue)"], 1.0, time[-1] + 1.0)


# --- one synthetic run ------------------------------------------------------

def test_measure_reads_delays_charges_and_energy(cases, cell, typical):
    run = liberty.Run("s0_c0", 0.06, {"Y": 10.0, "Y_N": 10.0})
    result = liberty.measure(cell, typical, run, cases / "liberty_waves.txt")
    for output, event in (("Y", "rise"), ("Y", "fall"), ("Y_N", "rise"), ("Y_N", "fall")):
        for related in cell.pair:
            delay = result.edges[(output, event)].middle - result.inputs[(related, event)].middle
            assert delay == pytest.approx(0.03)
    assert result.edges[("Y", "rise")].start == pytest.approx(0.8)
    assert result.edges[("Y_N", "fall")].slew == pytest.approx(0.072)
    assert result.static == {"true": pytest.approx(113e-6), "false": pytest.approx(113e-6)}
    assert result.energy["rise"] == pytest.approx(1.2 * 20e-6 * 0.1 / 2)
    assert result.energy["fall"] == pytest.approx(0.0, abs=1e-12)
    assert liberty.capacitances(cell, typical, result) == {"A": (pytest.approx(20.0), pytest.approx(20.0)),
                                                            "A_N": (pytest.approx(18.0), pytest.approx(18.0))}


@pytest.mark.parametrize("name", ["liberty_no_supply.txt", "liberty_garbled.txt", "absent.txt"])
def test_measure_refuses_bad_output(cases, cell, typical, name):
    run = liberty.Run("s0_c0", 0.06, {"Y": 10.0, "Y_N": 10.0})
    with pytest.raises(waveform.MeasurementError):
        liberty.measure(cell, typical, run, cases / name)


def test_measure_refuses_a_run_of_another_schedule(cases, cell, typical):
    run = liberty.Run("s0_c0", 0.30, {"Y": 10.0, "Y_N": 10.0})
    with pytest.raises(waveform.MeasurementError):
        liberty.measure(cell, typical, run, cases / "liberty_waves.txt")


# --- output levels ----------------------------------------------------------

def measured(rise, fall):
    edges = {("Y", "rise"): rise, ("Y", "fall"): fall, ("Y_N", "rise"): fall, ("Y_N", "fall"): rise}
    return liberty.Measured(edges, {}, {}, {}, {})


def edge(start, final):
    return Edge(start, final, 0.0, 0.0, 0.0)


def test_levels_within_the_configured_swing_pass(cell, typical):
    result = measured(edge(0.949, 1.101), edge(1.101, 0.949))
    liberty.check_levels(cell, typical, result, liberty.Run("s0_c0", 0.01, {}))


@pytest.mark.parametrize("rise, fall", [
    (edge(0.951, 1.19), edge(1.19, 0.80)),
    (edge(0.80, 1.19), edge(1.19, 0.951)),
    (edge(0.80, 1.099), edge(1.19, 0.80)),
    (edge(0.80, 1.19), edge(1.099, 0.80)),
], ids=["zero high rising", "zero high falling", "one low rising", "one low falling"])
def test_levels_just_past_the_configured_swing_fail(cell, typical, rise, fall):
    with pytest.raises(liberty.LibertyError):
        liberty.check_levels(cell, typical, measured(rise, fall), liberty.Run("s0_c0", 0.01, {}))


# --- tables -----------------------------------------------------------------

def test_table_growing_with_load_passes():
    liberty.check_table("delay", [[0.03, 0.05], [0.029, 0.06]])


@pytest.mark.parametrize("values", [
    [[0.03, 0.05], [-0.001, 0.06]],
    [[0.0, 0.05], [0.03, 0.06]],
    [[0.03, math.nan], [0.03, 0.06]],
    [[0.03, 0.03], [0.03, 0.06]],
    [[0.03, 0.05], [0.06, 0.0599]],
], ids=["negative", "zero", "not a number", "flat in load", "falls with load"])
def test_table_that_is_not_positive_and_growing_fails(values):
    with pytest.raises(liberty.LibertyError):
        liberty.check_table("delay", values)


def run_result(delay, slew, energy=0.0):
    edges, inputs = {}, {}
    for event in ("rise", "fall"):
        inputs[("A", event)] = inputs[("A_N", event)] = Edge(0, 0, 0.9, 1.0, 1.1)
        up = event == "rise"
        edges[("Y", event)] = Edge(0.8 if up else 1.2, 1.2 if up else 0.8, 1.0 + delay - slew / 2,
                                   1.0 + delay, 1.0 + delay + slew / 2)
        edges[("Y_N", event)] = Edge(1.2 if up else 0.8, 0.8 if up else 1.2, 1.0 + delay - slew / 2,
                                     1.0 + delay, 1.0 + delay + slew / 2)
    return liberty.Measured(edges, inputs, {}, {}, {"rise": energy, "fall": energy})


def test_tables_hold_delay_slew_and_event_energy(cell):
    results = {(0, 0): run_result(0.03, 0.04, 1e-6), (0, 1): run_result(0.05, 0.07, 2e-6)}
    found = liberty.tables(cell, results, (0.06,), (2.0, 10.0), 1.2)
    assert found.delay[("A", "Y", "rise")] == [[pytest.approx(0.03), pytest.approx(0.05)]]
    assert found.transition[("A_N", "Y_N", "fall")] == [[pytest.approx(0.04), pytest.approx(0.07)]]
    assert found.energy[("A", "Y", "rise")] == [[pytest.approx(0.5 - 1.44), pytest.approx(1.0 - 7.2)]]
    assert found.energy[("A_N", "Y_N", "fall")] == [[pytest.approx(0.5 - 1.44), pytest.approx(1.0 - 7.2)]]


@pytest.mark.parametrize("first, second", [
    (run_result(0.05, 0.04), run_result(0.03, 0.07)),
    (run_result(0.03, 0.07), run_result(0.05, 0.04)),
    (run_result(-0.01, 0.04), run_result(0.05, 0.07)),
], ids=["delay falls with load", "slew falls with load", "negative delay"])
def test_tables_refuse_a_grid_that_is_not_positive_and_growing(cell, first, second):
    with pytest.raises(liberty.LibertyError):
        liberty.tables(cell, {(0, 0): first, (0, 1): second}, (0.06,), (2.0, 10.0), 1.2)


def test_tables_refuse_an_output_against_its_sense(cell):
    result = run_result(0.03, 0.04)
    result.edges[("Y", "rise")], result.edges[("Y", "fall")] = result.edges[("Y", "fall")], result.edges[("Y", "rise")]
    with pytest.raises(liberty.LibertyError):
        liberty.tables(cell, {(0, 0): result}, (0.06,), (2.0,), 1.2)


# --- configuration ----------------------------------------------------------

def test_levels_follow_the_supply():
    assert liberty.level("vdd - 0.25", 1.2) == pytest.approx(0.95)
    assert liberty.level("vdd + 0.1", 1.08) == pytest.approx(1.18)
    assert liberty.level(0.75, 1.2) == 0.75


@pytest.mark.parametrize("text", ["vss - 0.2", "vdd * 0.8", "vdd - "])
def test_garbled_level_fails(text):
    with pytest.raises(liberty.LibertyError):
        liberty.level(text, 1.2)


def test_cell_reads_pair_outputs_and_arcs(cell):
    assert cell.pair == ("A", "A_N")
    assert cell.follows == {"Y": "A", "Y_N": "A_N"}
    assert cell.bias == ("VBN",)
    senses = {(arc.related, arc.output): arc.positive for arc in cell.arcs}
    assert senses == {("A", "Y"): True, ("A_N", "Y"): False, ("A", "Y_N"): False, ("A_N", "Y_N"): True}


@pytest.mark.parametrize("pairs", [
    [('fixture = """', 'unused = """')],
    [('legal   = "A ^ A_N"', 'legal   = "A & A_N"')],
    [('Y = ["vdd - 0.25", "vdd - 0.1"], ', '')],
    [('Y = ["vdd - 0.25", "vdd - 0.1"]', 'Y = ["vdd - 0.25"]')],
    [('name    = "rx_cml"', 'name    = "rx_other"')],
], ids=["no fixture", "not a pair", "no output levels", "one level", "no entry"])
def test_cell_refuses_an_incomplete_entry(cases, tmp_path, pairs):
    path = variant(cases, tmp_path, "liberty_config.toml", *pairs)
    with pytest.raises(liberty.LibertyError):
        liberty.cell(liberty.read_config(path))


def test_corner_takes_the_locked_limits(config):
    slow = liberty.corner(config, "ss")
    assert (slow.process, slow.vdd, slow.temp, slow.res, slow.cap, slow.hbt) == ("ss", 1.08, 125.0, "wcs", "wcs", "typ")
    assert liberty.corner(config, "tt").res == "typ"


def test_corner_set_twice_fails(cases, tmp_path):
    path = variant(cases, tmp_path, "liberty_config.toml", ('lib  = ["build/lib/perivolt_tt.lib"]', "vdd  = 1.3"))
    with pytest.raises(liberty.LibertyError):
        liberty.read_config(path)


def test_unknown_corner_fails(config):
    with pytest.raises(liberty.LibertyError):
        liberty.corner(config, "ff")


def test_garbled_configuration_fails(cases, tmp_path):
    path = variant(cases, tmp_path, "liberty_config.toml", ('legal   = "A ^ A_N"', 'legal   = "A ^ A_N'))
    with pytest.raises(liberty.LibertyError):
        liberty.read_config(path)


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_header_has_the_model_sections_of_signoff(root, config, name):
    expected = (root / "tests" / "fixtures" / f"liberty_signoff_header_{name}.spice").read_text()
    written = liberty.header(liberty.corner(config, name))
    assert [line.strip() for line in written.splitlines()] == [line.strip() for line in expected.splitlines()]


# --- decks ------------------------------------------------------------------

def test_instance_follows_the_netlist_ports(root, cell):
    assert liberty.instance(cell, root / "cells" / "rx_cml" / "rx_cml.spice") == "Xdut A A_N Y Y_N VBN VDD 0 rx_cml"


def test_instance_with_other_ports_fails(root, tmp_path, cell):
    text = (root / "cells" / "rx_cml" / "rx_cml.spice").read_text()
    path = tmp_path / "rx_cml.spice"
    path.write_text(text.replace(".subckt rx_cml A A_N Y Y_N VBN VDD VSS", ".subckt rx_cml A A_N Y Y_N IB VDD VSS"))
    with pytest.raises(liberty.LibertyError):
        liberty.instance(cell, path)


def test_instance_without_the_cell_fails(cases, cell):
    with pytest.raises(liberty.LibertyError):
        liberty.instance(cell, cases / "probe_diode.spice")


def test_bias_deck_moves_only_the_bias_pin(root, cell, typical):
    deck = liberty.bias_deck(cell, typical, root / "cells" / "rx_cml" / "rx_cml.spice",
                             root / "cells" / "bias_ref" / "bias_ref.spice", "VBN")
    assert "Xdut A A_N Y Y_N VBN_pin VDD 0 rx_cml" in deck.splitlines()
    assert "Xbias VBN IOUT VDDB 0 bias_ref" in deck.splitlines()


# --- layout -----------------------------------------------------------------

def test_area_is_the_outline(tmp_path):
    assert liberty.area(outline(tmp_path / "rx_cml.gds")) == pytest.approx(27.36 * 7.56)


def test_area_without_outline_fails(tmp_path):
    with pytest.raises(liberty.LibertyError):
        liberty.area(outline(tmp_path / "rx_cml.gds", boundary=False))


def test_area_of_another_cell_fails(tmp_path):
    with pytest.raises(liberty.LibertyError):
        liberty.area(outline(tmp_path / "rx_cml.gds", name="rx_other"))


def test_area_without_layout_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.area(tmp_path / "rx_cml.gds")


def test_command_without_layout_fails(root, cases, tmp_path, capsys):
    status = liberty.main(["--config", str(cases / "liberty_config.toml"), "--corner", "tt",
                           "--netlist", str(root / "cells" / "rx_cml" / "rx_cml.spice"),
                           "--bias", str(root / "cells" / "bias_ref" / "bias_ref.spice"),
                           "--layout", str(tmp_path / "absent.gds"), "--out", str(tmp_path / "out.lib")])
    assert status == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "out.lib").exists()


def test_command_without_netlist_fails(root, cases, tmp_path):
    status = liberty.main(["--config", str(cases / "liberty_config.toml"), "--corner", "tt",
                           "--netlist", str(tmp_path / "absent.spice"),
                           "--bias", str(root / "cells" / "bias_ref" / "bias_ref.spice"),
                           "--layout", str(outline(tmp_path / "rx_cml.gds")), "--out", str(tmp_path / "out.lib")])
    assert status == 1


# --- Liberty and Verilog text -----------------------------------------------

def library(cell, typical):
    tables = liberty.Tables()
    for arc in cell.arcs:
        for sense in ("rise", "fall"):
            key = (arc.related, arc.output, sense)
            tables.delay[key] = [[0.03, 0.05], [0.032, 0.055]]
            tables.transition[key] = [[0.04, 0.08], [0.05, 0.09]]
            tables.energy[key] = [[-2.0, -14.0], [-2.1, -14.2]]
    capacitance = {"A": (21.0, 21.2), "A_N": (21.1, 21.3), "VBN": (250.0, 250.0)}
    return liberty.Library(typical, cell, 206.8416, (0.01, 0.06), (2.0, 10.0), tables, capacitance,
                           {"true": 135900.0, "false": 135800.0}, "rx_cml.spice")


def test_written_liberty_reads_back(cell, typical):
    text = liberty.write(library(cell, typical))
    assert text.splitlines()[0] == "/* perivolt_tt.lib: generated by perivolt/liberty.py from rx_cml.spice */"
    read = verilog.parse(text)
    assert read.arguments == ["perivolt_tt"]
    assert read.attribute("nom_voltage") == "1.2"
    assert read.attribute("slew_lower_threshold_pct_fall") == "20"
    assert read.attribute("input_threshold_pct_rise") == "50"
    rx = read.child("cell", "rx_cml")
    assert float(rx.attribute("area")) == pytest.approx(206.8416)
    assert float(rx.attribute("cell_leakage_power")) == pytest.approx(135850.0)
    assert float(rx.child("pin", "A").attribute("capacitance")) == pytest.approx(21.1)
    timing = [group for group in rx.child("pin", "Y").children("timing") if group.attribute("related_pin") == "A_N"]
    assert timing[0].attribute("timing_sense") == "negative_unate"
    assert verilog.entry(timing[0].child("cell_fall"), 0.06, 10.0) == (0.055, 1, 1)
    assert [(pin.arguments, pin.attribute("pg_type")) for pin in rx.children("pg_pin")] == [
        (["VDD"], "primary_power"), (["VSS"], "primary_ground")]
    assert {"  voltage_map (VDD, 1.2) ;", "  voltage_map (VSS, 0) ;"} <= set(text.splitlines())


def test_written_liberty_passes_yosys_and_opensta(tmp_path, cell, typical):
    path = tmp_path / "perivolt_tt.lib"
    path.write_text(liberty.write(library(cell, typical)))
    check_tools(path, tmp_path)


def check_tools(path, folder, cells=1):
    for tool in ("yosys", "sta"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert yosys.returncode == 0, yosys.stdout + yosys.stderr
    assert "warning" not in (yosys.stdout + yosys.stderr).lower()
    script = folder / "read.tcl"
    script.write_text(f'read_liberty {path}\nputs "cells [llength [get_lib_cells */*]]"\n')
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                         capture_output=True, text=True)
    output = sta.stdout + sta.stderr
    assert sta.returncode == 0, output
    assert f"cells {cells}" in output.splitlines()
    assert not re.search(r"warning|error", output, re.I), output


def test_verilog_takes_its_delays_from_the_named_entry(cell, typical):
    text = verilog.model(verilog.parse(liberty.write(library(cell, typical))), cell, PORTS, "perivolt_tt.lib",
                         slew=0.06, load=10.0)
    lines = text.splitlines()
    assert lines[0] == "// rx_cml.v: generated by perivolt/verilog.py from perivolt_tt.lib"
    assert "    (A_N => Y  ) = (0.0550, 0.0550);" in lines
    assert any("row 2 and column 2" in line for line in lines)


def test_verilog_without_the_named_entry_fails(cell, typical):
    read = verilog.parse(liberty.write(library(cell, typical)))
    with pytest.raises(verilog.LibertyReadError):
        verilog.model(read, cell, PORTS, "perivolt_tt.lib", slew=0.05, load=10.0)


def test_verilog_of_an_absent_cell_fails(cell, typical):
    read = verilog.parse(liberty.write(library(cell, typical)))
    with pytest.raises(verilog.LibertyReadError):
        verilog.model(read, dataclasses.replace(cell, name="rx_other"), PORTS, "perivolt_tt.lib")


@pytest.mark.parametrize("text", [
    "library (a) { cell (b) { area : 1 ; }",
    "library (a) { } }",
    "library (a) { area : ; }",
    "library (a) { } library (b) { }",
    "",
], ids=["unclosed", "stray brace", "no value", "two libraries", "empty"])
def test_garbled_liberty_fails(text):
    with pytest.raises(verilog.LibertyReadError):
        verilog.parse(text)


def test_function_becomes_a_verilog_expression():
    assert verilog.expression("!(A&B)|C^D") == "~(A&B)|C^D"
    with pytest.raises(verilog.LibertyReadError):
        verilog.expression("A+B")


# --- Verilog sources --------------------------------------------------------

# Library with the grid point that the generator's specify block takes
@pytest.fixture
def written(tmp_path, cell, typical):
    path = tmp_path / "perivolt_tt.lib"
    path.write_text(liberty.write(dataclasses.replace(library(cell, typical), slews=(0.01, verilog.SLEW))))
    return path


def test_verilog_drives_x_off_the_legal_pair(root, cases, written):
    lines = verilog.generate(written, cases / "liberty_config.toml", root / "cells" / "rx_cml" / "rx_cml.spice",
                             "rx_cml").splitlines()
    assert "module rx_cml (A, A_N, Y, Y_N, VBN);" in lines
    assert "  wire legal = (A ^ A_N) === 1'b1;" in lines
    assert "  assign Y   = legal ? A   : 1'bx;" in lines
    assert "  assign Y_N = legal ? A_N : 1'bx;" in lines


def test_verilog_ports_follow_the_schematic(root, cases, tmp_path, written):
    schematic = variant(root / "cells" / "rx_cml", tmp_path, "rx_cml.spice",
                        (".subckt rx_cml A A_N Y Y_N VBN VDD VSS", ".subckt rx_cml VDD VBN Y_N Y A_N VSS A"))
    lines = verilog.generate(written, cases / "liberty_config.toml", schematic, "rx_cml").splitlines()
    assert "module rx_cml (VBN, Y_N, Y, A_N, A);" in lines
    declared = [line.split()[1].rstrip(";") for line in lines if line.startswith(("  input ", "  output "))]
    assert declared == ["VBN", "Y_N", "Y", "A_N", "A"]


def test_verilog_of_the_committed_views_is_the_committed_model(root):
    cell = root / "cells" / "rx_cml"
    text = verilog.generate(root / "lib" / "perivolt_tt.lib", root / "signoff" / "perivolt.toml",
                            cell / "rx_cml.spice", "rx_cml", source="build/lib/perivolt_tt.lib")
    assert text == (cell / "rx_cml.v").read_text()


@pytest.mark.parametrize("legal, reason", [
    ('legal   = "A & A_N"', "not one complementary pair"),
    ('legal   = "A ^"', "not one complementary pair"),
    ('legal   = "(A ^ A_N) & (B ^ B_N)"', "not one complementary pair"),
    ("", "has no legal"),
    ('legal   = "A ^ Y"', "names Y, not an input"),
], ids=["not xor", "one pin", "two pairs", "no legal", "pair with an output"])
def test_verilog_without_a_readable_legal_pair_fails(root, cases, tmp_path, written, legal, reason):
    config = variant(cases, tmp_path, "liberty_config.toml", ('legal   = "A ^ A_N"', legal))
    with pytest.raises(SimulationError, match=reason):
        verilog.generate(written, config, root / "cells" / "rx_cml" / "rx_cml.spice", "rx_cml")


def test_verilog_without_a_cell_entry_fails(root, cases, tmp_path, written):
    config = variant(cases, tmp_path, "liberty_config.toml", ('name    = "rx_cml"', 'name    = "rx_other"'))
    with pytest.raises(liberty.LibertyError, match=r"0 \[\[cell\]\] entries for rx_cml"):
        verilog.generate(written, config, root / "cells" / "rx_cml" / "rx_cml.spice", "rx_cml")


@pytest.mark.parametrize("subckt, reason", [
    (".subckt rx_other A A_N Y Y_N VBN VDD VSS", "0 definitions of .subckt rx_cml"),
    (".subckt rx_cml A A_N Y Y_N IB VDD VSS", "ports A A_N Y Y_N IB are not"),
    (".subckt rx_cml A A_N Y Y_N VDD VSS", "ports A A_N Y Y_N are not"),
    (".subckt rx_cml A A_N Y Y_N VBN VBN VDD VSS", "ports A A_N Y Y_N VBN VBN are not"),
], ids=["no subckt", "other port", "port missing", "port twice"])
def test_verilog_of_a_schematic_unlike_the_liberty_fails(root, cases, tmp_path, written, subckt, reason):
    schematic = variant(root / "cells" / "rx_cml", tmp_path, "rx_cml.spice",
                        (".subckt rx_cml A A_N Y Y_N VBN VDD VSS", subckt))
    with pytest.raises(SimulationError, match=reason):
        verilog.generate(written, cases / "liberty_config.toml", schematic, "rx_cml")


def test_verilog_command_writes_the_model(root, cases, tmp_path, written):
    out = tmp_path / "verilog" / "rx_cml.v"
    status = verilog.main(["--lib", str(written), "--config", str(cases / "liberty_config.toml"),
                           "--schematic", str(root / "cells" / "rx_cml" / "rx_cml.spice"),
                           "--cell", "rx_cml", "--out", str(out)])
    assert status == 0
    assert out.read_text().splitlines()[0] == f"// rx_cml.v: generated by perivolt/verilog.py from {written}"


@pytest.mark.parametrize("absent", ["--lib", "--config", "--schematic"])
def test_verilog_command_with_a_missing_source_fails(root, cases, tmp_path, written, capsys, absent):
    sources = {"--lib": written, "--config": cases / "liberty_config.toml",
               "--schematic": root / "cells" / "rx_cml" / "rx_cml.spice"}
    sources[absent] = tmp_path / "absent"
    out = tmp_path / "rx_cml.v"
    arguments = [word for option, path in sources.items() for word in (option, str(path))]
    assert verilog.main(arguments + ["--cell", "rx_cml", "--out", str(out)]) == 1
    assert "absent" in capsys.readouterr().err
    assert not out.exists()


# --- Verilog simulation -----------------------------------------------------

# Legal pairs pass through, anything else is X on both outputs
def expected(first, second):
    return (first, second) if {first, second} == {"0", "1"} else ("x", "x")


def simulate(root, model, folder):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH; install the iverilog package"
    bench = root / "tests" / "cases" / "verilog_rx_cml_bench.v"
    compiled = subprocess.run(["iverilog", "-o", str(folder / "bench.vvp"), str(bench), str(model)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    assert not compiled.stderr, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {}
    for line in run.stdout.splitlines():
        if not line.startswith("vector"):
            continue
        match = re.fullmatch(r"vector ([01xz]) ([01xz]) ([01xz]) ([01xz])", line)
        assert match, f"unreadable line {line!r}"
        found[match[1], match[2]] = (match[3], match[4])
    assert len(found) == 16, run.stdout
    return found


def misses(found):
    return {pair: outputs for pair, outputs in found.items() if outputs != expected(*pair)}


def test_generated_model_drives_x_off_the_pair_in_simulation(root, tmp_path):
    model = tmp_path / "rx_cml.v"
    status = verilog.main(["--lib", str(root / "lib" / "perivolt_tt.lib"),
                           "--config", str(root / "signoff" / "perivolt.toml"),
                           "--schematic", str(root / "cells" / "rx_cml" / "rx_cml.spice"),
                           "--cell", "rx_cml", "--out", str(model)])
    assert status == 0
    found = simulate(root, model, tmp_path)
    assert found[("0", "1")] == ("0", "1") and found[("1", "0")] == ("1", "0")
    assert misses(found) == {}


def test_model_that_ignores_the_pair_misses_in_simulation(root, tmp_path):
    text = (root / "cells" / "rx_cml" / "rx_cml.v").read_text()
    model = tmp_path / "rx_cml.v"
    model.write_text(text.replace("legal ? A   : 1'bx", "A").replace("legal ? A_N : 1'bx", "A_N"))
    wrong = misses(simulate(root, model, tmp_path))
    assert wrong[("0", "0")] == ("0", "0") and wrong[("1", "1")] == ("1", "1")
    assert set(wrong) == set(itertools.product("01xz", repeat=2)) - {("0", "1"), ("1", "0"), ("x", "x")}


# --- cells without logic ----------------------------------------------------

def test_pininfo_gives_the_ports_in_order(root, cases):
    ports = liberty.pininfo(root / "cells" / "term_d100" / "term_d100.spice")
    assert [(port.name, port.kind) for port in ports] == [
        ("INP", "B"), ("INN", "B"), ("VT", "B"), ("VBN", "B"), ("VDD", "P"), ("VSS", "G")]
    ports = liberty.pininfo(cases / "liberty_load.spice")
    assert [port.name for port in ports if port.loads] == ["A", "B"]


@pytest.mark.parametrize("pairs", [
    [("A:I B:B", "A:X B:B")],
    [("A:I B:B", "A B:B")],
    [("A:I B:B", "A:I A:B")],
    [("*.PININFO A:I", "* A:I")],
], ids=["unknown kind", "no kind", "pin twice", "no line"])
def test_garbled_or_missing_pininfo_fails(cases, tmp_path, pairs):
    with pytest.raises(liberty.LibertyError):
        liberty.pininfo(variant(cases, tmp_path, "liberty_load.spice", *pairs))


def test_pininfo_of_a_missing_schematic_fails(tmp_path):
    with pytest.raises(liberty.LibertyError):
        liberty.pininfo(tmp_path / "absent.spice")


def test_plain_cells_are_the_other_row_cells(rows):
    assert liberty.plain_cells(rows) == ["term_d100", "bias_ref", "liberty_load"]


def test_plain_cell_holds_its_loaded_pins(rows):
    load = liberty.plain(rows, "liberty_load")
    assert [port.name for port in load.ports] == ["A", "B", "Y", "VDD", "VSS"]
    assert load.supply == "VDD"
    assert load.fixture.splitlines() == ["Va A 0 0.6", "Vb B 0 0.3"]


@pytest.mark.parametrize("pairs", [
    [('fixture   = """', 'unused    = """')],
    [('bench     = "liberty_load_dc"', 'legal     = "A ^ B"')],
    [("Vb B 0 0.3", "Vb BB 0 0.3")],
    [("Va A 0 0.6", "Va A 0 0.6 */")],
    [('name      = "liberty_load"', 'name      = "liberty_other"')],
], ids=["no fixture", "no bench", "pin not held", "comment closed", "no entry"])
def test_plain_cell_refuses_an_incomplete_entry(cases, tmp_path, pairs):
    path = variant(cases, tmp_path, "liberty_rows.toml", *pairs)
    with pytest.raises(liberty.LibertyError):
        liberty.plain(liberty.read_config(path), "liberty_load")


@pytest.mark.parametrize("pininfo", ["A:I B:B Y:P VDD:P VSS:G", "A:I B:B Y:O VDD:P VSS:B"],
                         ids=["two supplies", "no ground"])
def test_plain_cell_needs_one_supply_and_one_ground(cases, tmp_path, pininfo):
    schematic = variant(cases, tmp_path, "liberty_load.spice", ("A:I B:B Y:O VDD:P VSS:G", pininfo))
    path = variant(cases, tmp_path, "liberty_rows.toml",
                   ('"tests/cases/liberty_load.spice"', f'"{schematic}"'))
    with pytest.raises(liberty.LibertyError):
        liberty.plain(liberty.read_config(path), "liberty_load")


def test_plain_instance_follows_the_netlist_and_grounds_vss(cases, rows):
    load = liberty.plain(rows, "liberty_load")
    netlist = cases / "liberty_load.spice"
    assert liberty.plain_instance(load, netlist) == "Xdut VDD Y B A 0 liberty_load"
    assert liberty.plain_instance(load, netlist, "A") == "Xdut VDD Y B A_pin 0 liberty_load"


def test_plain_instance_with_other_ports_fails(cases, tmp_path, rows):
    netlist = variant(cases, tmp_path, "liberty_load.spice", (".subckt liberty_load VDD Y B A VSS",
                                                              ".subckt liberty_load VDD Y B C VSS"))
    with pytest.raises(liberty.LibertyError):
        liberty.plain_instance(liberty.plain(rows, "liberty_load"), netlist)


@pytest.mark.parametrize("name, current", [("tt", 100e-6), ("ss", 90e-6)])
def test_plain_capacitance_and_leakage_match_the_hand_figures(cases, tmp_path, rows, name, current):
    view = liberty.characterise_plain(rows, name, "liberty_load", cases / "liberty_load.spice",
                                      outline(tmp_path / "liberty_load.gds", "liberty_load"), tmp_path / "runs")
    vdd = liberty.corner(rows, name).vdd
    assert view.capacitance == {"A": pytest.approx(35.0, rel=1e-4), "B": pytest.approx(15.0, rel=1e-4)}
    assert view.leakage == pytest.approx(vdd * current * 1e9, rel=1e-4)
    assert view.area == pytest.approx(27.36 * 7.56)


def test_plain_pin_of_least_capacitance_passes(cases, tmp_path, rows):
    netlist = variant(cases, tmp_path, "liberty_load.spice", ("C2 A B   10f", ""), ("C3 B VSS 5f", "C3 B VSS 0.001f"))
    view = liberty.characterise_plain(rows, "tt", "liberty_load", netlist,
                                      outline(tmp_path / "liberty_load.gds", "liberty_load"), tmp_path / "runs")
    assert view.capacitance["B"] == pytest.approx(0.001, rel=1e-3)


def test_plain_pin_without_capacitance_fails(cases, tmp_path, rows):
    netlist = variant(cases, tmp_path, "liberty_load.spice", ("C2 A B   10f", ""), ("C3 B VSS 5f", ""))
    with pytest.raises(liberty.LibertyError, match="B reads"):
        liberty.characterise_plain(rows, "tt", "liberty_load", netlist,
                                   outline(tmp_path / "liberty_load.gds", "liberty_load"), tmp_path / "runs")


def test_plain_cell_drawing_nothing_leaks_zero(cases, tmp_path, rows):
    netlist = variant(cases, tmp_path, "liberty_load.spice", ("R2 VDD VSS 12k", ""))
    view = liberty.characterise_plain(rows, "tt", "liberty_load", netlist,
                                      outline(tmp_path / "liberty_load.gds", "liberty_load"), tmp_path / "runs")
    assert liberty.number(view.leakage) == "0"


def test_plain_cell_returning_current_to_the_supply_fails(cases, tmp_path, rows):
    path = variant(cases, tmp_path, "liberty_rows.toml", ("Vb B 0 0.3", "Vb B 0 0.3\nIback 0 VDD 101u"))
    with pytest.raises(liberty.LibertyError, match="returns"):
        liberty.characterise_plain(liberty.read_config(path), "tt", "liberty_load", cases / "liberty_load.spice",
                                   outline(tmp_path / "liberty_load.gds", "liberty_load"), tmp_path / "runs")


def test_plain_cell_without_netlist_or_layout_fails(cases, tmp_path, rows):
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.characterise_plain(rows, "tt", "liberty_load", tmp_path / "absent.spice",
                                   outline(tmp_path / "liberty_load.gds", "liberty_load"), tmp_path / "runs")
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.characterise_plain(rows, "tt", "liberty_load", cases / "liberty_load.spice",
                                   tmp_path / "absent.gds", tmp_path / "runs")


def test_command_with_a_row_cell_lacking_its_fixture_fails(root, cases, tmp_path, capsys):
    config = variant(cases, tmp_path, "liberty_rows.toml", ('fixture = """\nVvt', 'unused  = """\nVvt'))
    status = liberty.main(["--config", str(config), "--corner", "tt",
                           "--netlist", str(root / "cells" / "rx_cml" / "rx_cml.spice"),
                           "--bias", str(root / "cells" / "bias_ref" / "bias_ref.spice"),
                           "--extracted", str(root / "cells" / "{cell}" / "{cell}.spice"),
                           "--layouts", str(tmp_path / "{cell}.gds"), "--out", str(tmp_path / "out.lib")])
    assert status == 1
    assert "no fixture" in capsys.readouterr().err
    assert not (tmp_path / "out.lib").exists()


def plain_view(rows, name, capacitance, leakage):
    return liberty.PlainView(liberty.plain(rows, name), 100.0, capacitance, leakage, f"{name}.spice")


def test_written_plain_cells_read_back_and_pass_the_tools(tmp_path, cell, typical, rows):
    written = library(cell, typical)
    written.plain = [plain_view(rows, "term_d100", {"INP": 12.1, "INN": 11.9, "VT": 22.0, "VBN": 2.8}, 0.0),
                     plain_view(rows, "bias_ref", {}, 142411.2)]
    text = liberty.write(written)
    assert text.splitlines()[0] == ("/* perivolt_tt.lib: generated by perivolt/liberty.py "
                                    "from rx_cml.spice, term_d100.spice, bias_ref.spice */")
    read = verilog.parse(text)
    term = read.child("cell", "term_d100")
    assert [pin.arguments[0] for pin in term.children("pin")] == ["INP", "INN", "VT", "VBN"]
    assert {pin.attribute("direction") for pin in term.children("pin")} == {"inout"}
    assert float(term.child("pin", "VT").attribute("capacitance")) == pytest.approx(22.0)
    assert term.attribute("cell_leakage_power") == "0"
    assert all("function" not in pin.attributes for pin in term.children("pin"))
    bias = read.child("cell", "bias_ref")
    assert [(pin.arguments[0], pin.attribute("direction")) for pin in bias.children("pin")] == [
        ("VBN", "output"), ("IOUT", "output")]
    assert all("capacitance" not in pin.attributes for pin in bias.children("pin"))
    assert float(bias.attribute("cell_leakage_power")) == pytest.approx(142411.0)
    assert [pin.attribute("pg_type") for pin in bias.children("pg_pin")] == ["primary_power", "primary_ground"]
    assert "         Vvt  VT  0 0.9" in text.splitlines()
    assert "Im(I) / (2 pi f V) of an AC run at 1 MHz" in text
    path = tmp_path / "perivolt_tt.lib"
    path.write_text(text)
    check_tools(path, tmp_path, cells=3)


# Supply current at tt and 25 C from "Perivolt bias_ref current reference", section 6
def test_bias_ref_leaks_its_supply_current(root, tmp_path, rows):
    netlist = root / "build" / "extracted" / "bias_ref.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract"
    view = liberty.characterise_plain(rows, "tt", "bias_ref", netlist,
                                      outline(tmp_path / "bias_ref.gds", "bias_ref"), tmp_path / "runs")
    assert view.capacitance == {}
    assert view.leakage == pytest.approx(1.2 * 114.59e-6 * 1e9, rel=0.01)


# --- end to end -------------------------------------------------------------

def test_schematic_at_one_grid_point_gives_a_readable_liberty(root, cases, tmp_path, config, cell):
    characterised = liberty.characterise(config, "tt", root / "cells" / "rx_cml" / "rx_cml.spice",
                                         root / "cells" / "bias_ref" / "bias_ref.spice",
                                         outline(tmp_path / "rx_cml.gds"), tmp_path / "runs",
                                         slews=(0.06,), loads=(10.0,), workers=2)
    delay = characterised.tables.delay[("A", "Y", "rise")][0][0]
    assert 0.02 < delay < 0.1
    assert 10.0 < characterised.capacitance["A"][0] < 40.0
    assert 100e3 < characterised.leakage["true"] < 200e3
    path = tmp_path / "perivolt_tt.lib"
    path.write_text(liberty.write(characterised))
    check_tools(path, tmp_path)
    model = verilog.model(verilog.read(path), cell, PORTS, str(path), slew=0.06, load=10.0)
    assert f"({delay:.4f}," in model
