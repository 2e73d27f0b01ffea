* ----------------------------------------------------------------------------
* absorb_ota.spice    OTA with a 1 um wide degeneration resistor and a mirror resistor
* ----------------------------------------------------------------------------

.subckt ota inp inn out vbn vdd vss ldeg=10u
xr1 s1 s2 vss rppd w=1u l={ldeg} b=0 m=1
xr2 vdd pa vss rppd w=2u l=16u b=0 m=1
.ends ota
