# Filler cells in every gap left in the rows

filler_placement {gimux_fill_4 gimux_fill_2 gimux_fill_1}
check_placement -verbose
