# ------------------------------------------------------------------------
# limits_without_corner.toml    limits file with rows and no corner
# ------------------------------------------------------------------------

kind = "analog"

[[spec]]
name   = "dc_gain"
figure = "coef.a0_db"
min    = 50
