* ----------------------------------------------------------------------------
* absorb_extracted.spice    Extracted core form with known node capacitance
* ----------------------------------------------------------------------------
* Flat, as the sign-off's extraction writes it: inner nets as x1_n, devices
* numbered, wiring as plain C elements. n1 carries 20 + 3 + 1.5 fF and out
* 25 + 4 fF; 1.5 fF couples n1 to out, so both count it.

.subckt penlow_core vin vref out t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 vbn vdd vss
X0 xg0_dp vin xg0_sp vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u
X1 n1 xg0_vcp xg0_xo vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=8u l=0.25u
X2 out xg1_vcp xg1_xo vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=8u l=0.25u
X3 n1 xa1a_bottom0 cap_cmim l=11.2u w=11.2u
X4 n1 vss cap_cmim l=41u w=41u
X5 out vss cap_cmim l=12u w=12u
C0 n1 vss 20f
C1 n1 xg0_dp 3f
C2 n1 out 1.5f
C3 out vss 25f
C4 xg1_xo out 4f
C5 xg0_dp vss 7f
C6 vin vss 2f
.ends
