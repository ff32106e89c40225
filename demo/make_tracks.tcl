# ---------------------------------------------------------------------------
# make_tracks.tcl: platform tracks with the template's y pitch
# ---------------------------------------------------------------------------

source $::env(PLATFORM_DIR)/make_tracks.tcl

# --- template grid ----------------------------------------------------------

# Destroy the platform's grids first, because make_tracks adds its pattern to
# an existing grid instead of replacing it
set block       [ord::get_db_block]
set tech        [ord::get_db_tech]
set site_width  $::env(TEMPLATE_SITE_WIDTH)
set track_pitch $::env(TEMPLATE_TRACK_PITCH)

foreach layer $::env(TEMPLATE_TRACK_LAYERS) {
    set grid [$block findTrackGrid [$tech findLayer $layer]]
    if {$grid ne "NULL" && $grid ne ""} {
        odb::dbTrackGrid_destroy $grid
    }
    make_tracks $layer -x_offset 0.0 -x_pitch $site_width -y_offset 0.0 -y_pitch $track_pitch
}
