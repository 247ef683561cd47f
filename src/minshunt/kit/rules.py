"""Drawing rules that the layout follows, in nm"""

from typing import NamedTuple


class Via(NamedTuple):
    cut: str
    size: int
    space: int
    low: str
    low_pad: int
    high: str
    high_pad: int
    margin: int


# Contacts and local interconnect
LICON_SIZE = 170  # licon.1
LICON_SPACE = 170  # licon.2
MCON_SIZE = 170  # ct.1
MCON_SPACE = 190  # ct.2
LI_WIDTH = 170  # li.1

# Vias: cut (via.1a, via2.1a, via3.1), spacing (via.2, via2.2, via3.2) and square pads.
# A pad is the cut with the larger enclosure on every side (via.5a, via2.5, via3.5); the third and
# fourth metal pads are 500 to meet their least area of 0.24 um2 (m3.6, m4.4a).
VIAS = {
    1: Via("via1", 150, 170, "met1", 320, "met2", 320, 85),
    2: Via("via2", 200, 200, "met2", 370, "met3", 500, 85),
    3: Via("via3", 200, 200, "met3", 500, "met4", 500, 90),
}

# Tap rings. The width is the kit generator's own guard-ring tap, a contact and its enclosure on both sides.
TAP_RING_WIDTH = 290
IMPLANT_ENCLOSURE_TAP = 125  # psd.5b, nsd.5b
HV_NWELL_ENCLOSURE_TAP = 330  # hvdifftap.19
RING_METAL_WIDTH = 320  # the via1 pad, so that straps can drop onto the ring
RING_CORNER_CLEARANCE = 500

# High-voltage n-wells on any nets, as Magic checks them
HV_NWELL_SPACE = 2000  # hvnwell.8

# Array spacings of the kit's own generators
XHIGH_PO_ARRAY_SPACE = 480  # poly.9, the generator's res_spacing
MIM_ARRAY_SPACE = 1200  # capm.2b, the generator's end_spacing and cap_spacing
