# ---------------------------------------------------------------------------
# Makefile: Perivolt layouts, extraction, views and sign-off
# ---------------------------------------------------------------------------

BLOCKS     := esd_dn_sq esd_dn_lin
ROW_CELLS  := term_d100 bias_ref
CELLS      := $(BLOCKS) $(ROW_CELLS)
SITE       := PerivoltSlot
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

all: gds extract lef demo reports

# --- layout -----------------------------------------------------------------

gds: $(GDS)

.SECONDEXPANSION:

# Give each run its own temporary folder, because the kit's PCell library
# writes and deletes files of fixed names there, and parallel runs collide
build/gds/%.gds: cells/$$*/$$*.rb $(HELPERS)
	@mkdir -p $(@D)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -r $< -rd output=$@; \
	  status=$$?; rm -rf $$scratch; exit $$status

# --- extraction -------------------------------------------------------------

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice $(CONFIG)
	signoff extract $(CONFIG) $*

# --- demonstrator -----------------------------------------------------------

include demo/demo.mk

# --- views ------------------------------------------------------------------

lef: $(LEF)

# Ports and their uses come from each schematic's PININFO line
build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.spice layout/write_lef.tcl
	@mkdir -p $(@D)
	CELL=$* GDS=$< LEF=$@ SCHEMATIC=cells/$*/$*.spice SITE=$(if $(filter $*,$(ROW_CELLS)),$(SITE)) \
	  $(MAGIC) -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc layout/write_lef.tcl > $@.log 2>&1 \
	  || { cat $@.log; rm -f $@; exit 1; }

# Copy rebuilt abstracts over the committed ones
views: $(LEF) $(DEMO_VIEW)
	cp $(LEF) $(DEMO_VIEW) lef/

# --- reports ----------------------------------------------------------------

reports: reports/leakage.rst

reports/leakage.rst: $(EXTRACTED) perivolt/leakage.py perivolt/card.py perivolt/spice.py
	$(PYTHON) -m perivolt.leakage --out $@

# --- checks -----------------------------------------------------------------

test: pytest signoff

pytest: gds lef extract demo
	$(PYTHON) -m pytest -q tests

signoff: gds lef demo
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
