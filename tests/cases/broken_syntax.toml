# ---------------------------------------------------------------------------
# broken_syntax.toml  number with a stray letter, not TOML
# ---------------------------------------------------------------------------

[[coil]]
name    = "coil_broken"
n       = 4
dout_um = 22l
w_um    = 11
s_um    = 2
