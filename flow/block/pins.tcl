# Block pins

place_pins -hor_layers Metal3 -ver_layers Metal2
