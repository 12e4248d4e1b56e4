"""The sky130 numbers the generators draw with (um). Each is the kit rule or a little above it, chosen
so that Magic's drc(full) and the KLayout kit deck both pass; the rule name is given beside it.
Contacts are Magic contact areas (the drawn size includes the metal enclosure Magic adds on output)."""

# diffusion / poly (FEOL)
DIFF_SP = 0.27        # difftap.3 diff spacing
DIFF_END = 0.06       # diffusion beyond a contact (licon.5a/5c)
CT = 0.17             # licon size (diff/poly contact column width)
CT_GATE = 0.06        # licon to gate (licon.11, 0.055)
CT_INSET = 0.06       # contact inset from diffusion top/bottom
ENDCAP = 0.13         # poly beyond diffusion (poly.8)
BAR_GAP = 0.35        # diffusion edge to a gate bar: endcap 0.13 + poly spacing 0.21 (+0.01)
BAR_H = 0.27          # gate bar height: pc 0.17 + 2*0.05 (licon.8)
PC_H = 0.17
PC_IN = 0.05          # poly around pc, vertical (licon.8)
PC_END = 0.08         # poly around pc, along the bar (licon.8a)
LI_END = 0.08         # li beyond licon in one direction (li.5)
POLY_SP = 0.21        # poly.2

# metals
LI_W = 0.17
LI_SP = 0.17
M1_STRIPE = 0.23      # m1 over a 0.17 contact column: 0.03 each side (met1.4)
M1_W = 0.14
M1_SP = 0.14
M2_W = 0.14
M2_SP = 0.14
M3_W = 0.30
M3_SP = 0.30
M4_W = 0.30
M4_SP = 0.30
WIDTH = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.30, "m4": 0.30}
SPACE = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.30, "m4": 0.30}
# m3 that does not surround a MIM must keep 1.34 um from its capm (Magic capm.?/met3 rule)
MIM_M3_CLEAR = 1.34

# via stacks: cut (Magic drawn size) and square pad on each side (>= min area)
VIA = {  # name: (lower, upper, cut, lower pad, upper pad)
    "mcon": ("li", "m1", 0.17, 0.25, 0.29),
    "v1": ("m1", "m2", 0.26, 0.32, 0.32),
    "v2": ("m2", "m3", 0.28, 0.37, 0.49),
    "v3": ("m3", "m4", 0.32, 0.49, 0.49),
}
VIA_BETWEEN = {("li", "m1"): "mcon", ("m1", "m2"): "v1", ("m2", "m3"): "v2", ("m3", "m4"): "v3"}

# m2 tracks of a transistor row
TRACK_W = 0.32        # a via1 (0.26) + 0.03 each side
TRACK_PITCH = 0.50
TRACK_BASE = 0.65     # bar top to first track edge

# wells and taps
NWELL_ENC = 0.18      # nwell around pdiff / ntap (nwell.5, diff/tap.8)
NWELL_SP_NDIFF = 0.34 # ndiff to nwell (diff/tap.9)
RING_W = 0.17         # tap ring (a tap contact strip, like the kit's own guard rings)
RING_CLEAR = 0.40     # devices to the ring's inner edge

# res_high_po (values from the kit generator's layout)
RES_HEAD = 2.16       # xpc head length
RES_SP = 0.48         # head/body to head/body of the next segment (and to diffusion)
RES_BODY_ADJ = 0.16   # Magic extracts L = drawn body + 0.16 um
RES_WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}

# MIM (cap_mim_m3_1)
MIM_M3_ENC = 0.20     # bottom plate (m3) around capm (capm.3: 0.14)
MIM_CC_IN = 0.20      # capm around the top contact
MIM_SP = 0.84         # capm.2a
