* oblong_mim.spice: a MIM that is not square
.subckt pair OUT IN AVDD VSS
XCD VSS OUT cap_cmim w=10u l=5u m=1
.ends pair
