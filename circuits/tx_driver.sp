.subckt tx_driver VDD VSS EARLY_IN LATE_IN EARLY_OUT LATE_OUT

* early taper
xn_e1 e1 EARLY_IN VSS VSS sg13_lv_nmos w=4.5u l=0.13u
xp_e1 e1 EARLY_IN VDD VDD sg13_lv_pmos w=10.5u l=0.13u
xn_e2 e2 e1 VSS VSS sg13_lv_nmos w=11u l=0.13u ng=2
xp_e2 e2 e1 VDD VDD sg13_lv_pmos w=26u l=0.13u ng=5
xn_e3 e3 e2 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=3
xp_e3 e3 e2 VDD VDD sg13_lv_pmos w=35u l=0.13u ng=7
xn_e4 EARLY_OUT e3 VSS VSS sg13_lv_nmos w=55u l=0.13u ng=11  ; scaled to the combiner's early input, 0.4 of the late one
xp_e4 EARLY_OUT e3 VDD VDD sg13_lv_pmos w=125u l=0.13u ng=25

* late taper
xn_l1 l1 LATE_IN VSS VSS sg13_lv_nmos w=4.5u l=0.13u
xp_l1 l1 LATE_IN VDD VDD sg13_lv_pmos w=10.5u l=0.13u
xn_l2 l2 l1 VSS VSS sg13_lv_nmos w=11u l=0.13u ng=2
xp_l2 l2 l1 VDD VDD sg13_lv_pmos w=26u l=0.13u ng=5
xn_l3 l3 l2 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8
xp_l3 l3 l2 VDD VDD sg13_lv_pmos w=92u l=0.13u ng=18
xn_l4 LATE_OUT l3 VSS VSS sg13_lv_nmos w=140u l=0.13u ng=28
xp_l4 LATE_OUT l3 VDD VDD sg13_lv_pmos w=310u l=0.13u ng=62

* local decoupling
xcd1 VDD VSS cap_cmim w=20u l=20u
xcd2 VDD VSS cap_cmim w=20u l=20u
.ends tx_driver
