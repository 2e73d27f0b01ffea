* ----------------------------------------------------------------------------
* absorb_ota.spice    OTA with a 1 um wide degeneration resistor
* ----------------------------------------------------------------------------

.subckt ota inp inn out vbn vdd vss ldeg=10u
xr1 s1 s2 vss rppd w=1u l={ldeg} b=0 m=1
.ends ota
