# ---------------------------------------------------------------------------
# template.mk: numbers of the Perivolt double-height row template
# ---------------------------------------------------------------------------

# Keep each value on its own line, with no comment after it, because Make
# keeps the spaces before such a comment and the readers in template.rb
# and perivolt/template.py refuse the line. Lengths are in um.

# --- site and rows ----------------------------------------------------------

TEMPLATE_SITE_NAME        = PerivoltSlot
TEMPLATE_SITE_CLASS       = CORE
TEMPLATE_SITE_SYMMETRY    = X Y
TEMPLATE_SITE_WIDTH       = 0.48
TEMPLATE_CELL_HEIGHT      = 7.56
TEMPLATE_KIT_SITE         = CoreSite
TEMPLATE_KIT_ROW_HEIGHT   = 3.78

# --- rails and wells --------------------------------------------------------

TEMPLATE_RAIL_LAYER       = Metal1
TEMPLATE_RAIL_WIDTH       = 0.44
TEMPLATE_VSS_RAIL_Y       = 0.0 7.56
TEMPLATE_VDD_RAIL_Y       = 3.78

TEMPLATE_NWELL_BOTTOM     = 1.74
TEMPLATE_NWELL_TOP        = 5.82
TEMPLATE_NWELL_OVERHANG   = 0.24

# Copy the kit cells' tap pattern of one contact a site and implant
# 0.07 um past each side, which abuts them without CntB and Cnt.b faults
TEMPLATE_TAP_ACTIV_HALF   = 0.15
TEMPLATE_TAP_IMPLANT_HALF = 0.18
TEMPLATE_TAP_IMPLANT_PAST = 0.07
TEMPLATE_TAP_CONTACT_X    = 0.16

# --- tracks and pins --------------------------------------------------------

TEMPLATE_TRACK_LAYERS     = Metal1 Metal3
TEMPLATE_TRACK_PITCH      = 0.42
TEMPLATE_TRACKS_PER_SLOT  = 18

# Give VBN and the reserved track as y, because their track numbers
# count upwards from the centre line while P signal tracks count downwards
TEMPLATE_VBN_LAYER        = Metal3
TEMPLATE_VBN_WIDTH        = 0.20
TEMPLATE_VBN_Y            = 2.94
TEMPLATE_RESERVED_Y       = 4.62

TEMPLATE_SIGNAL_LAYER     = Metal3
TEMPLATE_SIGNAL_FIRST     = 3
TEMPLATE_SIGNAL_LAST      = 7
TEMPLATE_PIN_LAYER        = Metal2

# --- bands ------------------------------------------------------------------

TEMPLATE_NMOS_BAND_NEAR   = 0.40
TEMPLATE_NMOS_BAND_FAR    = 1.43

# Start NMOS gates here, because pSD.j keeps an NFET gate 0.30 um from
# the tap's pSD. Only source and drain Activ reach the band's near edge.
TEMPLATE_NMOS_GATE_NEAR   = 0.48

# Keep pSD and EXTBlock this far inside each side, because the pSD of
# sg13g2_decap_4 reaches 0.16 um past its left side and that of
# sg13g2_dfrbp_1 0.08 um past its right side, and pSD.b and EXTB.c
# need 0.31
TEMPLATE_IMPLANT_INSIDE   = 0.47

# Keep these layers clear of each rail centre line, so that the power
# grid's via stacks land on the rails, and keep TopVia1 and above out
TEMPLATE_RAIL_BAND_LAYERS = Via1 Via2 Via3 Via4 Metal2 Metal3 Metal4
TEMPLATE_RAIL_BAND_CLEAR  = 0.50
TEMPLATE_WIDE_BAND_LAYERS = Metal5
TEMPLATE_WIDE_BAND_CLEAR  = 0.60
TEMPLATE_BARRED_LAYERS    = TopVia1 TopMetal1 TopVia2 TopMetal2
