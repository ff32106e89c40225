# ---------------------------------------------------------------------------
# test_layout.py: drawn cells and generator limits
# ---------------------------------------------------------------------------

import os
import subprocess

import klayout.db as db
import pytest

from perivolt.resistor import number

RECOG_DIODE = (99, 31)
ACTIV       = (1, 0)
GATE_POLY   = (5, 0)
CONT        = (6, 0)
NWELL       = (31, 0)
POLY_RES    = (128, 0)
METAL1_TEXT = (8, 25)
METAL2_TEXT = (10, 25)
METAL3_PIN  = (30, 2)
METAL3_TEXT = (30, 25)
METAL4_PIN  = (50, 2)
METAL4_TEXT = (50, 25)
BOUNDARY    = (189, 4)
HEIGHT      = 7.56


def flat(root, name):
    path = root / "build" / "gds" / f"{name}.gds"
    assert path.is_file(), f"{path} is missing; run make gds"
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == name
    top.flatten(True)
    return layout, top


def region(layout, top, pair):
    return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()


def segments(layout, top):
    marks = region(layout, top, RECOG_DIODE)
    return [box for box in (polygon.bbox() for polygon in marks.each())]


@pytest.mark.parametrize("name, count, width, length", [
    ("esd_dn_sq", 140, 0.48, 0.48),
    ("esd_dn_lin", 4, 0.48, 16.67),
])
def test_segment_count_and_size(root, name, count, width, length):
    layout, top = flat(root, name)
    boxes = segments(layout, top)
    assert len(boxes) == count
    activ = region(layout, top, ACTIV)
    for box in boxes:
        junction = activ & db.Region(box)
        size = junction.bbox()
        assert (size.width() * layout.dbu, size.height() * layout.dbu) == pytest.approx((width, length))


def test_square_segments_have_one_contact_each(root):
    layout, top = flat(root, "esd_dn_sq")
    contacts = region(layout, top, CONT)
    for box in segments(layout, top):
        assert (contacts & db.Region(box)).count() == 1


@pytest.mark.parametrize("name", ["esd_dn_sq", "esd_dn_lin"])
def test_pins_are_labelled_on_metal3(root, name):
    layout, top = flat(root, name)
    pins = region(layout, top, METAL3_PIN)
    labels = {}
    for shape in top.shapes(layout.layer(*METAL3_TEXT)).each():
        labels[shape.text.string] = shape.text.trans.disp
    assert set(labels) == {"PAD", "VSS"}
    for point in labels.values():
        assert pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1


def labels(layout, top, pair):
    found = []
    for shape in top.shapes(layout.layer(*pair)).each():
        found.append((shape.text.string, round(shape.text.trans.disp.y * layout.dbu, 3)))
    return sorted(found)


# --- term_d100 --------------------------------------------------------------

def outline(layout, top):
    return region(layout, top, BOUNDARY).bbox()


def test_termination_legs_are_mirrored_and_large_enough(root):
    layout, top = flat(root, "term_d100")
    bodies = region(layout, top, POLY_RES)
    box = outline(layout, top)
    centre = box.center().x
    middle = round(HEIGHT / 2 / layout.dbu)
    assert (bodies & db.Region(db.Box(0, middle, box.right, box.top))).is_empty()
    left = bodies & db.Region(db.Box(0, 0, centre, middle))
    right = bodies & db.Region(db.Box(centre, 0, box.right, middle))
    assert left.count() == right.count() == 16
    assert left.area() * layout.dbu ** 2 >= 13.0
    assert (right.transformed(db.Trans(db.Trans.M90, db.Vector(box.right, 0))) ^ left).is_empty()


# The legs' imbalance row needs the N path to be the P path's mirror image
def test_termination_is_its_own_mirror_image(root):
    layout, top = flat(root, "term_d100")
    box = outline(layout, top)
    mirror = db.Trans(db.Trans.M90, db.Vector(box.right, 0))
    for index in layout.layer_indexes():
        shapes = db.Region(top.begin_shapes_rec(index)).merged()
        assert (shapes.transformed(mirror) ^ shapes).is_empty(), layout.get_info(index)


def placed(layout, top, pair):
    found = []
    for shape in top.shapes(layout.layer(*pair)).each():
        point = shape.text.trans.disp
        found.append((shape.text.string, round(point.x * layout.dbu, 3), round(point.y * layout.dbu, 3)))
    return sorted(found)


def test_termination_pins_sit_at_the_ends_and_centre(root):
    layout, top = flat(root, "term_d100")
    assert placed(layout, top, METAL4_TEXT) == [("INN", 61.2, 1.35), ("INP", 1.2, 1.35)]
    assert placed(layout, top, METAL3_TEXT) == [("VBN", 31.2, 2.94), ("VT", 31.2, 2.52)]
    assert placed(layout, top, METAL2_TEXT) == []
    assert labels(layout, top, METAL1_TEXT) == [("VDD", 3.78), ("VSS", 0.0), ("VSS", 7.56)]
    for pins, texts in ((METAL4_PIN, METAL4_TEXT), (METAL3_PIN, METAL3_TEXT)):
        shapes = region(layout, top, pins)
        for _, x, y in placed(layout, top, texts):
            point = db.Point(round(x / layout.dbu), round(y / layout.dbu))
            assert shapes.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1


