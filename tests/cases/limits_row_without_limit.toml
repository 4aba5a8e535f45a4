# ------------------------------------------------------------------------
# limits_row_without_limit.toml    limits file with a row of no bound
# ------------------------------------------------------------------------

kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name   = "dc_gain"
figure = "coef.a0_db"
unit   = "dB"
