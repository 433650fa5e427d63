# ==========================================================================
# comp.py   layout of the pixel comparator
# ==========================================================================

# The first-stage output a2 is the slow node, so its devices stand together:
# the pair drain above the mirror drain, the hysteresis switch and M6.
ORDER   = ("MT", "M1", "M2", "MH3", "MH1", "M7", "I1P",
           "M3", "M4", "MH2", "M6", "I1N")
FINGERS = {"M1": 2.0, "M2": 2.0}
FLIPPED = ()

# Tracks of a stage's input and output are not neighbours, because their
# coupling is Miller capacitance across the gain of the stage. The inputs
# also keep away from the full-swing nodes, and from each other, because
# INP is the CSA output.
APART = (("b", "COMP"), ("INP", "b"), ("INP", "COMP"), ("INN", "b"), ("INN", "COMP"),
         ("INP", "INN"))


def build(sizes):
    """The comparator as the pixel draws it, its ports reaching the pixel's lines."""
    from .pixel import PixelLayout
    return PixelLayout(sizes).comp_router().draw()
