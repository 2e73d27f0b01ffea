* ----------------------------------------------------------------------------
* model_netlist.spice    Extracted cells with known wiring on their pins
* ----------------------------------------------------------------------------
* The flat core puts 200 fF on n1 and 150 fF on out. Inside the cells, each
* OTA (ota and ota_gd, each flat) holds 10 fF on out, 4 fF on inp and 5 fF on inn, and each array 20 fF
* on top. n1 meets out of g0 and g2, inp of both halves of g1 and two arrays,
* so the core adds 200 - (10 + 10 + 4 + 4 + 20 + 20) = 132 fF. out meets out
* of both halves of g1 and of gd, inn of g2 and gd and one array:
* 150 - (10 + 10 + 10 + 5 + 5 + 20) = 90 fF.

.subckt penlow_core vin vref out t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 vbn vdd vss
X0 n1 xg0_vcp xg0_xo vdd sg13_lv_pmos w=8u l=0.25u
C0 n1 vss 180f
C1 n1 xg0_dp 20f
C2 out vss 150f
C3 vin vss 30f
.ends

.subckt ota inp inn out vbn vdd vss
X0 out vcp xo vdd sg13_lv_pmos w=8u l=0.25u
C0 out vss 10f
C1 inp vss 4f
C2 inn sp 5f
.ends

.subckt ota_gd inp inn out vbn vdd vss
X0 out vcp xo vdd sg13_lv_pmos w=8u l=0.25u
C0 out vss 10f
C1 inp vss 4f
C2 inn sp 5f
.ends

.subckt trim_array top b0 b1 b2 vss
X0 top bottom0 cap_cmim w=10.9u l=10.9u
C0 top vss 20f
.ends
