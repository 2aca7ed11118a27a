# End caps

# Every cell ties its own wells, so the tap cell is needed only at the row ends.
place_endcaps -left_edge gimux_tap -right_edge gimux_tap
