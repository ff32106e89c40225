# ---------------------------------------------------------------------------
# helpers.py: shared helpers of the Perivolt tests
# ---------------------------------------------------------------------------


# A copy of a case file with each old text, found exactly once, replaced
def variant(cases, tmp_path, name, *pairs):
    text = (cases / name).read_text()
    for old, new in pairs:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path
