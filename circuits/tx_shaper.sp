.subckt tx_shaper VDD VSS TRIG TRIG_EN VCN VCP PULSE
* trigger gate
xn_g1 gb TRIG gs VSS sg13_lv_nmos w=4u l=0.13u
xn_g2 gs TRIG_EN VSS VSS sg13_lv_nmos w=4u l=0.13u
xp_g1 gb TRIG VDD VDD sg13_lv_pmos w=2u l=0.13u
xp_g2 gb TRIG_EN VDD VDD sg13_lv_pmos w=2u l=0.13u
xn_gi g gb VSS VSS sg13_lv_nmos w=2u l=0.13u
xp_gi g gb VDD VDD sg13_lv_pmos w=4u l=0.13u

* starved delay
xp_s1 d1 g VDD VDD sg13_lv_pmos w=2u l=0.13u
xn_st d1 VCN st VSS sg13_lv_nmos w=3.8u l=0.5u ng=1  ; about 100 ps at the switch gate in the shaper bench at tt, slow and fast
xn_s1 st g VSS VSS sg13_lv_nmos w=2u l=0.13u
xr_wk d1 wk VSS rppd w=0.5u l=28u b=0
xn_wk wk g VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xn_s2 d2 d1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp_s2 d2 d1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xn_s3 d3 d2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xp_s3 d3 d2 VDD VDD sg13_lv_pmos w=2u l=0.13u
xn_s4 b d3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xp_s4 b d3 VDD VDD sg13_lv_pmos w=4u l=0.13u

* unstarved copy
xp_c1 c1 gb VDD VDD sg13_lv_pmos w=2u l=0.13u
xn_c1 c1 gb VSS VSS sg13_lv_nmos w=2u l=0.13u
xn_c2 c2 c1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp_c2 c2 c1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xn_c3 c3 c2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xp_c3 c3 c2 VDD VDD sg13_lv_pmos w=2u l=0.13u
xn_c4 a c3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xp_c4 a c3 VDD VDD sg13_lv_pmos w=4u l=0.13u

* nor
xp_o1 no b VDD VDD sg13_lv_pmos w=8u l=0.13u
xp_o2 PULSE a no VDD sg13_lv_pmos w=8u l=0.13u
xn_o1 PULSE a VSS VSS sg13_lv_nmos w=2u l=0.13u
xn_o2 PULSE b VSS VSS sg13_lv_nmos w=2u l=0.13u

* bias decoupling
xc_vcn VCN VSS cap_cmim w=30u l=30u
.ends tx_shaper
