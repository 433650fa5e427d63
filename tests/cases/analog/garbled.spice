* garbled.spice: a device line with no model
.subckt pair OUT IN AVDD VSS
XMA OUT IN VSS VSS w=2u l=0.45u
.ends pair
