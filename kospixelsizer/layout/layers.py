# ==========================================================================
# layers.py   SG13G2 GDS layers used by the generators
# ==========================================================================

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
NSD         = (7, 0)
METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
METAL1_TEXT = (8, 25)
METAL2      = (10, 0)
PSD         = (14, 0)
VIA1        = (19, 0)
VIA2        = (29, 0)
METAL3      = (30, 0)
METAL3_PIN  = (30, 2)
METAL3_TEXT = (30, 25)
NWELL       = (31, 0)
THICKGATEOX = (44, 0)

PIN_LAYERS = {METAL1: (METAL1_PIN, METAL1_TEXT), METAL3: (METAL3_PIN, METAL3_TEXT)}
