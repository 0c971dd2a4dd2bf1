# ---------------------------------------------------------------------------
# metal_limited.toml  1.5 nH at w 11 um, Q under 10
# ---------------------------------------------------------------------------

[[coil]]
name    = "coil_narrow"
n       = 2.75
dout_um = 154
w_um    = 11
s_um    = 2
