* unfinished.spice: a cell with no .ends
.subckt pair OUT IN AVDD VSS
XMA OUT IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
