"""Kit devices and their limits"""

from minshunt.errors import MinshuntError

PREFIX = "sky130_fd_pr__"
NFET_5V = "sky130_fd_pr__nfet_g5v0d10v5"
PFET_5V = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
XHIGH_PO = "sky130_fd_pr__res_xhigh_po"
HIGH_PO = "sky130_fd_pr__res_high_po"
PNP_SMALL = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
PNP_LARGE = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

# Widths of the xhigh_po resistor, in um, and their model suffix
XHIGH_PO_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

# 5 V transistors, in um
MOS_MIN_L = 0.5
MOS_MAX_L = 20.0
MOS_MIN_FINGER_W = 0.42
MOS_MAX_FINGER_W = 100.0

# MIM capacitor sides, in um
MIM_MIN_SIDE = 2.0
MIM_MAX_SIDE = 30.0

# Space between MIM units of an array, the generator's own, in um
MIM_SPACE = 1.2

# xhigh_po segment length, in um
XHIGH_PO_MIN_L = 0.5
XHIGH_PO_MAX_L = 400.0

# high_po width and segment length, in um
HIGH_PO_MIN_W = 0.35
HIGH_PO_MIN_L = 0.5
HIGH_PO_MAX_L = 400.0

KINDS = {NFET_5V: "nfet", PFET_5V: "pfet", MIM: "mim", PNP_SMALL: "pnp", PNP_LARGE: "pnp", HIGH_PO: "resistor"}


def xhigh_po(width):
    """The xhigh_po model of a width in um."""
    if width not in XHIGH_PO_WIDTHS:
        raise MinshuntError(f"width {width:g} um is not one of the xhigh_po widths {sorted(XHIGH_PO_WIDTHS)}")
    return f"{XHIGH_PO}_{XHIGH_PO_WIDTHS[width]}"


def xhigh_po_width(model):
    """The width in um of an xhigh_po model."""
    for width, suffix in XHIGH_PO_WIDTHS.items():
        if model == f"{XHIGH_PO}_{suffix}":
            return width
    raise MinshuntError(f"{model} is not an xhigh_po resistor of the kit")


def generator(model, params):
    """The name of Magic's generator for a kit device: res_high_po has one for each of its fixed widths."""
    if model != HIGH_PO:
        return model
    width = float(params["W"])
    if width not in XHIGH_PO_WIDTHS:
        raise MinshuntError(f"width {width:g} um of {model} is not one that Magic generates: {sorted(XHIGH_PO_WIDTHS)}")
    return f"{HIGH_PO}_{XHIGH_PO_WIDTHS[width]}"


def kind(model):
    """The kind of a kit model: nfet, pfet, resistor, mim or pnp."""
    if model in KINDS:
        return KINDS[model]
    if model.startswith(XHIGH_PO + "_"):
        xhigh_po_width(model)
        return "resistor"
    raise MinshuntError(f"{model} is not a device that minshunt draws")
