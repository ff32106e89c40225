# ---------------------------------------------------------------------------
# test_template.py: template data file, site LEF and kit rule readers
# ---------------------------------------------------------------------------

import json
import os
from decimal import Decimal

import pytest
from helpers import klayout, variant

from perivolt import template

RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
PITCH      = "TEMPLATE_TRACK_PITCH      = 0.42"


@pytest.fixture
def layout(root):
    return root / "layout"


# --- data file --------------------------------------------------------------

def test_python_reads_the_template():
    data = template.read()
    assert data.text("TEMPLATE_SITE_NAME") == "PerivoltSlot"
    assert data.number("TEMPLATE_TRACK_PITCH") == Decimal("0.42")
    assert data.numbers("TEMPLATE_VSS_RAIL_Y") == (Decimal(0), Decimal("7.56"))
    assert data.integer("TEMPLATE_TRACKS_PER_SLOT") == 18
    assert data.words("TEMPLATE_WIDE_BAND_LAYERS") == ("Metal5",)


# Every value that the layout code read, typed as Ruby holds it
def test_ruby_reads_what_python_reads(root):
    run = klayout(root, "template_values.rb")
    assert run.returncode == 0, run.stderr
    data = template.read()
    seen = set()
    for line in run.stdout.splitlines():
        key, kind, *words = line.split()
        seen.add(key)
        if kind == "number":
            assert [Decimal(words[0])] == [data.number(key)], key
        elif kind == "numbers":
            assert tuple(Decimal(word) for word in words) == data.numbers(key), key
        elif kind == "integer":
            assert int(words[0]) == data.integer(key), key
        elif kind == "words":
            assert tuple(words) == data.words(key), key
        else:
            assert " ".join(words) == data.text(key), key
    assert seen == set(data.values)


BROKEN = [
    ("garbled, no equals sign",   "number",  [(PITCH, "TEMPLATE_TRACK_PITCH      0.42")]),
    ("garbled, immediate",        "number",  [(PITCH, "TEMPLATE_TRACK_PITCH      := 0.42")]),
    ("garbled, trailing comment", "number",  [(PITCH, PITCH + " # pitch")]),
    ("garbled, empty value",      "number",  [(PITCH, "TEMPLATE_TRACK_PITCH      =")]),
    ("garbled, recipe tab",       "number",  [(PITCH, "\t" + PITCH)]),
    ("garbled, reference",        "number",  [(PITCH, "TEMPLATE_TRACK_PITCH      = $(PITCH)")]),
    ("duplicated key",            "number",  [(PITCH, PITCH + "\n" + PITCH)]),
    ("missing key",               "number",  [(PITCH + "\n", "")]),
    ("unit on a number",          "number",  [(PITCH, PITCH + "um")]),
    ("hexadecimal",               "number",  [(PITCH, "TEMPLATE_TRACK_PITCH      = 0x2A")]),
    ("digit separator",           "number",  [(PITCH, "TEMPLATE_TRACK_PITCH      = 4_2")]),
    ("not a number",              "number",  [(PITCH, "TEMPLATE_TRACK_PITCH      = nan")]),
    ("two numbers for one",       "number",  [(PITCH, PITCH + " 0.48")]),
]


@pytest.mark.parametrize("label, kind, pairs", BROKEN, ids=[case[0] for case in BROKEN])
def test_python_refuses_a_broken_file(layout, tmp_path, label, kind, pairs):
    path = variant(layout, tmp_path, "template.mk", *pairs)
    with pytest.raises(template.TemplateError):
        getattr(template.read(path), kind)("TEMPLATE_TRACK_PITCH")


@pytest.mark.parametrize("label, kind, pairs", BROKEN, ids=[case[0] for case in BROKEN])
def test_ruby_refuses_a_broken_file(root, layout, tmp_path, label, kind, pairs):
    path = variant(layout, tmp_path, "template.mk", *pairs)
    run = klayout(root, "template_read.rb", path=path, key="TEMPLATE_TRACK_PITCH", kind=kind)
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("TEMPLATE_TRACK_PITCH: refused ("), run.stdout


