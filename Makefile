# ------------------------------------------------------------------------
# Makefile    build steps of the filter hpf1
# ------------------------------------------------------------------------

PYTHON ?= python3
APUZEL  = $(PYTHON) -m apuzel.cli
DESIGN  = design/hpf1.yaml
HAND    = design/hpf1_hand.yaml

# The filter has a schematic but no layout yet
SCHEMATIC_CELLS = hpf1_ota hpf1
LAYOUT_CELLS    = hpf1_ota

SCHEMATIC_SOURCES = $(wildcard apuzel/schematic/*.py) apuzel/ota.py apuzel/filter.py apuzel/kit.py apuzel/design.py
LAYOUT_SOURCES    = $(wildcard apuzel/layout/*.py) apuzel/ota.py apuzel/kit.py apuzel/design.py

SPICE = $(SCHEMATIC_CELLS:%=build/spice/%.spice)
GDS   = $(LAYOUT_CELLS:%=build/gds/%.gds)

TABLES = build/gmid/index.json
GMID_SOURCES = $(wildcard apuzel/gmid/*.py) apuzel/kit.py

.PHONY: all views tables tables-summary tables-speed predict hand check-prediction schematics \
        layout mixed sim-mixed signoff check-rings test clean

all: signoff

views: schematics layout

# ---------------------------------------------------------------- tables
# One ngspice run a corner and temperature, as many at once as there are cores
tables: $(TABLES)

$(TABLES): $(GMID_SOURCES)
	$(APUZEL) tables

tables-summary: $(TABLES)
	$(APUZEL) tables-summary

tables-speed:
	$(APUZEL) tables-speed

# ---------------------------------------------------------------- sizing
predict: $(TABLES)
	$(APUZEL) predict

# The hand design is committed, so this rewrites it from the design file and the tables
hand: $(TABLES)
	$(APUZEL) size --method hand --out $(HAND)

check-prediction: $(TABLES)
	$(PYTHON) -m apuzel.checks.prediction $(DESIGN) $(HAND)

# ---------------------------------------------------------------- schematics
schematics: $(SPICE)

$(SPICE) &: $(DESIGN) $(SCHEMATIC_SOURCES)
	$(APUZEL) schematics

# ---------------------------------------------------------------- layout
layout: $(GDS)

$(GDS) &: $(DESIGN) $(LAYOUT_SOURCES)
	$(APUZEL) layout

# ---------------------------------------------------------------- mixed view
# The filter's schematic netlist with the extracted OTA in place of its own.
# A step run on it takes about 15 minutes a corner, so CI does not make it.
MIXED         = build/mixed/hpf1.spice
MIXED_BENCHES = step
MIXED_CORNERS = ss_hot_rc_high

mixed: $(MIXED)

$(MIXED): build/spice/hpf1.spice build/gds/hpf1_ota.gds
	signoff extract signoff/hpf1.toml hpf1_ota
	$(APUZEL) mixed --out $@

sim-mixed: $(MIXED)
	signoff sim signoff/hpf1.toml $(MIXED_BENCHES) --corner $(MIXED_CORNERS) -D filter=$(MIXED) \
	    --out build/mixed/signoff

# ---------------------------------------------------------------- checks
check-rings: build/gds/hpf1_ota.gds
	$(PYTHON) -m apuzel.checks.guard_ring build/gds/hpf1_ota.gds --cell hpf1_ota

signoff: views
	signoff run signoff/hpf1.toml

test: $(TABLES)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build/spice build/gds build/signoff build/extracted build/mixed
