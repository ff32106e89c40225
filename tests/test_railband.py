# ---------------------------------------------------------------------------
# test_railband.py: row cell metal against the rail bands
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest
from helpers import variant

from perivolt import railband, template

ROOT    = Path(__file__).resolve().parent.parent
DATA    = template.read()
NARROW  = DATA.number("TEMPLATE_RAIL_BAND_CLEAR")
WIDE    = DATA.number("TEMPLATE_WIDE_BAND_CLEAR")
RAILS   = sorted([("VSS", y) for y in DATA.numbers("TEMPLATE_VSS_RAIL_Y")]
                 + [("VDD", y) for y in DATA.numbers("TEMPLATE_VDD_RAIL_Y")], key=lambda rail: rail[1])
STEP    = Decimal("0.001")
CELL    = "probe"

# GDS pairs as the layout code draws them, to test the kit table's reader
METAL2      = (10, 0)
METAL2_PIN  = (10, 2)
METAL2_OBS  = (10, 4)
METAL2_FILL = (10, 22)
METAL2_TEXT = (10, 25)
VIA1        = (19, 0)
METAL3      = (30, 0)
METAL5      = (67, 0)
BARRED      = {"TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}

CLEAR_BAND  = (1.0, 1.8, 2.0, 2.0)
VDD_BAND    = (1.0, 3.5, 2.0, 4.0)


def write_gds(path, shapes=(), labels=(), cell=CELL, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)
    for pair, box in shapes:
        top.shapes(layout.layer(*pair)).insert(db.DBox(*(float(value) for value in box)))
    for pair, text, x, y in labels:
        top.shapes(layout.layer(*pair)).insert(db.DText(text, db.DTrans(x, y)))
    layout.write(str(path))
    return path


def judged(tmp_path, shapes=(), labels=(), **options):
    return railband.check(write_gds(tmp_path / f"{CELL}.gds", shapes, labels), CELL, **options)


def count(result, judged_shapes, caught):
    return f"{CELL}: shapes on banded layers {judged_shapes}, in a band or barred {caught}" in result.counts


# --- kit layer table --------------------------------------------------------

def test_kit_table_gives_the_layout_code_pairs():
    table = railband.read_layer_table()
    assert table["Metal2.drawing"] == METAL2
    assert table["Via1.drawing"] == VIA1
    assert table["Metal3.drawing"] == METAL3
    assert table["Metal5.drawing"] == METAL5
    assert {name: table[f"{name}.drawing"] for name in BARRED} == BARRED


def test_drawing_pin_fill_and_text_purposes_count():
    table = railband.read_layer_table()
    assert railband.kit_layers(("Metal2", "Via1"), table) == {
        "Metal2": [METAL2, METAL2_PIN, METAL2_FILL, METAL2_TEXT],
        "Via1":   [VIA1],
    }


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    result = judged(tmp_path, [(METAL2, CLEAR_BAND)])
    assert result.failures == [f"{CELL}: PDK_ROOT is not set, so the kit's layer table can't be found"]
    assert result.lines()[-1] == "RAILBAND FAIL"


def test_kit_without_layer_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    result = judged(tmp_path, [(METAL2, CLEAR_BAND)])
    assert not result.passed
    assert "unreadable layer table" in result.failures[0]


def kit_table_copy(tmp_path, old, new):
    source = railband.layer_table_path()
    text = source.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "sg13g2.lyp"
    path.write_text(text.replace(old, new))
    return path


BROKEN_TABLE = [
    ("garbled source", "<source>10/0</source>",       "<source>10/x</source>",
     "Metal2.drawing has source '10/x', not LAYER/DATATYPE"),
    ("no Metal5",      "<name>Metal5.drawing</name>", "<name>Metal5.unused</name>",
     "Metal5 has no drawing entry in the kit's layer table"),
    ("truncated",      "</layer-properties>",         "",
     "unreadable layer table"),
]


@pytest.mark.parametrize("label, old, new, message", BROKEN_TABLE, ids=[case[0] for case in BROKEN_TABLE])
def test_broken_kit_table_fails(tmp_path, label, old, new, message):
    path = kit_table_copy(tmp_path, old, new)
    result = judged(tmp_path, [(METAL2, CLEAR_BAND)], layer_table=path)
    assert len(result.failures) == 1 and message in result.failures[0]
    assert not result.counts


# --- band edges -------------------------------------------------------------

def band_cases():
    cases = []
    for layer, pair, clear in [("Metal2", METAL2, NARROW), ("Via1", VIA1, NARROW), ("Metal5", METAL5, WIDE)]:
        for rail, y in RAILS:
            for side in ("below", "above"):
                for place, past in (("inside", STEP), ("outside", Decimal(0))):
                    if side == "below":
                        box = (1, y - clear - 1, 2, y - clear + past)
                    else:
                        box = (1, y + clear - past, 2, y + clear + 1)
                    cases.append(pytest.param(layer, pair, clear, rail, y, box, place,
                                              id=f"{layer}-{rail}-{y}-{side}-{place}"))
    return cases


# A shape that ends on the band's edge is outside
@pytest.mark.parametrize("layer, pair, clear, rail, y, box, place", band_cases())
def test_shape_just_inside_fails_and_on_the_edge_passes(tmp_path, layer, pair, clear, rail, y, box, place):
    result = judged(tmp_path, [(pair, box)])
    if place == "inside":
        assert len(result.failures) == 1
        assert result.failures[0].startswith(f"{CELL}: {layer} {pair[0]}/{pair[1]} (")
        assert result.failures[0].endswith(f"um within {clear} um of the {rail} rail at y = {y}")
        assert count(result, 1, 1)
        assert result.lines()[-1] == "RAILBAND FAIL"
    else:
        assert result.failures == []
        assert count(result, 1, 0)
        assert result.lines()[-1] == "RAILBAND PASS"


# Metal5 between the narrow and the wide clearance
def test_metal5_between_the_two_clearances_fails(tmp_path):
    y = RAILS[1][1]
    between = (NARROW + WIDE) / 2
    assert judged(tmp_path, [(METAL2, (1, y + between, 2, y + 2))]).passed
    assert not judged(tmp_path, [(METAL5, (1, y + between, 2, y + 2))]).passed


# Edges off the database grid widen outwards to the next grid line
@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("place", ["inside", "outside"])
def test_band_edge_off_the_database_grid(tmp_path, side, place):
    y, dbu = RAILS[1][1], Decimal("0.007")
    if side == "below":
        edge = ((y - NARROW) / dbu).to_integral_value(rounding="ROUND_FLOOR") * dbu
        box = (1, y - 2, 2, edge + (dbu if place == "inside" else 0))
    else:
        edge = ((y + NARROW) / dbu).to_integral_value(rounding="ROUND_CEILING") * dbu
        box = (1, edge - (dbu if place == "inside" else 0), 2, y + 2)
    assert edge not in (y - NARROW, y + NARROW)
    path = write_gds(tmp_path / f"{CELL}.gds", [(METAL2, box)], dbu=float(dbu))
    assert railband.check(path, CELL).passed is (place == "outside")


def test_wire_across_a_rail_fails(tmp_path):
    result = judged(tmp_path, [(METAL2, (27.36, 2.42, 27.65, 5.14))])
    assert result.failures == [f"{CELL}: Metal2 10/0 (27.360, 2.420; 27.650, 5.140) um "
                               f"within {NARROW} um of the VDD rail at y = {RAILS[1][1]}"]


def test_wire_across_the_whole_cell_fails_on_every_rail(tmp_path):
    result = judged(tmp_path, [(METAL3, (1, -1, 1.2, 9))])
    assert [line.rsplit("rail at y = ", 1)[1] for line in result.failures] == [str(y) for _, y in RAILS]
    assert count(result, 1, 1)


def test_path_into_a_band_fails(tmp_path):
    path = tmp_path / f"{CELL}.gds"
    layout = db.Layout()
    top = layout.create_cell(CELL)
    wire = db.DPath([db.DPoint(1, 1.5), db.DPoint(1, 3.0)], 0.2)
    top.shapes(layout.layer(*METAL2)).insert(wire)
    layout.write(str(path))
    y = RAILS[1][1]
    assert railband.check(path, CELL).passed
    wire = db.DPath([db.DPoint(1, 1.5), db.DPoint(1, float(y - NARROW + STEP))], 0.2)
    top.shapes(layout.layer(*METAL2)).insert(wire)
    layout.write(str(path))
    assert not railband.check(path, CELL).passed


# An L whose foot reaches the band edge and whose arm runs along it
def test_polygon_touching_the_edge_passes(tmp_path):
    path = tmp_path / f"{CELL}.gds"
    layout = db.Layout()
    top = layout.create_cell(CELL)
    edge = float(RAILS[1][1] - NARROW)
    points = [(1, 1.5), (3, 1.5), (3, 1.7), (1.2, 1.7), (1.2, edge), (1, edge)]
    top.shapes(layout.layer(*METAL2)).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
    layout.write(str(path))
    assert railband.check(path, CELL).passed


@pytest.mark.parametrize("order", ["left first", "right first"])
def test_shapes_report_in_place_order_either_way(tmp_path, order):
    left, right = (METAL2, (1, 3.5, 2, 4)), (METAL2, (5, 3.5, 6, 4))
    shapes = [left, right] if order == "left first" else [right, left]
    result = judged(tmp_path, shapes)
    assert [line.split(" (", 1)[1].split(";")[0] for line in result.failures] == ["1.000, 3.500", "5.000, 3.500"]
    assert count(result, 2, 2)


# --- barred layers ----------------------------------------------------------

@pytest.mark.parametrize("layer", BARRED)
def test_barred_layer_anywhere_fails(tmp_path, layer):
    result = judged(tmp_path, [(BARRED[layer], CLEAR_BAND)])
    pair = BARRED[layer]
    assert result.failures == [f"{CELL}: {layer} {pair[0]}/{pair[1]} (1.000, 1.800; 2.000, 2.000) um "
                               "is barred from a row cell"]


def test_top_metal1_outside_the_cell_fails(tmp_path):
    assert not judged(tmp_path, [(BARRED["TopMetal1"], (-20, 20, -10, 30))]).passed


# --- subcells ---------------------------------------------------------------

def with_subcell(tmp_path, box, *placements):
    path = tmp_path / f"{CELL}.gds"
    layout = db.Layout()
    top = layout.create_cell(CELL)
    child = layout.create_cell("rppd$1")
    child.shapes(layout.layer(*METAL2)).insert(db.DBox(*box))
    for placement in placements:
        top.insert(placement(child.cell_index()))
    layout.write(str(path))
    return path


def test_subcell_shape_placed_into_a_band_fails(tmp_path):
    y = float(RAILS[1][1])
    path = with_subcell(tmp_path, (0, 0, 0.2, 0.2),
                        lambda index: db.DCellInstArray(index, db.DTrans(5.0, y - 0.1)))
    result = railband.check(path, CELL)
    assert result.failures == [f"{CELL}: Metal2 10/0 (5.000, 3.680; 5.200, 3.880) um "
                               f"within {NARROW} um of the VDD rail at y = {RAILS[1][1]}"]


def test_subcell_shape_placed_out_of_a_band_passes(tmp_path):
    y = float(RAILS[1][1])
    path = with_subcell(tmp_path, (0, y - 0.1, 0.2, y + 0.1),
                        lambda index: db.DCellInstArray(index, db.DTrans(5.0, 2.0)))
    assert railband.check(path, CELL).passed


def test_mirrored_subcell_shape_fails(tmp_path):
    y = float(RAILS[2][1])
    path = with_subcell(tmp_path, (0, 1.0, 0.2, 1.2),
                        lambda index: db.DCellInstArray(index, db.DTrans(db.DTrans.M0, db.DVector(5.0, y + 1.1))))
    result = railband.check(path, CELL)
    assert [line.split(" um ", 1)[0] for line in result.failures] == [f"{CELL}: Metal2 10/0 (5.000, 7.460; 5.200, 7.660)"]


# Only the third copy of the array reaches the upper VSS band
def test_arrayed_subcell_copy_fails(tmp_path):
    path = with_subcell(tmp_path, (0, 0, 0.2, 0.2),
                        lambda index: db.DCellInstArray(index, db.DTrans(5.0, 1.5), db.DVector(0, 3.0),
                                                        db.DVector(1, 0), 3, 1))
    result = railband.check(path, CELL)
    assert [line.split(" um ", 1)[0] for line in result.failures] == [f"{CELL}: Metal2 10/0 (5.000, 7.500; 5.200, 7.700)"]
    assert count(result, 3, 1)


def test_nested_subcell_shape_fails(tmp_path):
    path = tmp_path / f"{CELL}.gds"
    layout = db.Layout()
    top = layout.create_cell(CELL)
    middle = layout.create_cell("nmos$2")
    inner = layout.create_cell("nmos")
    inner.shapes(layout.layer(*VIA1)).insert(db.DBox(0, 0, 0.19, 0.19))
    middle.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(0, 0.3)))
    top.insert(db.DCellInstArray(middle.cell_index(), db.DTrans(8.0, 0.0)))
    layout.write(str(path))
    result = railband.check(path, CELL)
    assert result.failures == [f"{CELL}: Via1 19/0 (8.000, 0.300; 8.190, 0.490) um "
                               f"within {NARROW} um of the VSS rail at y = {RAILS[0][1]}"]


