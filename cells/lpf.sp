.subckt lpf in c1 vtune vss
* zero at 0.66 MHz
xr1 in c1 vss rppd w=2u l=61.5u
xc1 c1 vss cap_cmim w=141.4u l=141.4u

* ripple shunt
xc2 in vss cap_cmim w=11.5u l=11.5u

* third pole at 0.27 GHz before the varactor load
xr3 in vtune vss rppd w=2u l=7.6u
xc3 vtune vss cap_cmim w=16u l=16u
.ends lpf