@pytest.mark.parametrize("key, kind, old, new", [
    ("TEMPLATE_TRACKS_PER_SLOT", "integer", "= 18", "= 18.0"),
    ("TEMPLATE_VSS_RAIL_Y",      "numbers", "= 0.0 7.56", "= 0.0 top"),
])
def test_both_refuse_a_value_of_the_wrong_kind(root, layout, tmp_path, key, kind, old, new):
    path = variant(layout, tmp_path, "template.mk", (old, new))
    with pytest.raises(template.TemplateError):
        getattr(template.read(path), kind)(key)
    run = klayout(root, "template_read.rb", path=path, key=key, kind=kind)
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith(f"{key}: refused ("), run.stdout


def test_both_refuse_a_missing_file(root, tmp_path):
    with pytest.raises(template.TemplateError):
        template.read(tmp_path / "absent.mk")
    run = klayout(root, "template_read.rb", path=tmp_path / "absent.mk", key="TEMPLATE_TRACK_PITCH", kind="number")
    assert run.returncode == 0, run.stderr
    assert "refused (" in run.stdout and "no such template file" in run.stdout


def test_both_read_an_unchanged_copy(root, layout, tmp_path):
    path = variant(layout, tmp_path, "template.mk", (PITCH, PITCH))
    assert template.read(path).number("TEMPLATE_TRACK_PITCH") == Decimal("0.42")
    run = klayout(root, "template_read.rb", path=path, key="TEMPLATE_TRACK_PITCH", kind="number")
    assert run.stdout.strip() == "TEMPLATE_TRACK_PITCH: 0.42"


# --- site LEF ---------------------------------------------------------------

def test_committed_site_lef_matches_the_template():
    site = template.read_site()
    assert template.site_differences(site, template.read()) == []
    assert (site.name, site.width, site.height) == ("PerivoltSlot", Decimal("0.48"), Decimal("7.56"))


def test_site_lef_with_other_values_differs(root, tmp_path):
    path = variant(root / "lef", tmp_path, "perivolt_site.lef",
                   ("SIZE 0.48 BY 7.56", "SIZE 0.48 BY 7.98"), ("SYMMETRY X Y", "SYMMETRY Y"))
    found = template.site_differences(template.read_site(path), template.read())
    assert found == ["site symmetry ['Y'] in the LEF, ['X', 'Y'] in the template",
                     "site height 7.98 in the LEF, 7.56 in the template"]


@pytest.mark.parametrize("pairs", [
    [("SIZE 0.48 BY 7.56", "SIZE 0.48 7.56")],
    [("SIZE 0.48 BY 7.56", "SIZE 0.48um BY 7.56")],
    [("SIZE 0.48 BY 7.56 ;", "")],
    [("CLASS CORE ;", "CLASS CORE ;\n  CLASS PAD ;")],
    [("SYMMETRY X Y", "SYMMETRY X Z")],
    [("END PerivoltSlot", "END OtherSite")],
    [("END LIBRARY", "")],
    [("  CLASS CORE ;", "  CLASS CORE ;\n  ROWPATTERN a N ;")],
    [("SIZE 0.48 BY 7.56 ;", "SIZE 0.48 BY 7.56")],
], ids=["no BY", "unit", "no SIZE", "CLASS twice", "bad symmetry", "END other", "no END LIBRARY",
        "unknown statement", "truncated"])
def test_garbled_site_lef_is_refused(root, tmp_path, pairs):
    path = variant(root / "lef", tmp_path, "perivolt_site.lef", *pairs)
    with pytest.raises(template.TemplateError):
        template.read_site(path)


def test_missing_site_lef_is_refused(tmp_path):
    with pytest.raises(template.TemplateError):
        template.read_site(tmp_path / "absent.lef")


# --- kit rules --------------------------------------------------------------

def kit_table(tmp_path, change=None, text=None):
    with open(os.path.join(os.environ["PDK_ROOT"], RULE_TABLE)) as stream:
        table = json.load(stream)
    if change:
        table["drc_rules"].update(change)
    path = tmp_path / RULE_TABLE
    path.parent.mkdir(parents=True)
    path.write_text(text if text is not None else json.dumps(table))
    return tmp_path