# --- labels and purposes ----------------------------------------------------

# Text objects carry no metal on any purpose, and only name the net
@pytest.mark.parametrize("pair", [METAL2_TEXT, METAL2, METAL2_PIN, BARRED["TopMetal1"]],
                         ids=["text", "drawing", "pin", "TopMetal1"])
def test_label_alone_passes(tmp_path, pair):
    result = judged(tmp_path, labels=[(pair, "VT", 1.5, float(RAILS[1][1]))])
    assert result.passed
    assert count(result, 0, 0)


def test_label_names_the_net_of_a_shape(tmp_path):
    result = judged(tmp_path, [(METAL2, VDD_BAND)], [(METAL2_TEXT, "VT", 1.5, 3.7)])
    assert result.failures[0].startswith(f"{CELL}: Metal2 10/0 VT (1.000, 3.500;")


def test_label_outside_a_shape_names_nothing(tmp_path):
    result = judged(tmp_path, [(METAL2, VDD_BAND)], [(METAL2_TEXT, "VT", 2.5, 3.7)])
    assert result.failures[0].startswith(f"{CELL}: Metal2 10/0 (1.000, 3.500;")


@pytest.mark.parametrize("pair, caught", [
    (METAL2_PIN,  True),
    (METAL2_FILL, True),
    (METAL2_TEXT, True),
    (METAL2_OBS,  False),
], ids=["pin", "filler", "text polygon", "obstruction"])
def test_purposes_of_a_banded_layer(tmp_path, pair, caught):
    result = judged(tmp_path, [(pair, VDD_BAND)])
    assert result.passed is not caught


