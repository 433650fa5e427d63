# ==========================================================================
# no_corner.toml   limits file without corners
# ==========================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[spec]]
name   = "pixel_current"
figure = "current.pixel_ua"
max    = 5
unit   = "uA"
