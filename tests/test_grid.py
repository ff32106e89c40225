# ---------------------------------------------------------------------------
# test_grid.py: template tracks and row pairs in a routed DEF
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest
from helpers import variant

from perivolt import grid


@pytest.fixture
def lef(cases):
    return [cases / "grid_slot.lef"]


def failures(result, kind):
    return [line for line in result.failures if line.startswith(kind + ":")]


SLOT   = "slot_demo + PLACED ( 1920 15120 ) N"
METAL1 = "TRACKS Y 0 DO 55 STEP 420 LAYER Metal1 ;"
METAL3 = "TRACKS Y 420 DO 54 STEP 420 LAYER Metal3 ;"


# --- passing block ----------------------------------------------------------

def test_pass_judges_every_template_pin(cases, lef):
    result = grid.check(cases / "grid_pass.def", lef)
    assert result.failures == []
    assert (result.cells, result.shapes) == (1, 5)
    assert result.lines()[-1] == "GRID PASS"


def test_command_passes_with_status_zero(root, cases):
    run = subprocess.run([sys.executable, "-m", "perivolt.grid", str(cases / "grid_pass.def"),
                          str(cases / "grid_slot.lef")], cwd=root, capture_output=True, text=True)
    assert run.returncode == 0
    assert run.stdout.splitlines()[-1] == "GRID PASS"


