# ---------------------------------------------------------------------------
# test_layout.py: drawn ESD blocks and generator limits
# ---------------------------------------------------------------------------

import os
import subprocess

import klayout.db as db
import pytest

RECOG_DIODE = (99, 31)
ACTIV       = (1, 0)
CONT        = (6, 0)
METAL3_PIN  = (30, 2)
METAL3_TEXT = (30, 25)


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
                     "clear 1.0 to 1.2: true", "clear 0.4 to 0.6: false",
                     "nmos bands: [[0.4, 1.43], [6.13, 7.16]]",
                     "grid 17: 7.14", "grid 18: refused (ArgumentError)"]:
        assert expected in lines
