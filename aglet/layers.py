"""The sky130A layers that the core draws on, and the GDS layers each one makes."""

# GDS layer numbers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON1 = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
HVTP = (78, 44)
NPC = (95, 20)
AREAID_SC = (81, 4)

# MAGIC TYPES
# Each type makes every GDS layer it stands for, over the same rectangle, except
# via1, whose cut is a centred 0.15 um square inside the 0.26 um Magic shape.
MAGIC = {
    "nwell": [NWELL],
    "ndiff": [DIFF],
    "pdiff": [DIFF],
    "psubdiff": [TAP],
    "nsubdiff": [TAP],
    "nmos": [DIFF, POLY],
    "pmos": [DIFF, POLY],
    "pmoshvt": [DIFF, POLY],
    "ndiffc": [DIFF, LICON1, LI1],
    "pdiffc": [DIFF, LICON1, LI1],
    "psubdiffcont": [TAP, LICON1, LI1],
    "nsubdiffcont": [TAP, LICON1, LI1],
    "poly": [POLY],
    "polycont": [POLY, LICON1, LI1],
    "locali": [LI1],
    "viali": [LI1, MCON, MET1],
    "metal1": [MET1],
    "via1": [MET1, VIA, MET2],
    "metal2": [MET2],
}

# Layers that exist only in GDS; the .mag writer leaves them out
GDS_ONLY = {
    "nsdm": [NSDM],
    "psdm": [PSDM],
    "hvtp": [HVTP],
    "npc": [NPC],
    "areaid.sc": [AREAID_SC],
}

LAYERS = {**MAGIC, **GDS_ONLY}

# Contact types and the exact size of one cut, in nm
CUT_SIZE = {
    "ndiffc": 170,
    "pdiffc": 170,
    "psubdiffcont": 170,
    "nsubdiffcont": 170,
    "polycont": 170,
    "viali": 170,
}
VIA1_SIZE = 260
VIA1_CUT = 150

# LABELS
# Layer a label is drawn on: (text layer, pin layer) in GDS
LABEL = {
    "locali": ((67, 5), (67, 16)),
    "metal1": ((68, 5), (68, 16)),
    "metal2": ((69, 5), (69, 16)),
    "nwell": ((64, 5), (64, 16)),
    "pwell": ((64, 59), (122, 16)),
    "poly": ((66, 5), (66, 16)),
}


def gds_layers(name):
    """The GDS layers that one layer name makes."""
    if name not in LAYERS:
        raise KeyError(f"unknown layer {name!r}")
    return LAYERS[name]


# READ-BACK
# Magic reads a transistor inside areaid.sc as its standard-cell type.
STANDARD_CELL = {"scnmos": "nmos", "scpmos": "pmos", "scpmoshvt": "pmoshvt"}

# A .mag file keeps no implant outline, only the diffusion type that an implant makes, so the
# implants are compared as the diffusion, gate or tap area that each one marks.
IMPLANT = {
    "ndiff": [NSDM], "nmos": [NSDM], "ndiffc": [NSDM], "nsubdiff": [NSDM], "nsubdiffcont": [NSDM],
    "pdiff": [PSDM], "pmos": [PSDM], "pdiffc": [PSDM], "psubdiff": [PSDM], "psubdiffcont": [PSDM],
    "pmoshvt": [PSDM, HVTP],
}

# Types that Magic makes for itself on reading GDS, left out of the comparison
INFERRED = {
    "pwell": "Magic paints p-well around diffusion and tap outside n-well, and under p-well labels; the core draws none",
    "checkpaint": "Magic's own marker of the area its DRC must recheck",
}


def compared_layers(magic_type):
    """The GDS layers that one Magic type is compared on, implants included."""
    plain = STANDARD_CELL.get(magic_type, magic_type)
    if plain not in MAGIC:
        raise KeyError(f"unknown Magic type {magic_type!r}")
    return MAGIC[plain] + IMPLANT.get(plain, [])
