# ---------------------------------------------------------------------------
# test_routed.py: tracks, row pairs and CML loads of the demonstrator
# ---------------------------------------------------------------------------

import os
from pathlib import Path

from perivolt import grid, netlist

RESULTS  = Path("build/demo/results/ihp-sg13g2/perivolt_demo/base")
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lef"


def test_demonstrator_keeps_template_tracks_and_row_pairs(root):
    routed = root / RESULTS / "6_final.def"
    assert routed.is_file(), f"{routed} is missing; run make demo"
    views = [root / "build" / "lef" / f"{cell}.lef" for cell in ("term_d100", "bias_ref", "rx_cml")]
    views.append(PLATFORM / "sg13g2_stdcell.lef")
    result = grid.check(routed, views)
    assert result.passed, "\n".join(result.lines())
    assert result.cells == 5


# The routed netlist, not the source, holds what the flow added
def test_demonstrator_puts_no_kit_cell_on_cml_outputs(root):
    routed = root / RESULTS / "6_final.v"
    assert routed.is_file(), f"{routed} is missing; run make demo"
    result = netlist.check(routed, top="perivolt_demo")
    assert result.passed, "\n".join(result.lines())
    assert (result.instances, result.outputs) == (2, 4)