# Lines NAME VALUE, and LABEL: OUTCOME for each expected refusal
def kit_values(run):
    assert run.returncode == 0, run.stderr
    return dict(line.split(": " if ": " in line else " ", 1) for line in run.stdout.splitlines())


def test_kit_rules_come_from_the_kit_table(root):
    with open(os.path.join(os.environ["PDK_ROOT"], RULE_TABLE)) as stream:
        rules = json.load(stream)["drc_rules"]
    values = kit_values(klayout(root, "kit_rules.rb"))
    for name in ("grid", "Act_b", "Cnt_a", "V1_a", "Vn_a"):
        assert float(values[name]) == rules[name]
    assert float(values["ACTIV_SPACE"]) == max(rules["Act_b"], round(rules["pSD_d"] + rules["pSD_c1"], 3))
    assert float(values["VIA_ENDCAP"]) == max(rules["V1_c1"], rules["Vn_c1"])
    assert values["rule Act.b"] == "refused (ArgumentError)"
    assert values["rule nokit_a"] == "refused (ArgumentError)"


# Each constant that takes the greater of two rules, with either one greater
@pytest.mark.parametrize("change, name, expected", [
    ({"Act_b": 0.25},  "ACTIV_SPACE", "0.25"),
    ({"pSD_d": 0.22},  "ACTIV_SPACE", "0.25"),
    ({"V1_c1": 0.06},  "VIA_ENDCAP",  "0.06"),
    ({"Vn_c1": 0.07},  "VIA_ENDCAP",  "0.07"),
])
def test_kit_takes_the_greater_rule(root, tmp_path, change, name, expected):
    values = kit_values(klayout(root, "kit_rules.rb", pdk_root=kit_table(tmp_path, change)))
    assert values[name] == expected


@pytest.mark.parametrize("change, text, message", [
    (None, None, "no such file"),
    (None, '{"drc_rules": {"Act_b": 0.21,', "unreadable rule table"),
    (None, '{"rules": {}}', "no drc_rules table"),
    ({"Cnt_a": "0.16"}, None, "rule Cnt_a is \"0.16\", not a number"),
    ({"Vn_a": None}, None, "rule Vn_a is nil, not a number"),
], ids=["missing", "garbled", "no table", "text value", "null value"])
def test_kit_refuses_a_broken_table(root, tmp_path, change, text, message):
    pdk_root = tmp_path if (change, text) == (None, None) else kit_table(tmp_path, change, text)
    run = klayout(root, "kit_rules.rb", pdk_root=pdk_root)
    assert run.returncode != 0
    assert message in run.stdout + run.stderr


def test_kit_refuses_without_pdk_root(root):
    run = klayout(root, "kit_rules.rb", pdk_root="")
    assert run.returncode != 0
    assert "PDK_ROOT is not set" in run.stdout + run.stderr


# --- tap gaps ---------------------------------------------------------------

def test_vdd_tap_gaps_leave_out_activ_and_contacts(root):
    run = klayout(root, "tap_gaps.rb")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert "rail 0.0: activ 0.000-4.800 contacts 10" in lines
    assert "rail 3.78: activ 0.000-0.600 1.100-2.000 3.000-4.800 contacts 5" in lines
    assert "rail 7.56: activ 0.000-4.800 contacts 10" in lines


@pytest.mark.parametrize("line", [
    "gap 4.0 to 4.5: accepted",
    "gap 4.0 to 4.65: accepted",
    "gap 4.0 to 4.66: refused (ArgumentError)",
    "gap 4.5 to 4.9: refused (ArgumentError)",
    "gap 3.0 to 3.0: refused (ArgumentError)",
    "piece 0.00 to 0.30: refused (ArgumentError)",
    "piece 0.00 to 0.40: accepted",
], ids=["inside", "Act.a sliver left", "under Act.a", "past the side", "no width", "piece without contact",
        "piece with contact"])
def test_vdd_tap_gap_limits(root, line):
    run = klayout(root, "tap_gaps.rb")
    assert line in run.stdout.splitlines()
