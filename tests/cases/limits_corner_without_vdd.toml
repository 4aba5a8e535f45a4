# ------------------------------------------------------------------------
# limits_corner_without_vdd.toml    limits file with a corner lacking vdd
# ------------------------------------------------------------------------

kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
temp    = 27

[[spec]]
name   = "dc_gain"
figure = "coef.a0_db"
min    = 50
