# ==========================================================================
# lines.py   vertical lines of the column, left to right
# ==========================================================================

# Every line of the column runs on Metal4 through the pixels and abuts at
# their top and bottom edges. The bias cell under row 63 sends its lines up
# at the same x, so the order below is also the order of its top edge.
PITCH = 1.0
WIDTH = 0.3

BIAS = ("VBP", "VCAS", "VFB", "VBR", "VRST", "VBN", "VBPU")

X = {name: 0.5 + index * PITCH for index, name in enumerate(BIAS)}
RIGHT = max(X.values()) + PITCH
