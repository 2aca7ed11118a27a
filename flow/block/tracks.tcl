# Routing tracks

if {$tracks eq "template"} {
    # Put Metal1 to Metal5 on the template's grid
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
    }
} else {
    # Take Metal1 to Metal5 from the technology LEF, its pitch and offset in both directions
    set tech [ord::get_db_tech]
    set dbu [$tech getDbUnitsPerMicron]
    foreach name {Metal1 Metal2 Metal3 Metal4 Metal5} {
        set layer [$tech findLayer $name]
        set pitch [expr {double([$layer getPitch]) / $dbu}]
        set offset [expr {double([$layer getOffset]) / $dbu}]
        make_tracks $name -x_offset $offset -x_pitch $pitch -y_offset $offset -y_pitch $pitch
    }
}

# Give the top metals the kit's pitches
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
