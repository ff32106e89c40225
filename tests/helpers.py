# ---------------------------------------------------------------------------
# helpers.py: shared helpers of the Perivolt tests
# ---------------------------------------------------------------------------

import os
import subprocess


# A copy of a case file with each old text, found exactly once, replaced
def variant(cases, tmp_path, name, *pairs):
    text = (cases / name).read_text()
    for old, new in pairs:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


# A Ruby case script in batch KLayout, with the kit's PCells on its path
def klayout(root, script, tmp_path=None, pdk_root=None, **values):
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    if tmp_path is not None:
        environment["TMPDIR"] = str(tmp_path)
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    command = ["klayout", "-zz"]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    command += ["-r", str(root / "tests" / "cases" / script)]
    return subprocess.run(command, capture_output=True, text=True, env=environment)
