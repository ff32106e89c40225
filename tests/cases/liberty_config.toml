# ---------------------------------------------------------------------------
# liberty_config.toml: rx_cml entry for the characteriser tests
# ---------------------------------------------------------------------------

include = "signoff/perivolt.limits.toml"

[library]
cells = ["rx_cml"]

[[cell]]
name    = "rx_cml"
legal   = "A ^ A_N"
bias    = {VBN = "open"}
levels  = {A = [0.75, 1.05], A_N = [0.75, 1.05], Y = ["vdd - 0.25", "vdd - 0.1"], Y_N = ["vdd - 0.25", "vdd - 0.1"]}
fixture = """
Xbias VBN IOUT VDDB 0 bias_ref
Vbias VDDB 0 {vdd}
Viout IOUT 0 0.53
"""

[[corner]]
name = "tt"
lib  = ["build/lib/perivolt_tt.lib"]
