# Antenna areas of LEF macros as OpenROAD reads them

import sys

from openroad import Tech

# Read the technology LEF, then each cell LEF
tech = Tech()
for path in sys.argv[1:]:
    tech.readLef(path)

# Print each pin's largest gate area and its diffusion area
for library in tech.getDB().getLibs():
    for master in library.getMasters():
        for mterm in master.getMTerms():
            gate = 0.0
            if mterm.hasDefaultAntennaModel():
                gate = max((area for area, _ in mterm.getDefaultAntennaModel().getGateArea()), default=0.0)
            diffusion = sum(area for area, _ in mterm.getDiffArea())
            print(f"pin {master.getName()} {mterm.getName()} {mterm.getIoType()} {gate:.6f} {diffusion:.6f}")
print("lef areas done")
