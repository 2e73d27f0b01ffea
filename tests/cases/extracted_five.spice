* ----------------------------------------------------------------------------
* extracted_five.spice    Flat core whose two g1 halves are unnamed
* ----------------------------------------------------------------------------
* Each OTA is cut down to five devices and a resistor in two segments, with
* its nets dp, sp and vcp. xg0, xg2 and xgd carry flat names; xg1 and xg1b
* carry only places, as the extraction leaves two alike instances. Drain and
* source of one device in xg1b are swapped, as an extraction may list them.

.subckt penlow_core vin vref out t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 vbn vdd vss
X0 xg0_dp xg0_dp vdd vdd sg13_lv_pmos w=2u l=0.3u
X1 n1 xg0_dp vdd vdd sg13_lv_pmos w=2u l=0.3u
X2 xg0_dp vin xg0_sp vss sg13_lv_nmos w=1u l=0.5u
X3 xg0_sp vbn vss vss sg13_lv_nmos w=4u l=1u
X4 xg0_sp net_10_1 vss rppd l=5u w=1u
X5 net_10_1 vref vss rppd l=5u w=1u
X6 xg0_vcp xg0_vcp xg0_dp vdd sg13_lv_pmos w=1u l=1u
X7 xg0_vcp vbn vss vss sg13_lv_nmos w=1u l=8u
X10 xg2_dp xg2_dp vdd vdd sg13_lv_pmos w=2u l=0.3u
X11 n1 xg2_dp vdd vdd sg13_lv_pmos w=2u l=0.3u
X12 xg2_dp vref xg2_sp vss sg13_lv_nmos w=1u l=0.5u
X13 xg2_sp vbn vss vss sg13_lv_nmos w=4u l=1u
X14 xg2_sp net_20_1 vss rppd l=5u w=1u
X15 net_20_1 out vss rppd l=5u w=1u
X16 xg2_vcp xg2_vcp xg2_dp vdd sg13_lv_pmos w=1u l=1u
X17 xg2_vcp vbn vss vss sg13_lv_nmos w=1u l=8u
X20 net_51_1 net_51_1 vdd vdd sg13_lv_pmos w=2u l=0.3u
X21 out net_51_1 vdd vdd sg13_lv_pmos w=2u l=0.3u
X22 net_51_1 n1 net_52_2 vss sg13_lv_nmos w=1u l=0.5u
X23 net_52_2 vbn vss vss sg13_lv_nmos w=4u l=1u
X24 net_52_2 net_53_3 vss rppd l=5u w=1u
X25 net_53_3 vref vss rppd l=5u w=1u
X26 net_54_4 net_54_4 net_51_1 vdd sg13_lv_pmos w=1u l=1u
X27 net_54_4 vbn vss vss sg13_lv_nmos w=1u l=8u
X30 net_41_1 net_41_1 vdd vdd sg13_lv_pmos w=2u l=0.3u
X31 out net_41_1 vdd vdd sg13_lv_pmos w=2u l=0.3u
X32 net_42_2 n1 net_41_1 vss sg13_lv_nmos w=1u l=0.5u
X33 net_42_2 vbn vss vss sg13_lv_nmos w=4u l=1u
X34 net_42_2 net_43_3 vss rppd l=5u w=1u
X35 net_43_3 vref vss rppd l=5u w=1u
X36 net_44_4 net_44_4 net_41_1 vdd sg13_lv_pmos w=1u l=1u
X37 net_44_4 vbn vss vss sg13_lv_nmos w=1u l=8u
X40 xgd_xota_dp xgd_xota_dp vdd vdd sg13_lv_pmos w=2u l=0.3u
X41 out xgd_xota_dp vdd vdd sg13_lv_pmos w=2u l=0.3u
X42 xgd_xota_dp vref xgd_xota_sp vss sg13_lv_nmos w=1u l=0.5u
X43 xgd_xota_sp vbn vss vss sg13_lv_nmos w=4u l=1u
X44 xgd_xota_sp net_30_1 vss rppd l=4u w=1u
X45 net_30_1 out vss rppd l=4u w=1u
X46 xgd_xota_vcp xgd_xota_vcp xgd_xota_dp vdd sg13_lv_pmos w=1u l=1u
X47 xgd_xota_vcp vbn vss vss sg13_lv_nmos w=1u l=8u
X50 n1 vss cap_cmim w=40u l=40u
C0 net_51_1 net_41_1 1f
C1 xg0_dp vss 2f
.ends
