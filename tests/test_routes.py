# ---------------------------------------------------------------------------
# test_routes.py: rated wire width and via cuts of routed nets
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest
from helpers import variant

from perivolt import routes

PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lef"
CURRENT  = "3.05"
NETS     = ["DATA_INP", "DATA_INN"]

METAL1  = "+ LAYER Metal1 WIDTH 3100"
METAL2  = "+ LAYER Metal2 WIDTH 1600"
STRAP   = "+ ROUTED Metal4 1600 ( 20000 2000 )"
CUT     = "  + RECT Via2 ( 625 145 ) ( 815 335 )\n"
VIA     = "( 5000 20000 ) cuts8"
SEGMENT = "NEW Metal3 ( 5000 20000 )"
DENSITY = "  DCCURRENTDENSITY AVERAGE 2 ; #mA/um\n"


@pytest.fixture
def tech(cases):
    return cases / "routes_tech.lef"


def check(cases, tech, def_path=None, nets=NETS, current=CURRENT, ratings=None):
    def_path = def_path or cases / "routes_pass.def"
    return routes.check(nets, current, ratings or tech, def_path=def_path, lefs=[tech])


def failures(result, kind):
    return [line for line in result.failures if line.startswith(kind + ":")]


# --- passing nets -----------------------------------------------------------

def test_pass_judges_every_wire_and_via(cases, tech):
    result = check(cases, tech)
    assert result.failures == []
    assert (result.nets, result.wires, result.vias, result.patches) == (2, 5, 2, 0)
    assert result.lines()[-1] == "ROUTES PASS"


def test_command_passes_with_status_zero(root, cases, tech):
    run = subprocess.run([sys.executable, "-m", "perivolt.routes", "--tech", str(tech), "--current", CURRENT,
                          "--net", "DATA_INP", "--def", str(cases / "routes_pass.def"), "--lef", str(tech)],
                         cwd=root, capture_output=True, text=True)
    assert run.returncode == 0
    assert run.stdout.splitlines()[-1] == "ROUTES PASS"


