# ---------------------------------------------------------------------------
# test_rating.py: kit current densities and termination ratings
# ---------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest
from helpers import klayout, variant

ROOT     = Path(__file__).resolve().parent.parent
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYERS   = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
METAL2   = "  DCCURRENTDENSITY AVERAGE 2 ;\nEND Metal2"


@pytest.fixture
def kit_lef():
    return Path(os.environ["PDK_ROOT"]) / TECH_LEF


# Lines LAYER VALUE, and LAYER: refused (...) or read: refused (...)
def densities(run):
    assert run.returncode == 0, run.stderr
    found = {}
    for line in run.stdout.splitlines():
        name, rest = re.split(r":? ", line, maxsplit=1)
        found[name] = rest
    return found


# --- densities ----------------------------------------------------------------

# Read the LEF apart from the Ruby reader, by its layer blocks
def python_densities(path):
    text = re.sub(r"#.*", "", path.read_text())
    found = {}
    for name, body in re.findall(r"^LAYER (\S+)\s*$(.*?)^END \1\s*$", text, re.M | re.S):
        match = re.search(r"DCCURRENTDENSITY AVERAGE (\S+) ;", body)
        if match:
            found[name] = float(match.group(1))
    return found


def test_ruby_reads_the_kit_densities(root, kit_lef, tmp_path):
    found = densities(klayout(root, "rating_read.rb", tmp_path))
    expected = python_densities(kit_lef)
    assert {layer: float(found[layer]) for layer in LAYERS} == {layer: expected[layer] for layer in LAYERS}
    assert [float(found[layer]) for layer in ("Metal1", "Metal2", "Metal5", "Via1", "Via4")] == [1, 2, 2, 0.4, 0.4]


@pytest.mark.parametrize("old, new", [
    (METAL2, "  DCCURRENTDENSITY AVERAGE 2mA ;\nEND Metal2"),
    (METAL2, "  DCCURRENTDENSITY AVERAGE ;\nEND Metal2"),
    (METAL2, "  DCCURRENTDENSITY AVERAGE 2\nEND Metal2"),
    (METAL2, "  DCCURRENTDENSITY PEAK 2 ;\nEND Metal2"),
    (METAL2, "  DCCURRENTDENSITY AVERAGE 0 ;\nEND Metal2"),
    (METAL2, "  DCCURRENTDENSITY AVERAGE -2 ;\nEND Metal2"),
    (METAL2, "  DCCURRENTDENSITY AVERAGE 2 2 ;\nEND Metal2"),
    (METAL2, METAL2.replace("\n", "\n  DCCURRENTDENSITY AVERAGE 4 ;\n")),
    (METAL2, "  DCCURRENTDENSITY AVERAGE 2 ;\n"),
], ids=["unit", "no value", "no semicolon", "peak", "zero", "negative", "two values", "given twice", "no END"])
def test_garbled_density_is_refused(root, kit_lef, tmp_path, old, new):
    path = variant(kit_lef.parent, tmp_path, kit_lef.name, (old, new))
    found = densities(klayout(root, "rating_read.rb", tmp_path, lef=path))
    assert found["read"].startswith("refused ("), found


def test_missing_density_is_refused(root, kit_lef, tmp_path):
    path = variant(kit_lef.parent, tmp_path, kit_lef.name, (METAL2, "END Metal2"))
    found = densities(klayout(root, "rating_read.rb", tmp_path, lef=path))
    assert found["Metal2"].startswith("refused (") and "has no current density" in found["Metal2"]
    assert float(found["Metal3"]) == 2


def test_missing_layer_is_refused(root, kit_lef, tmp_path):
    path = variant(kit_lef.parent, tmp_path, kit_lef.name,
                   ("LAYER Metal4\n", "LAYER Metal4x\n"), ("END Metal4\n", "END Metal4x\n"))
    found = densities(klayout(root, "rating_read.rb", tmp_path, lef=path))
    assert found["Metal4"].startswith("refused (") and "no LAYER Metal4" in found["Metal4"]


def test_missing_lef_is_refused(root, tmp_path):
    found = densities(klayout(root, "rating_read.rb", tmp_path, lef=tmp_path / "absent.lef"))
    assert found["read"].startswith("refused (") and "no such LEF file" in found["read"]


def test_reader_refuses_without_pdk_root(root, tmp_path):
    found = densities(klayout(root, "rating_read.rb", tmp_path, pdk_root=""))
    assert found["read"].startswith("refused (") and "PDK_ROOT is not set" in found["read"]


# --- termination ----------------------------------------------------------------

# One build for every case, because each takes a few seconds
@pytest.fixture(scope="module")
def term_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("term_rating")
    run = klayout(ROOT, "term_rating.rb", folder, output=folder / "term_d100.gds")
    assert run.returncode == 0, run.stderr
    return run.stdout.splitlines()


# Rows name | layer | size | current | rating, in mA
def conductors(lines):
    rows = {}
    for line in lines:
        if line.startswith("conductor "):
            name, layer, size, current, rated = line[len("conductor "):].split(" | ")
            rows[(name, layer)] = (size, float(current), float(rated))
    return rows


def test_every_termination_conductor_is_within_its_rating(term_run):
    rows = conductors(term_run)
    assert len(rows) == 19
    assert all(rated >= current for _, current, rated in rows.values())
    assert rows[("input head", "Metal1")] == ("0.80 um", 0.762, 0.8)
    assert rows[("INP and INN bus", "Metal4")][1:] == (3.05, 3.4)
    assert rows[("VT joint", "Metal2 and Metal3")][1] == 3.05
    assert rows[("VT pin stretch", "Metal3")][1] == 0


@pytest.mark.parametrize("line", [
    "input bus 1.525: accepted",
    "input bus 1.515: refused (Perivolt::Rating::RatingError)",
    "VT head cuts 2: accepted",
    "VT head cuts 1: refused (Perivolt::Rating::RatingError)",
    "VT bus tied: accepted",
    "VT bus untied: refused (Perivolt::Rating::RatingError)",
])
def test_generator_refuses_a_conductor_under_its_rating(term_run, line):
    assert line in term_run