def test_command_fails_with_status_one(root, cases):
    run = subprocess.run([sys.executable, "-m", "perivolt.grid", str(cases / "grid_pitch_048.def"),
                          str(cases / "grid_slot.lef")], cwd=root, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout.splitlines()[-1] == "GRID FAIL"


# --- tracks -----------------------------------------------------------------

def test_metal3_pitch_048_fails(cases, lef):
    result = grid.check(cases / "grid_pitch_048.def", lef)
    assert failures(result, "tracks") == ["tracks: Metal3 Y step 0.48 um, template needs 0.42 um"]


@pytest.mark.parametrize("track", [METAL1, METAL3])
def test_step_0425_fails(cases, tmp_path, lef, track):
    changed = track.replace("STEP 420", "STEP 425")
    result = grid.check(variant(cases, tmp_path, "grid_pass.def", (track, changed)), lef)
    layer = track.split()[-2]
    assert f"tracks: {layer} Y step 0.425 um, template needs 0.42 um" in result.failures


def test_missing_metal1_tracks_fails(cases, lef):
    result = grid.check(cases / "grid_no_metal1.def", lef)
    assert "tracks: no TRACKS Y statement for Metal1" in result.failures


def test_metal1_x_tracks_alone_fail(cases, tmp_path, lef):
    path = variant(cases, tmp_path, "grid_pass.def", (METAL1, "TRACKS X 0 DO 55 STEP 420 LAYER Metal1 ;"))
    assert "tracks: no TRACKS Y statement for Metal1" in grid.check(path, lef).failures


@pytest.mark.parametrize("order", ["before", "after"])
def test_second_step_for_a_layer_fails(cases, tmp_path, lef, order):
    extra = "TRACKS Y 0 DO 47 STEP 480 LAYER Metal3 ;"
    joined = f"{extra}\n{METAL3}" if order == "before" else f"{METAL3}\n{extra}"
    result = grid.check(variant(cases, tmp_path, "grid_pass.def", (METAL3, joined)), lef)
    assert failures(result, "tracks") == ["tracks: Metal3 Y tracks have more than one step (0.42, 0.48 um)"]


def test_second_statement_with_same_step_passes(cases, tmp_path, lef):
    joined = f"{METAL3}\nTRACKS Y 210 DO 54 STEP 420 LAYER Metal3 ;"
    assert grid.check(variant(cases, tmp_path, "grid_pass.def", (METAL3, joined)), lef).passed


# --- pins -------------------------------------------------------------------

def test_pin_one_unit_off_track_fails(cases, lef):
    result = grid.check(cases / "grid_pin_off.def", lef)
    assert failures(result, "pins") == [
        "pins: slot0 (slot_demo) pin A Metal2 centre y 17.64 um is on no Metal3 Y track",
        "pins: slot0 (slot_demo) pin Y Metal3 centre y 18.06 um is on no Metal3 Y track",
    ]
    assert failures(result, "tracks") == failures(result, "rows") == []


def test_pin_one_unit_below_track_fails(cases, tmp_path, lef):
    path = variant(cases, tmp_path, "grid_pass.def", (METAL3, METAL3.replace("Y 420", "Y 419")))
    assert len(failures(grid.check(path, lef), "pins")) == 2


def test_top_rail_on_last_track_passes(cases, tmp_path, lef):
    path = variant(cases, tmp_path, "grid_pass.def", (METAL1, METAL1.replace("DO 55", "DO 56")))
    assert grid.check(path, lef).passed


def test_top_rail_past_last_track_fails(cases, tmp_path, lef):
    path = variant(cases, tmp_path, "grid_pass.def", (METAL1, METAL1.replace("DO 55", "DO 54")))
    assert failures(grid.check(path, lef), "pins") == [
        "pins: slot0 (slot_demo) pin VSS Metal1 centre y 22.68 um is on no Metal1 Y track",
    ]


def test_kit_cell_pins_are_not_judged(cases, lef):
    macros = grid.read_lef(lef[0])
    assert not macros["kit_inv"].template
    assert macros["slot_demo"].template


def test_polygon_pin_on_template_fails(cases, tmp_path, lef):
    rect = "        RECT 1.8 2.84 2.3 3.04 ;"
    polygon = "        POLYGON 1.8 2.84 2.3 2.84 2.3 3.04 1.8 3.04 ;"
    path = variant(cases, tmp_path, "grid_slot.lef", (rect, polygon))
    result = grid.check(cases / "grid_pass.def", [path])
    assert "pins: slot_demo pin Y has a POLYGON shape, not judged" in result.failures


@pytest.mark.parametrize("orient, expected", [
    ("N", 100 + 30),
    ("S", 100 + 756 - 30),
    ("FN", 100 + 30),
    ("FS", 100 + 756 - 30),
    ("W", 100 + 20),
    ("E", 100 + 288 - 20),
    ("FW", 100 + 20),
    ("FE", 100 + 288 - 20),
])
def test_placed_y_follows_orientation(orient, expected):
    component = grid.Component("u", "m", 50, 100, orient)
    assert grid.placed_y(component, 288, 756, 20, 30) == expected


def test_flipped_cell_fails_on_rows_with_pins_on_track(cases, lef):
    result = grid.check(cases / "grid_flipped.def", lef)
    assert result.failures == ["rows: slot0 at (1.92, 15.12) um is placed FS, template cells are placed N"]


@pytest.mark.parametrize("twice, held", [(840, True), (841, False), (842, False), (0, False), (2 * 420 * 4, True),
                                         (2 * 420 * 5, False)])
def test_tracks_hold_exact_centres_only(twice, held):
    assert grid.Tracks("Y", 420, 4, 420, ("Metal1",)).holds(twice) is held


# --- rows -------------------------------------------------------------------

def test_odd_row_pair_fails(cases, lef):
    result = grid.check(cases / "grid_odd_pair.def", lef)
    assert failures(result, "rows") == [
        "rows: slot0 at (1.92, 11.34) um has the CoreSite row at its origin FS, needs N (odd row pair)",
        "rows: slot0 at (1.92, 11.34) um has the CoreSite row 3.78 um above its origin N, needs FS",
    ]
    assert failures(result, "pins") == []


def test_next_site_passes(cases, tmp_path, lef):
    path = variant(cases, tmp_path, "grid_pass.def", (SLOT, SLOT.replace("1920", "2400")))
    assert grid.check(path, lef).passed


def test_origin_one_unit_off_site_fails(cases, tmp_path, lef):
    path = variant(cases, tmp_path, "grid_pass.def", (SLOT, SLOT.replace("1920", "1921")))
    assert failures(grid.check(path, lef), "rows") == [
        "rows: slot0 at (1.921, 15.12) um has its x on no site of the CoreSite row at its origin",
        "rows: slot0 at (1.921, 15.12) um has its x on no site of the CoreSite row 3.78 um above its origin",
    ]


def test_origin_left_of_row_fails(cases, tmp_path, lef):
    path = variant(cases, tmp_path, "grid_pass.def", (SLOT, SLOT.replace("1920", "480")))
    assert len(failures(grid.check(path, lef), "rows")) == 2


def test_missing_upper_row_fails(cases, tmp_path, lef):
    row = "ROW ROW_5 CoreSite 960 18900 FS DO 38 BY 1 STEP 480 0 ;\n"
    path = variant(cases, tmp_path, "grid_pass.def", (row, ""))
    assert failures(grid.check(path, lef), "rows") == [
        "rows: slot0 at (1.92, 15.12) um has no CoreSite row 3.78 um above its origin",
    ]


def test_origin_off_rows_fails(cases, tmp_path, lef):
    path = variant(cases, tmp_path, "grid_pass.def", (SLOT, SLOT.replace("15120", "15540")))
    result = grid.check(path, lef)
    assert "rows: slot0 at (1.92, 15.54) um has no CoreSite row at its origin" in result.failures


def test_rows_of_another_site_are_ignored(cases, tmp_path, lef):
    row = "ROW ROW_4 CoreSite 960 15120 N"
    path = variant(cases, tmp_path, "grid_pass.def", (row, "ROW ROW_4 OtherSite 960 15120 N"))
    assert "rows: slot0 at (1.92, 15.12) um has no CoreSite row at its origin" in grid.check(path, lef).failures


# --- inputs -----------------------------------------------------------------

def test_no_template_cell_fails(cases, lef):
    result = grid.check(cases / "grid_no_template.def", lef)
    assert result.failures == ["input: no component uses a PerivoltSlot macro, nothing to judge"]


def test_garbled_component_fails(cases, lef):
    result = grid.check(cases / "grid_garbled.def", lef)
    assert not result.passed
    assert "'192O' is not an integer" in result.failures[0]


def test_missing_def_fails(cases, lef):
    result = grid.check(cases / "absent.def", lef)
    assert not result.passed
    assert result.lines()[-1] == "GRID FAIL"


def test_missing_lef_fails(cases):
    assert not grid.check(cases / "grid_pass.def", [cases / "absent.lef"]).passed


def test_no_lef_fails(cases):
    assert "input: no LEF file given" in grid.check(cases / "grid_pass.def", []).failures


def test_macro_in_no_lef_fails(cases, tmp_path, lef):
    path = variant(cases, tmp_path, "grid_pass.def", (SLOT, SLOT.replace("slot_demo", "slot_other")))
    assert "input: slot_other is in no given LEF, used by slot0" in grid.check(path, lef).failures


def test_macro_in_two_lefs_fails(cases, lef):
    assert not grid.check(cases / "grid_pass.def", lef + lef).passed


def test_unplaced_component_fails(cases, tmp_path, lef):
    path = variant(cases, tmp_path, "grid_pass.def", (SLOT, "slot_demo + UNPLACED"))
    assert "input: slot0 (slot_demo) is unplaced" in grid.check(path, lef).failures


@pytest.mark.parametrize("old, new", [
    ("COMPONENTS 3 ;", "COMPONENTS 4 ;"),
    ("( 1920 15120 ) N ;", "( 1920 15120 ) Q ;"),
    ("( 1920 15120 ) N ;", "( 1920 15120 ) ;"),
    ("+ PLACED ( 1920 15120 )", "+ PLACED ( 1920 )"),
    ("+ PLACED ( 1920 15120 )", "+ PLACES ( 1920 15120 )"),
    (METAL3, "TRACKS Y 420 DO 54 STEP LAYER Metal3 ;"),
    (METAL3, "TRACKS Y 420 DO 54 STEP 4.2e2 LAYER Metal3 ;"),
    ("UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS 1OOO ;"),
    ("DIEAREA ( 0 0 ) ( 20160 22680 ) ;", "DIEAREA ( 0 0 ) ( 20160 ;"),
    ("ROW ROW_4 CoreSite 960 15120 N DO 38", "ROW ROW_4 CoreSite 960 15120 N DO 3B"),
    ("END COMPONENTS", "END COMPONENT"),
    ("END DESIGN", ""),
    ("END NETS", "END NET"),
    ("VERSION 5.8 ;", "VERSION 5.8 ;\nREVISION 2 ;"),
], ids=["count", "orientation", "no orientation", "point", "keyword", "no step", "float step", "units", "die",
        "row count", "components end", "design end", "nets end", "unknown statement"])
def test_garbled_def_fails(cases, tmp_path, lef, old, new):
    result = grid.check(variant(cases, tmp_path, "grid_pass.def", (old, new)), lef)
    assert not result.passed
    assert result.failures[0].startswith("input:")


def test_truncated_def_fails(cases, tmp_path, lef):
    text = (cases / "grid_pass.def").read_text()
    path = tmp_path / "grid_cut.def"
    path.write_text(text[:text.index("- inv0")])
    assert not grid.check(path, lef).passed


@pytest.mark.parametrize("old, new", [
    ("RECT 0 3.62 2.88 3.94 ;", "RECT 0 3.62 2.88 3.9x ;"),
    ("RECT 0 3.62 2.88 3.94 ;", "RECT 0 3.62 2.88 ;"),
    ("SIZE 2.88 BY 7.56 ;", "SIZE 2.88 7.56 ;"),
    ("  END VDD\n  PIN A", "  PIN A"),
    ("END slot_demo", "END slot_dem"),
    ("\nEND LIBRARY\n", "\nMACRO cut_off\n  CLASS CORE ;\n"),
], ids=["number", "short rect", "size", "pin end", "macro end", "truncated"])
def test_garbled_lef_fails(cases, tmp_path, old, new):
    path = variant(cases, tmp_path, "grid_slot.lef", (old, new))
    result = grid.check(cases / "grid_pass.def", [path])
    assert not result.passed
    assert result.failures[0].startswith("input:")


def test_template_origin_not_zero_fails(cases, tmp_path):
    path = variant(cases, tmp_path, "grid_slot.lef", ("ORIGIN 0 0 ;\n  FOREIGN slot_demo", "ORIGIN 0 0.1 ;\n  FOREIGN slot_demo"))
    result = grid.check(cases / "grid_pass.def", [path])
    assert "input: template slot_demo has ORIGIN other than 0 0, not judged" in result.failures
