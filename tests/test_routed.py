# ---------------------------------------------------------------------------
# test_routed.py: demonstrator tracks, rows, stripes, loads and routes
# ---------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from perivolt import grid, netlist, routes, stripes

RESULTS   = Path("build/demo/results/ihp-sg13g2/perivolt_demo/base")
PLATFORM  = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lef"
INPUTS    = ["DATA_INP", "DATA_INN", "CLOCK_INP", "CLOCK_INN"]
ROW_CELLS = ["term_d100", "bias_ref", "rx_cml"]
RATED_ROW = "plan:block:rated_inputs"

# Each leg of term_d100 at 150 mV
LEG_CURRENT = "3.05"


def pending_reason(root, key):
    for line in (root / "signoff" / "pending").read_text(encoding="utf-8").splitlines():
        words = line.split(maxsplit=1)
        if words and words[0] == key:
            return words[1] if len(words) > 1 else key
    return None


def test_demonstrator_keeps_template_tracks_and_row_pairs(root):
    routed = root / RESULTS / "6_final.def"
    assert routed.is_file(), f"{routed} is missing; run make demo"
    views = [root / "build" / "lef" / f"{cell}.lef" for cell in ROW_CELLS]
    views.append(PLATFORM / "sg13g2_stdcell.lef")
    result = grid.check(routed, views)
    assert result.passed, "\n".join(result.lines())
    assert result.cells == 5


def test_demonstrator_puts_each_row_cell_under_a_vdd_and_a_vss_stripe(root):
    database = root / RESULTS / "6_final.odb"
    assert database.is_file(), f"{database} is missing; run make demo"
    result = stripes.check(ROW_CELLS, database=database)
    assert result.passed, "\n".join(result.lines())
    assert (result.cells, result.kinds) == (5, 3)


# The routed netlist, not the source, holds what the flow added
def test_demonstrator_puts_no_kit_cell_on_cml_outputs(root):
    routed = root / RESULTS / "6_final.v"
    assert routed.is_file(), f"{routed} is missing; run make demo"
    result = netlist.check(routed, top="perivolt_demo")
    assert result.passed, "\n".join(result.lines())
    assert (result.instances, result.outputs) == (2, 4)


# Judge only the rating as the listed miss, so that a block or net that
# cannot be read still fails
def test_demonstrator_routes_inputs_at_the_leg_current(root, request):
    database = root / RESULTS / "6_final.odb"
    assert database.is_file(), f"{database} is missing; run make demo"
    result = routes.check(INPUTS, LEG_CURRENT, PLATFORM / "sg13g2_tech.lef", database=database)
    unread = [line for line in result.failures if not line.startswith(("width:", "cuts:"))]
    assert (unread, result.nets) == ([], len(INPUTS)), "\n".join(result.lines())

    reason = pending_reason(root, RATED_ROW)
    if reason is not None:
        request.applymarker(pytest.mark.xfail(reason=f"{RATED_ROW}: {reason}", strict=True))
    assert result.passed, "\n".join(result.lines())
