# ---------------------------------------------------------------------------
# unknown_key.toml  misspelt width key
# ---------------------------------------------------------------------------

[[coil]]
name    = "coil_unknown"
n       = 4
dout_um = 221
wdth_um = 11
s_um    = 2
