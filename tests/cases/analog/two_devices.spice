* two_devices.spice: an NMOS and a MIM in one cell
.subckt pair OUT IN AVDD VSS
XMA OUT IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XCD VSS OUT cap_cmim w=10u l=10u m=1
.ends pair
