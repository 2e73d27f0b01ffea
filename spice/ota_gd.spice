* ----------------------------------------------------------------------------
* ota_gd.spice    Damping OTA, the OTA with its absorbed resistor
* ----------------------------------------------------------------------------
* ldeg is the damping resistor length that `make absorb` prints (ldeg_gd_um).
* layout/ota.tcl draws the cell ota_gd with the same length.

.subckt ota_gd inp inn out vbn vdd vss
xota inp inn out vbn vdd vss ota ldeg=17.302u
.ends ota_gd
