# ---------------------------------------------------------------------------
# coil_table_iv.toml  4-turn spiral of the paper's Table IV
# ---------------------------------------------------------------------------

[[coil]]
name    = "coil_table_iv"
n       = 4
dout_um = 221
w_um    = 11
s_um    = 2
note    = "Class-E/F design routine paper, Table IV, L2"
