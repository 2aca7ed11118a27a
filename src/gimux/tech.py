"""SG13G2 layers and rules"""

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "SalBlock": (28, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "prBoundary": (189, 4),
}

# design rules used by the generators, in um
RULES = {
    "Act.a": 0.15,    # Activ width
    "Act.b": 0.21,    # Activ space
    "Act.c": 0.23,    # Activ extension beyond the outer gate (drain or source)
    "Gat.a": 0.13,    # GatPoly width
    "Gat.b": 0.18,    # GatPoly space
    "Gat.c": 0.18,    # GatPoly end cap over Activ
    "Gat.d": 0.07,    # GatPoly space to Activ
    "Gat.e": 0.09,    # GatPoly area, um2
    "Cnt.a": 0.16,    # Cont width, exact
    "Cnt.b": 0.18,    # Cont space
    "Cnt.c": 0.07,    # Activ enclosure of Cont
    "Cnt.d": 0.07,    # GatPoly enclosure of Cont
    "Cnt.e": 0.14,    # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,    # Cont on Activ space to GatPoly
    "M1.a": 0.16,     # Metal1 width
    "M1.b": 0.18,     # Metal1 space
    "M1.c1": 0.05,    # Metal1 end cap enclosure of Cont
    "M1.d": 0.09,     # Metal1 area, um2
    "M1.e": 0.22,     # Metal1 space beside a line over 0.30 wide, parallel over 1 um
    "V1.a": 0.19,     # Via1 width, exact
    "V1.b": 0.22,     # Via1 space
    "V1.c": 0.01,     # Metal1 enclosure of Via1
    "V1.c1": 0.05,    # Metal1 end cap enclosure of Via1
    "M2.a": 0.20,     # Metal2 width
    "M2.b": 0.21,     # Metal2 space
    "M2.c": 0.005,    # Metal2 enclosure of Via1
    "M2.c1": 0.05,    # Metal2 end cap enclosure of Via1
    "M2.d": 0.144,    # Metal2 area, um2
    "V2.a": 0.19,     # Via2 width, exact
    "V2.b": 0.22,     # Via2 space
    "V2.c": 0.005,    # Metal2 enclosure of Via2
    "V2.c1": 0.05,    # Metal2 end cap enclosure of Via2
    "M3.a": 0.20,     # Metal3 width
    "M3.b": 0.21,     # Metal3 space
    "M3.c": 0.005,    # Metal3 enclosure of Via2
    "M3.c1": 0.05,    # Metal3 end cap enclosure of Via2
    "M3.d": 0.144,    # Metal3 area, um2
    "pSD.a": 0.31,    # pSD width
    "pSD.b": 0.31,    # pSD space or notch
    "pSD.c": 0.18,    # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,   # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,    # pSD space to N+Activ in PWell
    "pSD.d1": 0.03,   # pSD space to N+Activ in NWell
    "pSD.i": 0.30,    # pSD enclosure of PFET gate
    "pSD.j": 0.30,    # pSD space to NFET gate
    "NW.a": 0.62,     # NWell width
    "NW.c": 0.31,     # NWell enclosure of P+Activ
    "NW.d": 0.31,     # NWell space to N+Activ
    "NW.e": 0.24,     # NWell enclosure of NWell tie
    "NW.f": 0.24,     # NWell space to substrate tie
    "LU.d1": 6.0,     # substrate tie Activ beyond its nearest Cont, at most
    "Sal.a": 0.42,    # SalBlock width
    "Sal.b": 0.42,    # SalBlock space
    "Sal.c": 0.20,    # SalBlock extension over GatPoly
    "Sal.d": 0.20,    # SalBlock space to unrelated Activ or GatPoly
    "Sal.e": 0.20,    # SalBlock space to Cont
    "Rppd.a": 0.50,   # rppd width
    "Rppd.b": 0.18,   # pSD enclosure of rppd GatPoly
    "Rppd.c": 0.20,   # SalBlock space to the head contacts, exact
    "Rppd.d": 0.18,   # EXTBlock enclosure of rppd GatPoly
    "Rppd.e": 0.50,   # SalBlock length
    "EXTB.a": 0.31,   # EXTBlock width
    "EXTB.b": 0.31,   # EXTBlock space
    "EXTB.c": 0.31,   # EXTBlock space to pSD
}

GRID = 0.005
