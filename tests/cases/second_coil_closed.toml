# ---------------------------------------------------------------------------
# second_coil_closed.toml  valid coil, then one with no opening
# ---------------------------------------------------------------------------

[[coil]]
name    = "coil_good"
n       = 4
dout_um = 221
w_um    = 11
s_um    = 2

[[coil]]
name    = "coil_closed"
n       = 8
dout_um = 150
w_um    = 11
s_um    = 2
