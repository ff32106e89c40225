# ---------------------------------------------------------------------------
# liberty_rows.toml: row cells without logic for the characteriser tests
# ---------------------------------------------------------------------------

include = "signoff/perivolt.limits.toml"

[library]
cells     = ["esd_dn_sq", "term_d100", "bias_ref", "liberty_load", "rx_cml"]
schematic = "cells/{cell}/{cell}.spice"

[[cell]]
name   = "esd_dn_sq"
row    = false
bench  = "esd_dn_sq_dc"
reason = "a protection diode has no logic"

[[cell]]
name    = "term_d100"
bench   = "term_d100_dc"
reason  = "a resistive termination has no logic"
fixture = """
Vvt  VT  0 0.9
Vinp INP 0 0.9
Vinn INN 0 0.9
Vvbn VBN 0 0.53
"""

[[cell]]
name    = "bias_ref"
bench   = "bias_ref_dc"
reason  = "a current reference has no logic"
fixture = "Viout IOUT 0 0.53"

[[cell]]
name      = "liberty_load"
schematic = "tests/cases/liberty_load.spice"
bench     = "liberty_load_dc"
reason    = "capacitors and resistors have no logic"
fixture   = """
Va A 0 0.6
Vb B 0 0.3
"""

[[corner]]
name = "tt"
lib  = ["build/lib/perivolt_tt.lib"]