# --- unreadable input -------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    result = railband.check(tmp_path / "absent.gds", CELL)
    assert result.failures == [f"{CELL}: {tmp_path / 'absent.gds'} is missing"]
    assert result.lines()[-1] == "RAILBAND FAIL"


def test_gds_without_the_named_cell_fails(tmp_path):
    path = write_gds(tmp_path / "other.gds", [(METAL2, CLEAR_BAND)], cell="other")
    result = railband.check(path, CELL)
    assert result.failures == [f"{CELL}: {path} has no cell {CELL}"]


@pytest.mark.parametrize("kind", ["text", "truncated", "empty"])
def test_unreadable_gds_fails(tmp_path, kind):
    whole = write_gds(tmp_path / "whole.gds", [(METAL2, CLEAR_BAND)]).read_bytes()
    content = {"text": b"not a stream file\n", "truncated": whole[: len(whole) // 2], "empty": b""}[kind]
    path = tmp_path / f"{CELL}.gds"
    path.write_bytes(content)
    result = railband.check(path, CELL)
    assert not result.passed
    assert not result.counts


# --- template ---------------------------------------------------------------

NARROW_LINE = "TEMPLATE_RAIL_BAND_CLEAR  = 0.50"
WIDE_LINE   = "TEMPLATE_WIDE_BAND_CLEAR  = 0.60"
LAYERS_LINE = "TEMPLATE_RAIL_BAND_LAYERS = Via1 Via2 Via3 Via4 Metal2 Metal3 Metal4"
BARRED_LINE = "TEMPLATE_BARRED_LAYERS    = TopVia1 TopMetal1 TopVia2 TopMetal2"
VDD_LINE    = "TEMPLATE_VDD_RAIL_Y       = 3.78"


BROKEN = [
    ("garbled clearance",   NARROW_LINE, "TEMPLATE_RAIL_BAND_CLEAR  = 0.5O",  "is not a list of numbers"),
    ("two clearances",      WIDE_LINE,   WIDE_LINE + " 0.70",                 "is not one number"),
    ("negative clearance",  NARROW_LINE, "TEMPLATE_RAIL_BAND_CLEAR  = -0.50", "is not a clearance"),
    ("zero clearance",      WIDE_LINE,   "TEMPLATE_WIDE_BAND_CLEAR  = 0",     "is not a clearance"),
    ("missing clearance",   WIDE_LINE + "\n", "",                             "no TEMPLATE_WIDE_BAND_CLEAR"),
    ("missing barred list", BARRED_LINE + "\n", "",                           "no TEMPLATE_BARRED_LAYERS"),
    ("missing VDD rail",    VDD_LINE + "\n", "",                              "no TEMPLATE_VDD_RAIL_Y"),
    ("garbled rail",        VDD_LINE,    "TEMPLATE_VDD_RAIL_Y       = 3,78",  "is not a list of numbers"),
    ("unknown layer",       LAYERS_LINE, LAYERS_LINE + " Metal9",             "Metal9 has no drawing entry"),
    ("layer in two lists",  BARRED_LINE, BARRED_LINE + " Metal5",             "Metal5 in more than one band list"),
]


@pytest.mark.parametrize("label, old, new, message", BROKEN, ids=[case[0] for case in BROKEN])
def test_broken_template_fails(tmp_path, label, old, new, message):
    path = variant(ROOT / "layout", tmp_path, "template.mk", (old, new))
    result = judged(tmp_path, [(METAL2, CLEAR_BAND)], template_path=path)
    assert len(result.failures) == 1 and message in result.failures[0], result.failures
    assert result.lines()[-1] == "RAILBAND FAIL"


# --- command ----------------------------------------------------------------

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "perivolt.railband", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_passes_with_status_zero(tmp_path):
    run = command(write_gds(tmp_path / f"{CELL}.gds", [(METAL2, CLEAR_BAND)]))
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines() == [f"{CELL}: shapes on banded layers 1, in a band or barred 0", "RAILBAND PASS"]


def test_command_fails_with_status_one(tmp_path):
    good = write_gds(tmp_path / "good.gds", [(METAL2, CLEAR_BAND)], cell="good")
    bad = write_gds(tmp_path / "bad.gds", [(METAL2, VDD_BAND)], cell="bad")
    run = command(good, bad)
    assert run.returncode == 1
    lines = run.stdout.splitlines()
    assert lines[0].startswith("bad: Metal2 10/0 (1.000, 3.500; 2.000, 4.000) um within")
    assert lines[-1] == "RAILBAND FAIL"


def test_command_fails_on_a_cell_without_gds(tmp_path):
    run = command("nocell")
    assert run.returncode == 1
    assert run.stdout.splitlines() == [f"nocell: {ROOT / 'build' / 'gds' / 'nocell.gds'} is missing", "RAILBAND FAIL"]


def test_command_fails_on_a_garbled_template(tmp_path):
    path = variant(ROOT / "layout", tmp_path, "template.mk", (NARROW_LINE, "TEMPLATE_RAIL_BAND_CLEAR  = half"))
    run = command("--template", path, write_gds(tmp_path / f"{CELL}.gds", [(METAL2, CLEAR_BAND)]))
    assert run.returncode == 1
    assert run.stdout.splitlines()[-1] == "RAILBAND FAIL"


# --- row cells --------------------------------------------------------------

class InBand(Exception):
    pass


def row_cells():
    found = re.search(r"^ROW_CELLS\s*:=\s*(.+)$", (ROOT / "Makefile").read_text(), re.M)
    assert found, "the Makefile has no ROW_CELLS line"
    return found.group(1).split()


# Rows of signoff/pending keyed railband:CELL, each with its reason
def listed_misses():
    rows = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith("railband:"):
            assert len(words) == 2, f"{words[0]} has no reason"
            rows[words[0].split(":", 1)[1]] = words[1]
    return rows


def row_cell_cases():
    listed = listed_misses()
    return [pytest.param(cell, marks=pytest.mark.xfail(strict=True, raises=InBand, reason=listed[cell]))
            if cell in listed else cell for cell in row_cells()]


def test_every_listed_miss_is_a_row_cell():
    assert set(listed_misses()) <= set(row_cells())


# A listed cell fails on its bands alone, never on missing or unread input
@pytest.mark.parametrize("cell", row_cell_cases())
def test_row_cell_keeps_its_rail_bands(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is missing, run make gds"
    result = railband.check(gds, cell)
    assert result.counts, "\n".join(result.lines())
    if not result.passed:
        raise InBand("\n".join(result.lines()))
