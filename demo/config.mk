# ---------------------------------------------------------------------------
# config.mk: OpenROAD-flow-scripts design of the demonstrator block
# ---------------------------------------------------------------------------

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = perivolt_demo
export DESIGN_NICKNAME = perivolt_demo

# --- row cells --------------------------------------------------------------

PERIVOLT_HOME ?= $(abspath $(DESIGN_DIR)/..)
ROW_CELLS     ?= term_d100 bias_ref rx_cml
SITE_LEF      ?= $(PERIVOLT_HOME)/lef/perivolt_site.lef
ROW_LEF       ?= $(ROW_CELLS:%=$(PERIVOLT_HOME)/build/lef/%.lef)
ROW_GDS       ?= $(ROW_CELLS:%=$(PERIVOLT_HOME)/build/gds/%.gds)

include $(PERIVOLT_HOME)/layout/template.mk

export ADDITIONAL_LEFS  = $(SITE_LEF) $(ROW_LEF)
export ADDITIONAL_GDS   = $(ROW_GDS)
export ADDITIONAL_SITES = $(TEMPLATE_SITE_NAME)

# Hand the Tcl hooks the template numbers that they read
export TEMPLATE_SITE_NAME TEMPLATE_KIT_SITE TEMPLATE_SITE_WIDTH TEMPLATE_TRACK_LAYERS TEMPLATE_TRACK_PITCH

# --- sources ----------------------------------------------------------------

export VERILOG_FILES = $(DESIGN_DIR)/perivolt_demo.v $(DESIGN_DIR)/stubs.v
export SDC_FILE      = $(DESIGN_DIR)/perivolt_demo.sdc

# --- floorplan --------------------------------------------------------------

# Put the core's lower edge on a whole slot from the die's, since the
# floorplan snaps it there, and keep the core a whole number of slots high
export DIE_AREA  = 0 0 151.20 151.20
export CORE_AREA = 20.16 22.68 131.04 128.52

# Leave PDN_TCL to the platform, whose TopMetal1 stripes place_rows.tcl
# reads from the same script
export MAKE_TRACKS        = $(DESIGN_DIR)/make_tracks.tcl
export POST_FLOORPLAN_TCL = $(DESIGN_DIR)/place_rows.tcl

# --- place and route --------------------------------------------------------

export DONT_BUFFER_PORTS    = 1
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/analog_nets.tcl
