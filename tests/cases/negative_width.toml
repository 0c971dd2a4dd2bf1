# ---------------------------------------------------------------------------
# negative_width.toml  negative trace width
# ---------------------------------------------------------------------------

[[coil]]
name    = "coil_negative"
n       = 4
dout_um = 221
w_um    = -11
s_um    = 2
