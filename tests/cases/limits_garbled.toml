# ------------------------------------------------------------------------
# limits_garbled.toml    limits file with an unclosed table header
# ------------------------------------------------------------------------

kind = "analog"

[[corner]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
