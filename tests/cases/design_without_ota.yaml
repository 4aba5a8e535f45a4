# ------------------------------------------------------------------------
# design_without_ota.yaml    design file that holds no ota section
# ------------------------------------------------------------------------

origin: hand

filter:
  cs_pf: 4.0
