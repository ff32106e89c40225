# ---------------------------------------------------------------------------
# Makefile: Perivolt layouts, extraction, views and sign-off
# ---------------------------------------------------------------------------

include layout/template.mk

BLOCKS     := esd_dn_sq esd_dn_lin
ROW_CELLS  := term_d100 bias_ref rx_cml
CELLS      := $(BLOCKS) $(ROW_CELLS)
SITE       := $(TEMPLATE_SITE_NAME)
CONFIG     := signoff/perivolt.toml
PDK_ROOT   ?= /opt/pdk
KIT        := $(PDK_ROOT)/ihp-sg13g2/libs.tech
KIT_RULES  := $(KIT)/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
KIT_LEF    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
PYTHON     ?= python3
KLAYOUT    ?= klayout
MAGIC      ?= magic

export PDK_ROOT
export KLAYOUT_PATH := $(KIT)/klayout

GDS        := $(CELLS:%=build/gds/%.gds)
LEF        := $(CELLS:%=build/lef/%.lef)
EXTRACTED  := $(CELLS:%=build/extracted/%.spice)
HELPERS    := $(wildcard layout/*.rb) layout/template.mk $(KIT_RULES) $(KIT_LEF)

.PHONY: all gds extract lef views reports test pytest power signoff pending clean

all: gds extract lef lib demo reports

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

reports: reports/leakage.rst reports/power.rst

reports/leakage.rst: $(EXTRACTED) perivolt/leakage.py perivolt/card.py perivolt/spice.py
	$(PYTHON) -m perivolt.leakage --out $@

# Timer power against the supply, on the committed Liberty views
POWER_CODE := perivolt/power.py perivolt/liberty.py perivolt/spice.py

reports/power.rst: build/power/power.rst
	cp $< $@

# --- checks -----------------------------------------------------------------

test: pytest power signoff

pytest: gds lef extract demo
	$(PYTHON) -m pytest -q tests

power: build/extracted/rx_cml.spice build/extracted/bias_ref.spice $(POWER_CODE)
	$(PYTHON) -m perivolt.power --netlist build/extracted/rx_cml.spice --bias build/extracted/bias_ref.spice \
	  --lib 'lib/perivolt_{corner}.lib' --jobs 4 --out build/power/power.rst

build/power/power.rst: power

signoff: gds lef lib demo
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# --- Liberty ----------------------------------------------------------------

# The fixture, legal inputs and levels come from the configuration's
# [[cell]] entry, the same that signoff simulates with. The other row
# cells have no logic, and each is held by the fixture of its own entry
LIB_CONFIG ?= $(CONFIG)
LIB_JOBS   ?= 8
LIBERTY    := build/lib/perivolt_tt.lib build/lib/perivolt_ss.lib
LIB_MODEL  := build/verilog/rx_cml.v
LIB_CODE   := perivolt/liberty.py perivolt/waveform.py perivolt/spice.py
LIB_PLAIN  := $(filter-out rx_cml,$(ROW_CELLS))
LIB_VIEWS  := $(foreach cell,$(LIB_PLAIN),build/extracted/$(cell).spice build/gds/$(cell).gds cells/$(cell)/$(cell).spice)

.PHONY: lib verilog lib-views

lib: $(LIBERTY) $(LIB_MODEL)

verilog: $(LIB_MODEL)

build/lib/perivolt_%.lib: build/extracted/rx_cml.spice build/extracted/bias_ref.spice build/gds/rx_cml.gds \
                         $(LIB_VIEWS) $(LIB_CODE) $(LIB_CONFIG)
	$(PYTHON) -m perivolt.liberty --config $(LIB_CONFIG) --corner $* --jobs $(LIB_JOBS) \
	  --netlist build/extracted/rx_cml.spice --bias build/extracted/bias_ref.spice \
	  --layout build/gds/rx_cml.gds --extracted 'build/extracted/{cell}.spice' \
	  --layouts 'build/gds/{cell}.gds' --out $@

# The legal pair comes from the configuration, the port order from the schematic
$(LIB_MODEL): build/lib/perivolt_tt.lib $(LIB_CONFIG) cells/rx_cml/rx_cml.spice perivolt/verilog.py perivolt/liberty.py
	$(PYTHON) -m perivolt.verilog --lib $< --config $(LIB_CONFIG) --schematic cells/rx_cml/rx_cml.spice \
	  --cell rx_cml --out $@

# Copy the rebuilt Liberty and Verilog over the committed ones
views: lib-views

lib-views: $(LIBERTY) $(LIB_MODEL)
	@mkdir -p lib
	cp $(LIBERTY) lib/
	cp $(LIB_MODEL) cells/rx_cml/rx_cml.v
