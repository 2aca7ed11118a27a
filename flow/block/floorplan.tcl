# Floorplan of five rows of GimuxSite

# Keep the core origin on whole sites and whole Metal1 tracks, so the tracks
# made from the die origin fall on the template's grid in every row.
set site_width 0.48
set row_height 5.04
set row_count 5
set row_sites 40
set margin_x [expr {10 * $site_width}]
set margin_y $row_height

# Make the rows
set core_width [expr {$row_sites * $site_width}]
set core_height [expr {$row_count * $row_height}]
initialize_floorplan -site GimuxSite \
    -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
