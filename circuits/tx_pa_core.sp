* tx_pa_core: last two driver inverters, switch stack and the drain network capacitors

.subckt tx_pa_core VDD VSS IN VGC D X OUT

* inverter 5
xn5 gb IN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8
xp5 gb IN VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16

* inverter 6
xn6 g gb VSS VSS sg13_lv_nmos w=100u l=0.13u ng=20
xp6 g gb VDD VDD sg13_lv_pmos w=200u l=0.13u ng=40

* m1 switch
xm1_1 mid g VSS VSS sg13_lv_nmos w=100u l=0.13u ng=40
xm1_2 mid g VSS VSS sg13_lv_nmos w=100u l=0.13u ng=40
xm1_3 mid g VSS VSS sg13_lv_nmos w=100u l=0.13u ng=40
xm1_4 mid g VSS VSS sg13_lv_nmos w=100u l=0.13u ng=40
xm1_5 mid g VSS VSS sg13_lv_nmos w=100u l=0.13u ng=40

* m2 cascode
xm2_01 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_02 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_03 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_04 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_05 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_06 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_07 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_08 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_09 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30
xm2_10 D VGC mid VSS sg13_hv_nmos w=150u l=0.45u ng=30

.ends tx_pa_core
