# ==========================================================================
# layers.py   SG13G2 GDS layers used by the generators
# ==========================================================================

ACTIV       = (1, 0)
PASSIV      = (9, 0)
DIGIBND     = (16, 0)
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
MIM         = (36, 0)
THICKGATEOX = (44, 0)
VIA3        = (49, 0)
METAL4      = (50, 0)
METAL4_PIN  = (50, 2)
METAL4_TEXT = (50, 25)
VIA4        = (66, 0)
METAL5      = (67, 0)
TOPVIA1     = (125, 0)
TOPMETAL1   = (126, 0)
TOPMETAL1_PIN  = (126, 2)
TOPMETAL1_TEXT = (126, 25)
TOPVIA2     = (133, 0)
TOPMETAL2   = (134, 0)
TOPMETAL2_PIN  = (134, 2)
TOPMETAL2_TEXT = (134, 25)

PIN_LAYERS = {METAL1: (METAL1_PIN, METAL1_TEXT), METAL3: (METAL3_PIN, METAL3_TEXT),
              METAL4: (METAL4_PIN, METAL4_TEXT), TOPMETAL1: (TOPMETAL1_PIN, TOPMETAL1_TEXT),
              TOPMETAL2: (TOPMETAL2_PIN, TOPMETAL2_TEXT)}
