.subckt tx_driver VDD VSS EARLY_IN LATE_IN EARLY_OUT LATE_OUT

* early taper
xn_e1 e1 EARLY_IN VSS VSS sg13_lv_nmos w=2u l=0.13u
xp_e1 e1 EARLY_IN VDD VDD sg13_lv_pmos w=4.8u l=0.13u
xn_e2 e2 e1 VSS VSS sg13_lv_nmos w=5u l=0.13u
xp_e2 e2 e1 VDD VDD sg13_lv_pmos w=12u l=0.13u
xn_e3 e3 e2 VSS VSS sg13_lv_nmos w=12.5u l=0.13u
xp_e3 e3 e2 VDD VDD sg13_lv_pmos w=30u l=0.13u
xn_e4 EARLY_OUT e3 VSS VSS sg13_lv_nmos w=31u l=0.13u
xp_e4 EARLY_OUT e3 VDD VDD sg13_lv_pmos w=75u l=0.13u

* late taper, equal in every size
xn_l1 l1 LATE_IN VSS VSS sg13_lv_nmos w=2u l=0.13u
xp_l1 l1 LATE_IN VDD VDD sg13_lv_pmos w=4.8u l=0.13u
xn_l2 l2 l1 VSS VSS sg13_lv_nmos w=5u l=0.13u
xp_l2 l2 l1 VDD VDD sg13_lv_pmos w=12u l=0.13u
xn_l3 l3 l2 VSS VSS sg13_lv_nmos w=12.5u l=0.13u
xp_l3 l3 l2 VDD VDD sg13_lv_pmos w=30u l=0.13u
xn_l4 LATE_OUT l3 VSS VSS sg13_lv_nmos w=31u l=0.13u
xp_l4 LATE_OUT l3 VDD VDD sg13_lv_pmos w=75u l=0.13u

* local decoupling
xcd1 VDD VSS cap_cmim w=20u l=20u
xcd2 VDD VSS cap_cmim w=20u l=20u
.ends tx_driver
