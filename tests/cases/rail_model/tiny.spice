* two devices of two rows, one of the bus end and two wiring capacitors
.subckt column AB0 IN3 VSS DVSS AVDD DVDD
X0 xr3_out xr3_g IN3 VSS sg13_hv_nmos w=0.3u l=0.45u
X1 AB0 xr7_addren DVSS DVSS sg13_hv_nmos w=0.56u l=0.45u
X2 AB0 VBPU DVDD DVDD sg13_hv_pmos w=4u l=1u
Cw0 xr3_out VSS 1e-15
Cw1 AB0 VSS 2e-15
.ends
