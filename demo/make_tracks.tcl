# ---------------------------------------------------------------------------
# make_tracks.tcl: platform tracks with Metal1 and Metal3 on 0.42 um
# ---------------------------------------------------------------------------

source $::env(PLATFORM_DIR)/make_tracks.tcl

# --- template grid ----------------------------------------------------------

# Destroy the platform's grids first, because make_tracks adds its pattern to
# an existing grid instead of replacing it
set block [ord::get_db_block]
set tech  [ord::get_db_tech]

foreach layer {Metal1 Metal3} {
    set grid [$block findTrackGrid [$tech findLayer $layer]]
    if {$grid ne "NULL" && $grid ne ""} {
        odb::dbTrackGrid_destroy $grid
    }
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
