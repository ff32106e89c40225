# ---------------------------------------------------------------------------
# Makefile: Perivolt layouts, extraction, views and sign-off
# ---------------------------------------------------------------------------

CELLS      := esd_dn_sq esd_dn_lin
CONFIG     := signoff/perivolt.toml
PDK_ROOT   ?= /opt/pdk
KIT        := $(PDK_ROOT)/ihp-sg13g2/libs.tech
PYTHON     ?= python3
KLAYOUT    ?= klayout
MAGIC      ?= magic

export PDK_ROOT
export KLAYOUT_PATH := $(KIT)/klayout

GDS        := $(CELLS:%=build/gds/%.gds)
LEF        := $(CELLS:%=build/lef/%.lef)
EXTRACTED  := $(CELLS:%=build/extracted/%.spice)
HELPERS    := $(wildcard layout/*.rb)

.PHONY: all gds extract lef views reports test pytest signoff pending clean

all: gds extract lef reports

# --- layout -----------------------------------------------------------------

gds: $(GDS)

.SECONDEXPANSION:

build/gds/%.gds: cells/$$*/$$*.rb $(HELPERS)
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r $< -rd output=$@

# --- extraction -------------------------------------------------------------

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice $(CONFIG)
	signoff extract $(CONFIG) $*

# --- views ------------------------------------------------------------------

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds layout/write_lef.tcl
	@mkdir -p $(@D)
	CELL=$* GDS=$< LEF=$@ PORTS="PAD:signal VSS:ground" \
	  $(MAGIC) -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc layout/write_lef.tcl > $@.log 2>&1

# Copy rebuilt abstracts over the committed ones
views: $(LEF)
	cp $(LEF) lef/

# --- reports ----------------------------------------------------------------

reports: reports/leakage.rst

reports/leakage.rst: $(EXTRACTED) perivolt/leakage.py perivolt/card.py perivolt/spice.py
	$(PYTHON) -m perivolt.leakage --out $@

# --- checks -----------------------------------------------------------------

test: pytest signoff

pytest: gds lef extract
	$(PYTHON) -m pytest -q tests

signoff: gds lef
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
