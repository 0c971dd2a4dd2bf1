# ---------------------------------------------------------------------------
# garbled_number.toml  outer diameter written as text
# ---------------------------------------------------------------------------

[[coil]]
name    = "coil_garbled"
n       = 4
dout_um = "221x"
w_um    = 11
s_um    = 2
