"""Kit layers"""

# GDS layer and purpose of each drawn layer
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "capm": (89, 44),
}
LABEL_PURPOSE = 5
PIN_PURPOSE = 16

# Manufacturing grid, in nm
GRID = 5
