# ------------------------------------------------------------------------
# design_garbled.yaml    design file with an unclosed flow mapping
# ------------------------------------------------------------------------

ota:
  devices:
    tail: {model: pfet_01v8, w: 5.0, l: 0.5, nf: 24
