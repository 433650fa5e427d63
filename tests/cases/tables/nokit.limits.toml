# ==========================================================================
# nokit.limits.toml   one corner on a process the PDK lacks
# ==========================================================================

kind = "analog"
kit  = "nokit"

[[corner]]
name    = "nokit"
process = "nokit"
vdd     = 3.3
temp    = 27
