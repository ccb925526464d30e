.subckt tx_shaper VDD VSS TRIG TRIG_EN VCN VCP EARLY LATE

* schmitt input
xp_s1 sp TRIG VDD VDD sg13_lv_pmos w=1u l=0.13u
xp_s2 ts TRIG sp VDD sg13_lv_pmos w=1u l=0.13u
xn_s1 sn TRIG VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xn_s2 ts TRIG sn VSS sg13_lv_nmos w=0.5u l=0.13u
xp_sf sp ts VSS VDD sg13_lv_pmos w=0.5u l=0.13u
xn_sf sn ts VDD VSS sg13_lv_nmos w=0.5u l=0.13u
xp_si t ts VDD VDD sg13_lv_pmos w=2u l=0.13u
xn_si t ts VSS VSS sg13_lv_nmos w=1u l=0.13u

* trigger gate, common to both paths
xn_g1 gb t gs VSS sg13_lv_nmos w=3u l=0.13u
xn_g2 gs TRIG_EN VSS VSS sg13_lv_nmos w=3u l=0.13u
xp_g1 gb t VDD VDD sg13_lv_pmos w=2u l=0.2u
xp_g2 gb TRIG_EN VDD VDD sg13_lv_pmos w=2u l=0.2u

* late path, first inverter
xn_la gl gb VSS VSS sg13_lv_nmos w=2u l=0.13u
xp_la gl gb VDD VDD sg13_lv_pmos w=4u l=0.2u  ; 0.2 um pmos in the timing path halves the length-spread mismatch

* late path, starved stage
* The starve devices sit at the rails, below the switches, so the switching nodes do not kick vcn and vcp.
xp_st lp VCP VDD VDD sg13_lv_pmos w=2u l=1u
xp_sw d1 gl lp VDD sg13_lv_pmos w=2u l=0.2u
xp_wsw lw gl VDD VDD sg13_lv_pmos w=1u l=0.2u
xr_wp lw d1 VSS rppd w=0.5u l=20u b=0  ; holds d1 high in sleep, when vcp is clamped to vdd
xn_sw d1 gl st VSS sg13_lv_nmos w=8u l=0.13u
xn_st st VCN VSS VSS sg13_lv_nmos w=11.5u l=1u ng=2  ; 1 um as the bias diode
xn_wk d1 gl VSS VSS sg13_hv_nmos w=1u l=0.45u
xr_wn d1 wn VSS rhigh w=0.5u l=2.8u b=0
xn_wsw wn gl VSS VSS sg13_lv_nmos w=2u l=0.13u

* The weak fixed legs bound the width when the bias is missing. The thick-oxide leg slows at low supply
* and in the ss corner, and the rhigh leg slows in the cold, so the late edge waits longer where the
* combiner and inverter 6 need a longer window to reach the rail.

* late path, extra inverter and output
xn_l2 d2 d1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xp_l2 d2 d1 VDD VDD sg13_lv_pmos w=4u l=0.2u  ; high switching point, so d2 turns early on the slow ramp of d1
* Two plain inverters add a delay that grows at the slow corners as the combiner and inverter 6 do,
* so the window widens where the extracted switch gate needs longer to reach the rail.
xn_l4 d3 d2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xp_l4 d3 d2 VDD VDD sg13_lv_pmos w=4u l=0.13u
xn_l5 d4 d3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xp_l5 d4 d3 VDD VDD sg13_lv_pmos w=4u l=0.13u
xn_l3 LATE d4 VSS VSS sg13_lv_nmos w=3u l=0.13u
xp_l3 LATE d4 VDD VDD sg13_lv_pmos w=6u l=0.2u

* early path, first inverter
xn_ea ge gb VSS VSS sg13_lv_nmos w=2u l=0.13u
xp_ea ge gb VDD VDD sg13_lv_pmos w=4u l=0.2u

* early path, copy of the starved stage
xp_cst cp VSS VDD VDD sg13_lv_pmos w=2u l=0.2u
xp_csw c1 ge cp VDD sg13_lv_pmos w=2u l=0.2u
xp_cwsw cw ge VDD VDD sg13_lv_pmos w=1u l=0.2u
xr_cwp cw c1 VSS rppd w=0.5u l=20u b=0
xn_csw c1 ge cs VSS sg13_lv_nmos w=8u l=0.13u
xn_cst cs VDD VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4  ; short and fully on in place of the starve device
xn_cwk c1 ge VSS VSS sg13_hv_nmos w=2u l=0.45u
xr_cwn c1 cn VSS rhigh w=0.5u l=2.8u b=0
xn_cwsw cn ge VSS VSS sg13_lv_nmos w=2u l=0.13u

* pass gate in place of the extra inverter
xn_tg c1 VDD c3 VSS sg13_lv_nmos w=1u l=0.13u
xp_tg c1 VSS c3 VDD sg13_lv_pmos w=2u l=0.2u

* early path, output
xn_e3 EARLY c3 VSS VSS sg13_lv_nmos w=3u l=0.13u
xp_e3 EARLY c3 VDD VDD sg13_lv_pmos w=6u l=0.2u

* bias decoupling
xc_vcn VCN VSS cap_cmim w=20u l=20u
* vcp's decoupling is in tx_bias, returned to the ungated vdd
.ends tx_shaper
