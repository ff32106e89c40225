# ---------------------------------------------------------------------------
# test_stripes.py: row cells under the power stripes of a block
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest
from helpers import variant

from perivolt import stripes

KINDS    = ["wide_demo", "narrow_demo"]
NARROW_0 = "- narrow0 narrow_demo + FIXED ( 5000 7560 ) N ;"
NARROW_1 = "- narrow1 narrow_demo + FIXED ( 15000 15120 ) N ;"
WIDE     = "- wide0 wide_demo + FIXED ( 4000 0 ) N ;"
VDD      = "+ ROUTED TopMetal1 2000 + SHAPE STRIPE ( 16000 0 ) ( 16000 30240 )"
VSS      = "+ ROUTED TopMetal1 2000 + SHAPE STRIPE ( 6000 0 ) ( 6000 30240 )\n    NEW"


@pytest.fixture
def tech(cases):
    return cases / "stripes_tech.lef"


def check(cases, tech, def_path=None, kinds=KINDS, **options):
    def_path = def_path or cases / "stripes_pass.def"
    return stripes.check(kinds, def_path=def_path, lefs=[tech], **options)


def moved(cases, tmp_path, *pairs):
    return variant(cases, tmp_path, "stripes_pass.def", *pairs)


# --- passing block ----------------------------------------------------------

def test_pass_judges_each_kind_in_one_instance_or_across_instances(cases, tech):
    result = check(cases, tech)
    assert result.failures == []
    assert (result.cells, result.kinds) == (3, 2)
    assert result.placements == [
        "wide0 (wide_demo) at x = 4 to 18.4 um, under VSS 5 to 7 um, VDD 15 to 17 um",
        "narrow0 (narrow_demo) at x = 5 to 7.88 um, under VSS 5 to 7 um",
        "narrow1 (narrow_demo) at x = 15 to 17.88 um, under VDD 15 to 17 um",
    ]
    assert result.lines()[-1] == "STRIPES PASS"


def test_command_passes_with_status_zero(root, cases, tech):
    run = subprocess.run([sys.executable, "-m", "perivolt.stripes", "--cell", "wide_demo", "--cell", "narrow_demo",
                          "--def", str(cases / "stripes_pass.def"), "--lef", str(tech)],
                         cwd=root, capture_output=True, text=True)
    assert run.returncode == 0
    assert run.stdout.splitlines()[-1] == "STRIPES PASS"