def test_command_fails_with_status_one(root, cases, tech):
    run = subprocess.run([sys.executable, "-m", "perivolt.routes", "--tech", str(tech), "--current", "3.25",
                          "--net", "DATA_INP", "--def", str(cases / "routes_pass.def"), "--lef", str(tech)],
                         cwd=root, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout.splitlines()[-1] == "ROUTES FAIL"


# --- widths -----------------------------------------------------------------

# OpenROAD halves an odd width in whole database units, so a 1.595 um
# rule draws 1.594 um
def test_metal2_just_under_rating_fails(cases, tech, tmp_path):
    path = variant(cases, tmp_path, "routes_pass.def", (METAL2, METAL2.replace("1600", "1595")))
    assert failures(check(cases, tech, path), "width") == [
        "width: DATA_INP Metal2 segment (4.203, 4.203)-(5.797, 20.797) um is 1.594 um wide, 3.05 mA needs 1.6 um",
        "width: DATA_INN Metal2 segment (7.203, 29.203)-(8.797, 36.797) um is 1.594 um wide, 3.05 mA needs 1.6 um",
    ]


def test_metal2_just_over_rating_passes(cases, tech, tmp_path):
    path = variant(cases, tmp_path, "routes_pass.def", (METAL2, METAL2.replace("1600", "1605")))
    assert check(cases, tech, path).passed


def test_metal1_just_under_rating_fails(cases, tech, tmp_path):
    path = variant(cases, tmp_path, "routes_pass.def", (METAL1, METAL1.replace("3100", "3095")))
    assert failures(check(cases, tech, path), "width") == [
        "width: DATA_INN Metal1 segment (0.453, 28.453)-(9.547, 31.547) um is 3.094 um wide, "
        "3.05 mA needs 3.1 um",
    ]


def test_tapered_segment_fails(cases, tech, tmp_path):
    path = variant(cases, tmp_path, "routes_pass.def", (SEGMENT, SEGMENT.replace("Metal3", "Metal3 TAPER")))
    assert failures(check(cases, tech, path), "width") == [
        "width: DATA_INP Metal3 segment (4.9, 19.9)-(30.1, 20.1) um is 0.2 um wide, 3.05 mA needs 1.6 um",
    ]


def test_special_wire_just_under_rating_fails(cases, tech, tmp_path):
    path = variant(cases, tmp_path, "routes_pass.def", (STRAP, STRAP.replace("1600", "1595")))
    assert failures(check(cases, tech, path), "width") == [
        "width: DATA_INN Metal4 special wire (19.203, 2)-(20.797, 15) um is 1.594 um wide, 3.05 mA needs 1.6 um",
    ]


def test_higher_current_fails_every_wire_and_the_eight_cuts(cases, tech):
    result = check(cases, tech, current="3.25")
    assert len(failures(result, "width")) == 5
    assert [line.split(" at ")[0] for line in failures(result, "cuts")] == ["cuts: DATA_INP via cuts8"]


def test_patch_is_counted_and_not_judged(cases, tech, tmp_path):
    patch = f"{SEGMENT} ( 30000 20000 )\n    NEW Metal3 ( 30000 20000 ) RECT ( -100 -100 100 300 )"
    path = variant(cases, tmp_path, "routes_pass.def", (f"{SEGMENT} ( 30000 20000 )", patch))
    result = check(cases, tech, path)
    assert result.passed
    assert result.patches == 1


# --- vias -------------------------------------------------------------------

def test_seven_cuts_fail(cases, tech, tmp_path):
    path = variant(cases, tmp_path, "routes_pass.def", (CUT, ""))
    assert failures(check(cases, tech, path), "cuts") == [
        "cuts: DATA_INP via cuts8 at (4.1, 19.2)-(5.9, 20.8) um has a Via2 cut count of 7, 3.05 mA needs 8",
    ]


def test_eight_cuts_pass_at_limit(cases, tech):
    assert failures(check(cases, tech, current="3.2"), "cuts") == []


def test_eight_cuts_fail_just_past_limit(cases, tech):
    assert failures(check(cases, tech, current="3.2001"), "cuts") == [
        "cuts: DATA_INP via cuts8 at (4.1, 19.2)-(5.9, 20.8) um has a Via2 cut count of 8, 3.2001 mA needs 9",
    ]


def test_single_cut_via_fails(cases, tech, tmp_path):
    path = variant(cases, tmp_path, "routes_pass.def", (VIA, VIA.replace("cuts8", "Via2_single")))
    assert failures(check(cases, tech, path), "cuts") == [
        "cuts: DATA_INP via Via2_single at (4.855, 19.895)-(5.145, 20.105) um has a Via2 cut count of 1, "
        "3.05 mA needs 8",
    ]


# --- ratings ----------------------------------------------------------------

@pytest.mark.parametrize("current, metal, cuts", [
    ("3.2", Decimal("1.6"), 8),
    ("3.2001", Decimal("1.7"), 9),
    ("3.05", Decimal("1.6"), 8),
    ("0.4", Decimal("0.2"), 1),
])
def test_need_rounds_up(current, metal, cuts):
    assert routes.Rating("Metal2", "ROUTING", Decimal(2)).need(Decimal(current)) == metal
    assert routes.Rating("Via2", "CUT", Decimal("0.4")).need(Decimal(current)) == cuts


def test_kit_ratings_give_the_input_widths_and_cuts():
    ratings = routes.read_ratings(PLATFORM / "sg13g2_tech.lef")
    current = Decimal(CURRENT)
    assert ratings["Metal1"].need(current) == Decimal("3.1")
    assert {ratings[f"Metal{n}"].need(current) for n in range(2, 6)} == {Decimal("1.6")}
    assert {ratings[f"Via{n}"].need(current) for n in range(1, 5)} == {8}
    assert ratings["Via1"].kind == "CUT"


def test_layer_without_rating_fails(cases, tech, tmp_path):
    ratings = variant(cases, tmp_path, "routes_tech.lef", (DENSITY, ""))
    assert failures(check(cases, tech, ratings=ratings), "rating") == [
        "rating: Metal3 has no ROUTING DCCURRENTDENSITY AVERAGE in routes_tech.lef",
    ]


@pytest.mark.parametrize("new", [
    "  DCCURRENTDENSITY AVERAGE 2x ;\n",
    "  DCCURRENTDENSITY AVERAGE 0 ;\n",
    "  DCCURRENTDENSITY AVERAGE 2 ;\n  DCCURRENTDENSITY AVERAGE 2 ;\n",
    "  DCCURRENTDENSITY AVERAGE\n    WIDTH 0.2 1.0 ;\n    TABLEENTRIES 2 2 ;\n",
    "  DCCURRENTDENSITY PEAK 2 ;\n",
], ids=["number", "zero", "twice", "table", "not average"])
def test_garbled_rating_fails(cases, tech, tmp_path, new):
    ratings = variant(cases, tmp_path, "routes_tech.lef", (DENSITY, new))
    result = check(cases, tech, ratings=ratings)
    assert not result.passed
    assert result.failures[0].startswith("input:")


@pytest.mark.parametrize("old, new", [
    ("END Metal3", "END Metal4"),
    ("END LIBRARY\n", "LAYER Metal5\n  TYPE ROUTING ;\n"),
], ids=["layer end", "truncated"])
def test_garbled_tech_lef_fails(cases, tech, tmp_path, old, new):
    ratings = variant(cases, tmp_path, "routes_tech.lef", (old, new))
    assert check(cases, tech, ratings=ratings).failures[0].startswith("input:")


# --- inputs -----------------------------------------------------------------

def test_missing_net_fails(cases, tech):
    result = check(cases, tech, nets=NETS + ["CLOCK_INP"])
    assert result.failures == ["nets: CLOCK_INP is not in the block"]


def test_unrouted_net_fails(cases, tech, tmp_path):
    path = variant(cases, tmp_path, "routes_pass.def", ("NETS 2 ;", "NETS 3 ;"),
                   ("END NETS", "- CLOCK_INP ;\nEND NETS"))
    result = check(cases, tech, path, nets=NETS + ["CLOCK_INP"])
    assert result.failures == ["nets: CLOCK_INP has no routed wire"]


def test_no_net_fails(cases, tech):
    assert check(cases, tech, nets=[]).failures == ["input: no net given, nothing to judge"]


@pytest.mark.parametrize("current", ["0", "-3.05", "3.O5", "NaN", "Infinity"])
def test_bad_current_fails(cases, tech, current):
    result = check(cases, tech, current=current)
    assert not result.passed
    assert result.failures[0].startswith("input: current")


def test_missing_def_fails(cases, tech):
    result = check(cases, tech, cases / "absent.def")
    assert result.failures == [f"input: {cases / 'absent.def'} is missing"]
    assert result.lines()[-1] == "ROUTES FAIL"


def test_missing_tech_lef_fails(cases, tech):
    assert check(cases, tech, ratings=cases / "absent.lef").failures[0].startswith("input:")


def test_missing_database_fails(cases, tech):
    result = routes.check(NETS, CURRENT, tech, database=cases / "absent.odb")
    assert result.failures == [f"input: {cases / 'absent.odb'} is missing"]


def test_def_without_lef_fails(cases, tech):
    result = routes.check(NETS, CURRENT, tech, def_path=cases / "routes_pass.def")
    assert result.failures == ["input: give a database, or a DEF with its LEF files"]


def test_missing_openroad_fails(cases, tech, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    assert check(cases, tech).failures == ["input: openroad is not on PATH"]


@pytest.mark.parametrize("old, new", [
    (VIA, VIA.replace("20000", "2000O")),
    ("END NETS", "END NET"),
    ("+ NONDEFAULTRULE rated ;\n- DATA_INN", "+ NONDEFAULTRULE other ;\n- DATA_INN"),
], ids=["number", "nets end", "unknown rule"])
def test_garbled_def_fails(cases, tech, tmp_path, old, new):
    result = check(cases, tech, variant(cases, tmp_path, "routes_pass.def", (old, new)))
    assert not result.passed
    assert result.failures[0].startswith("input:")


def test_truncated_def_fails(cases, tech, tmp_path):
    text = (cases / "routes_pass.def").read_text()
    path = tmp_path / "routes_cut.def"
    path.write_text(text[:text.index("- DATA_INN\n  + ROUTED")])
    assert not check(cases, tech, path).passed
