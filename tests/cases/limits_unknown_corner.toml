# ------------------------------------------------------------------------
# limits_unknown_corner.toml    limits file with a row on a missing corner
# ------------------------------------------------------------------------

kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name    = "pole_match"
figure  = "pole.error"
min     = -0.001
max     = 0.001
corners = ["tt_warm"]
