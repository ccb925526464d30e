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

* trigger gate
xn_g1 gb t gs VSS sg13_lv_nmos w=2u l=0.13u
xn_g2 gs TRIG_EN VSS VSS sg13_lv_nmos w=2u l=0.13u
xp_g1 gb t VDD VDD sg13_lv_pmos w=2u l=0.13u
xp_g2 gb TRIG_EN VDD VDD sg13_lv_pmos w=2u l=0.13u

* late path, starved on both edges
xp_l1 lp gb VDD VDD sg13_lv_pmos w=2u l=0.13u
xp_ls d1 VCP lp VDD sg13_lv_pmos w=4u l=0.5u
xn_ls d1 VCN ln VSS sg13_lv_nmos w=2u l=0.5u
xn_l1 ln gb VSS VSS sg13_lv_nmos w=1u l=0.13u
xp_l2 d2 d1 VDD VDD sg13_lv_pmos w=2u l=0.13u
xn_l2 d2 d1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xp_l3 d3 d2 VDD VDD sg13_lv_pmos w=2u l=0.13u
xn_l3 d3 d2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xp_l4 LATE d3 VDD VDD sg13_lv_pmos w=2u l=0.13u
xn_l4 LATE d3 VSS VSS sg13_lv_nmos w=1u l=0.13u

* early path, unstarved copy
xp_e1 e1 gb VDD VDD sg13_lv_pmos w=2u l=0.13u
xn_e1 e1 gb VSS VSS sg13_lv_nmos w=1u l=0.13u
xp_e2 e2 e1 VDD VDD sg13_lv_pmos w=2u l=0.13u
xn_e2 e2 e1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xp_e3 EARLY e2 VDD VDD sg13_lv_pmos w=2u l=0.13u
xn_e3 EARLY e2 VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends tx_shaper