def test_command_fails_with_status_one(root, cases, tech):
    run = subprocess.run([sys.executable, "-m", "perivolt.stripes", "--cell", "bias_demo",
                          "--def", str(cases / "stripes_pass.def"), "--lef", str(tech)],
                         cwd=root, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout.splitlines()[-1] == "STRIPES FAIL"


# --- one net only -----------------------------------------------------------

def test_kind_under_vss_only_fails(cases, tech, tmp_path):
    path = moved(cases, tmp_path, (NARROW_1, NARROW_1.replace("15000", "20000")))
    assert check(cases, tech, path).failures == ["stripes: narrow_demo overlaps no TopMetal1 stripe of VDD"]


def test_kind_under_vdd_only_fails(cases, tech, tmp_path):
    path = moved(cases, tmp_path, (NARROW_0, NARROW_0.replace("5000", "8000")))
    assert check(cases, tech, path).failures == ["stripes: narrow_demo overlaps no TopMetal1 stripe of VSS"]


def test_wide_kind_under_one_net_fails(cases, tech, tmp_path):
    path = moved(cases, tmp_path, (WIDE, WIDE.replace("4000", "8000")))
    assert check(cases, tech, path).failures == ["stripes: wide_demo overlaps no TopMetal1 stripe of VSS"]


def test_kind_under_no_stripe_fails_on_both_nets(cases, tech, tmp_path):
    path = moved(cases, tmp_path, (NARROW_0, NARROW_0.replace("5000", "8000")),
                 (NARROW_1, NARROW_1.replace("15000", "20000")))
    assert check(cases, tech, path).failures == [
        "stripes: narrow_demo overlaps no TopMetal1 stripe of VDD",
        "stripes: narrow_demo overlaps no TopMetal1 stripe of VSS",
    ]


# --- edges ------------------------------------------------------------------

def test_cell_abutting_the_stripe_fails(cases, tech, tmp_path):
    path = moved(cases, tmp_path, (NARROW_1, NARROW_1.replace("15000", "17000")))
    assert check(cases, tech, path).failures == ["stripes: narrow_demo overlaps no TopMetal1 stripe of VDD"]


def test_cell_one_unit_over_the_stripe_passes(cases, tech, tmp_path):
    path = moved(cases, tmp_path, (NARROW_1, NARROW_1.replace("15000", "16999")))
    assert check(cases, tech, path).passed


def test_cell_ending_at_the_stripe_fails(cases, tech, tmp_path):
    path = moved(cases, tmp_path, (NARROW_1, NARROW_1.replace("15000", "12120")))
    assert check(cases, tech, path).failures == ["stripes: narrow_demo overlaps no TopMetal1 stripe of VDD"]


def test_stripe_ending_at_the_cell_fails(cases, tech, tmp_path):
    path = moved(cases, tmp_path, (VDD, VDD.replace("( 16000 30240 )", "( 16000 15120 )")))
    assert check(cases, tech, path).failures == ["stripes: narrow_demo overlaps no TopMetal1 stripe of VDD"]


def test_stripe_ending_one_unit_into_the_cell_passes(cases, tech, tmp_path):
    path = moved(cases, tmp_path, (VDD, VDD.replace("( 16000 30240 )", "( 16000 15121 )")))
    assert check(cases, tech, path).passed


def test_ring_is_not_a_stripe(cases, tech, tmp_path):
    path = moved(cases, tmp_path, (NARROW_1, NARROW_1.replace("15000", "32000")))
    assert check(cases, tech, path).failures == ["stripes: narrow_demo overlaps no TopMetal1 stripe of VDD"]


def test_other_layer_is_not_judged(cases, tech, tmp_path):
    path = moved(cases, tmp_path, (VDD, VDD.replace("TopMetal1", "Metal1")))
    assert check(cases, tech, path).failures == ["nets: VDD has no TopMetal1 stripe"]


# --- cells ------------------------------------------------------------------

def test_kit_cell_is_not_judged(cases, tech):
    result = check(cases, tech)
    assert "kit_inv" not in "\n".join(result.lines())


def test_listed_kind_missing_fails(cases, tech):
    result = check(cases, tech, kinds=KINDS + ["bias_demo"])
    assert result.failures == ["cells: bias_demo has no placed instance in the block"]


def test_unlisted_kind_is_judged(cases, tech, tmp_path):
    path = moved(cases, tmp_path, (NARROW_0, NARROW_0.replace("5000", "8000")))
    result = check(cases, tech, path, kinds=["wide_demo"])
    assert result.failures == ["stripes: narrow_demo overlaps no TopMetal1 stripe of VSS"]


def test_unplaced_cell_fails(cases, tech, tmp_path):
    path = moved(cases, tmp_path, (NARROW_1, "- narrow1 narrow_demo + UNPLACED ;"))
    assert check(cases, tech, path).failures == [
        "cells: narrow1 (narrow_demo) is unplaced",
        "stripes: narrow_demo overlaps no TopMetal1 stripe of VDD",
    ]


def test_no_template_cell_fails(cases, tech, tmp_path):
    path = moved(cases, tmp_path, ("COMPONENTS 4 ;", "COMPONENTS 1 ;"), (WIDE + "\n", ""), (NARROW_0 + "\n", ""),
                 (NARROW_1 + "\n", ""))
    result = check(cases, tech, path)
    assert "input: no cell on site PerivoltSlot in the block, nothing to judge" in result.failures
    assert result.lines()[-1] == "STRIPES FAIL"


# --- nets -------------------------------------------------------------------

def test_missing_net_fails(cases, tech):
    result = check(cases, tech, nets=["VDD", "VSS", "VPP"])
    assert result.failures == ["nets: VPP is not in the block"]


def test_net_without_stripe_fails(cases, tech, tmp_path):
    path = moved(cases, tmp_path, (VSS, "+ ROUTED"))
    assert check(cases, tech, path).failures == ["nets: VSS has no TopMetal1 stripe"]


def test_unknown_layer_fails(cases, tech):
    result = check(cases, tech, layer="TopMetal9")
    assert result.failures == ["input: OpenROAD: the technology has no layer TopMetal9"]


# --- inputs -----------------------------------------------------------------

def test_no_kind_fails(cases, tech):
    assert check(cases, tech, kinds=[]).failures == ["input: no cell kind given, nothing to judge"]


def test_no_net_fails(cases, tech):
    assert check(cases, tech, nets=[]).failures == ["input: no net given, nothing to judge"]


def test_missing_def_fails(cases, tech):
    result = check(cases, tech, cases / "absent.def")
    assert result.failures == [f"input: {cases / 'absent.def'} is missing"]
    assert result.lines()[-1] == "STRIPES FAIL"


def test_missing_database_fails(cases):
    result = stripes.check(KINDS, database=cases / "absent.odb")
    assert result.failures == [f"input: {cases / 'absent.odb'} is missing"]


def test_database_without_block_fails(tmp_path):
    script = tmp_path / "empty.py"
    script.write_text("import odb, sys\nodb.write_db(odb.dbDatabase.create(), sys.argv[1])\n")
    database = tmp_path / "empty.odb"
    subprocess.run(["openroad", "-no_init", "-python", "-exit", str(script), str(database)],
                   capture_output=True, check=True, cwd=tmp_path)
    assert database.is_file()
    assert stripes.check(KINDS, database=database).failures == ["input: OpenROAD: OpenROAD read no block"]


def test_def_without_lef_fails(cases):
    result = stripes.check(KINDS, def_path=cases / "stripes_pass.def")
    assert result.failures == ["input: give a database, or a DEF with its LEF files"]


def test_missing_openroad_fails(cases, tech, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    assert check(cases, tech).failures == ["input: openroad is not on PATH"]


@pytest.mark.parametrize("old, new", [
    (NARROW_1, NARROW_1.replace("15000", "1500O")),
    ("END COMPONENTS", "END COMPONENT"),
    ("END SPECIALNETS", "END SPECIALNET"),
    ("COMPONENTS 4 ;", "COMPONENTS 4"),
], ids=["number", "components end", "nets end", "count"])
def test_garbled_def_fails(cases, tech, tmp_path, old, new):
    result = check(cases, tech, moved(cases, tmp_path, (old, new)))
    assert not result.passed
    assert result.failures[0].startswith("input:")


def test_truncated_def_fails(cases, tech, tmp_path):
    text = (cases / "stripes_pass.def").read_text()
    path = tmp_path / "stripes_cut.def"
    path.write_text(text[:text.index("- VSS")])
    assert not check(cases, tech, path).passed
