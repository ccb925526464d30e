.subckt tx_driver VDD VSS IN OUT

* inverter 1
xn1 n1 IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  ; at 1 um the edges reached 65 ps and a 90 ps pulse died by inverter 4
xp1 n1 IN VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1  ; p/n 2.4 evens the rise and fall edges

* inverter 2
xn2 n2 n1 VSS VSS sg13_lv_nmos w=4.4u l=0.13u ng=1  ; taper 2.2
xp2 n2 n1 VDD VDD sg13_lv_pmos w=10.4u l=0.13u ng=2  ; p/n 2.4

* inverter 3
xn3 n3 n2 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=2  ; taper 2.2
xp3 n3 n2 VDD VDD sg13_lv_pmos w=23u l=0.13u ng=4  ; p/n 2.4

* inverter 4
xn4 OUT n3 VSS VSS sg13_lv_nmos w=21u l=0.13u ng=4  ; taper 2.2
xp4 OUT n3 VDD VDD sg13_lv_pmos w=50u l=0.13u ng=10  ; p/n 2.4

* local decoupling, 2 x 0.6 pF
xcd1 VDD VSS cap_cmim w=20u l=20u  ; holds the supply through inverter 4's edge
xcd2 VDD VSS cap_cmim w=20u l=20u

.ends tx_driver