# --- bias_ref ---------------------------------------------------------------

def strips(path, cell):
    lines = path.read_text().replace("\n+", " ").splitlines()
    inside, found = False, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words[0][0] in "Xx" and ({"rsil", "rppd"} & set(words)):
            model = "rsil" if "rsil" in words else "rppd"
            values = dict(word.split("=", 1) for word in words if "=" in word)
            found.append((model, round(number(values["w"]) * 1e6, 4), round(number(values["l"]) * 1e6, 4)))
    return sorted(found)


# LVS does not compare resistor bodies, so hold the drawn strips to the schematic here
def test_reference_strips_match_the_schematic(root):
    extracted = root / "build" / "extracted" / "bias_ref.spice"
    assert extracted.is_file(), f"{extracted} is missing; run make extract"
    drawn = strips(extracted, "bias_ref")
    assert {model for model, _, _ in drawn} == {"rsil", "rppd"}, drawn
    assert drawn == strips(root / "cells" / "bias_ref" / "bias_ref.spice", "bias_ref")


def test_reference_gates_and_activ_keep_the_nmos_bands(root):
    layout, top = flat(root, "bias_ref")
    width = top.bbox().right
    outside = db.Region(db.Box(0, 0, width, round(HEIGHT / layout.dbu))) - region(layout, top, NWELL)
    taps = db.Region()
    for rail in (0.0, HEIGHT):
        taps.insert(db.Box(0, round((rail - 0.15) / layout.dbu), width, round((rail + 0.15) / layout.dbu)))
    activ = (region(layout, top, ACTIV) & outside) - taps
    gates = region(layout, top, GATE_POLY) & activ
    spans = sorted({(round(box.bottom * layout.dbu, 3), round(box.top * layout.dbu, 3))
                    for box in (polygon.bbox() for polygon in gates.each())})
    assert spans == [(0.48, 1.43), (6.13, 7.08)]
    assert round(activ.bbox().bottom * layout.dbu, 3) == 0.40
    assert round(activ.bbox().top * layout.dbu, 3) == 7.16


# Poly across the VDD rail: the three rppd bodies of the datasheet's table
# and the VBN poly, each in a gap of the tap, every piece of which keeps a
# contact
def test_reference_crosses_the_vdd_rail_in_poly_only(root):
    layout, top = flat(root, "bias_ref")
    width = top.bbox().right
    rail = db.Region(db.Box(0, round(3.78 / layout.dbu), width, round(3.78 / layout.dbu) + 1))
    band = db.Region(db.Box(0, round(3.28 / layout.dbu), width, round(4.28 / layout.dbu)))
    crossing = ((region(layout, top, GATE_POLY) + region(layout, top, POLY_RES)) & band).merged().interacting(rail)
    centres = sorted(round(polygon.bbox().center().x * layout.dbu, 2) for polygon in crossing.each())
    assert centres == [102.85, 104.67, 105.97, 107.02]
    bodies = region(layout, top, POLY_RES).interacting(rail)
    assert sorted(round(polygon.bbox().center().x * layout.dbu, 2) for polygon in bodies.each()) == centres[:3]
    tap = region(layout, top, ACTIV).interacting(rail)
    assert (tap & crossing).is_empty()
    contacts = region(layout, top, CONT)
    assert tap.count() == 2
    assert all(not (contacts & db.Region(piece)).is_empty() for piece in tap.each())


def test_reference_pins_sit_on_template_tracks(root):
    layout, top = flat(root, "bias_ref")
    assert [name for name in labels(layout, top, METAL2_TEXT) if name[0] == "IOUT"] == [("IOUT", 0.84)]
    assert labels(layout, top, METAL3_TEXT) == [("VBN", 2.94)]


def test_generator_limits(root):
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    result = subprocess.run(["klayout", "-zz", "-r", str(root / "tests" / "cases" / "generator_edges.rb")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    for expected in ["gap 0.72: accepted", "gap 0.715: refused (RuntimeError)",
                     "width 12.0: accepted", "width 12.01: refused (ArgumentError)",
                     "track 8: refused (ArgumentError)", "sites 25: 12.0",
                     "track 3: 2.52 mirror 5.04", "track 7: 0.84 mirror 6.72",
                     "clear Metal2 1.0 to 1.2: true", "clear Metal2 0.4 to 0.6: false",
                     "clear Metal2 0.5 to 1.0: true", "clear Metal2 0.495 to 1.0: false",
                     "clear Via1 3.0 to 3.28: true", "clear Via1 3.0 to 3.285: false",
                     "clear Metal5 0.6 to 1.0: true", "clear Metal5 0.595 to 1.0: false",
                     "clear TopMetal1 1.5 to 2.0: false", "clear Metal1: refused (ArgumentError)",
                     "implant 0.47 to 11.53: true", "implant 0.465 to 11.53: false",
                     "implant 0.47 to 11.535: false",
                     "nmos bands: [[0.4, 1.43], [6.13, 7.16]]",
                     "grid 17: 7.14", "grid 18: refused (ArgumentError)"]:
        assert expected in lines
