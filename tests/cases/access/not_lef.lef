This is not a LEF file.
