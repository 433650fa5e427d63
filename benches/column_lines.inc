* ==========================================================================
* column_lines.inc   bias line loads of a 64-row column
* ==========================================================================

* Gate loads of PMOS devices go to AVDD, wiring of 3.2 mm to VSS. VBN feeds
* 64 comparators (tail, second-stage source and hysteresis device, 40 fF
* each), VBP 64 CSA loads (53 fF each), VBPU the seven pull-ups at the bus
* end. VFB and VBR carry the 0.5 pF of the column line.
cgvbn  vbn  avdd 2.6p
cwvbn  vbn  0    0.5p
cgvbp  vbp  avdd 3.4p
cwvbp  vbp  0    0.5p
cgvbpu vbpu avdd 0.1p
cwvcas vcas 0    0.55p
cwvfb  vfb  0    0.5p
cwvbr  vbr  0    0.5p
cwvrst vrst 0    0.5p
