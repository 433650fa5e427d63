* ==========================================================================
* pixel.inc   one pixel of row 0 on its own supply pins
* ==========================================================================

* Separate pins so that the pixel's current excludes the bias cell
vpavdd avdd pavdd 0
vpdvdd dvdd pdvdd 0

* VSS and DVSS both return to the bench ground, which is also the ground of
* the detector capacitance
xpixel in gring vth vfb vbr vrst vbn vbp vcas mask pfi freeze col_rst pfo
+ ab0 ab1 ab2 ab3 ab4 ab5 ab6 pavdd pdvdd 0 0 pixel
