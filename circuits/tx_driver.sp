* tx_driver: inverters 1 to 4 of the switch gate taper

.subckt tx_driver VDD VSS IN OUT

* inverter 1
xn1 n1 IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xp1 n1 IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* inverter 2
xn2 n2 n1 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
xp2 n2 n1 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1

* inverter 3
xn3 n3 n2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
xp3 n3 n2 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3

* inverter 4
xn4 OUT n3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xp4 OUT n3 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8

.ends tx_driver
