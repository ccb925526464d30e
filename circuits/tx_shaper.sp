.subckt tx_shaper VDD VSS TRIG TRIG_EN VCN VCP PULSE

* trigger gate
xn_g1 gb TRIG gs VSS sg13_lv_nmos w=6u l=0.13u  ; stacked pair drives both paths
xn_g2 gs TRIG_EN VSS VSS sg13_lv_nmos w=6u l=0.13u  ; as above
xp_g1 gb TRIG VDD VDD sg13_lv_pmos w=3u l=0.13u  ; gb rises on the trailing edge only
xp_g2 gb TRIG_EN VDD VDD sg13_lv_pmos w=3u l=0.13u  ; as above
xn_gi g gb VSS VSS sg13_lv_nmos w=2.4u l=0.13u  ; falls on the trailing edge only
xp_gi g gb VDD VDD sg13_lv_pmos w=12u l=0.2u  ; 0.2 um halves the length-spread mismatch of 0.13 um

* starved delay of the rising edge
xp_s1 d1 g VDD VDD sg13_lv_pmos w=5.4u l=0.2u  ; same as the copy
xn_st d1 VCN st VSS sg13_lv_nmos w=2u l=1u  ; starve device, 1 um to match the diode, above the switch to avoid charge sharing
xn_s1 st g VSS VSS sg13_lv_nmos w=7.5u l=0.13u  ; same as the copy
xr_wk d1 wk VSS rppd w=0.5u l=6.7u b=0  ; weak fixed leg, 3.6 kohm keeps the pulse under 200 ps with no bias at all
xn_wk wk g VSS VSS sg13_lv_nmos w=3u l=0.13u  ; switch of the weak leg
xn_s2 b d1 VSS VSS sg13_lv_nmos w=3.9u l=0.13u  ; switching point set with the pmos below
xp_s2 b d1 VDD VDD sg13_lv_pmos w=9.6u l=0.2u  ; rise of b ends the pulse

* unstarved copy for the inverted trigger
xp_c1 c1 gb VDD VDD sg13_lv_pmos w=5.4u l=0.2u  ; copy of the first stage
xn_c1 c1 gb VSS VSS sg13_lv_nmos w=7.5u l=0.13u  ; copy of the switch, no starve device
xn_c2 a c1 VSS VSS sg13_lv_nmos w=3.9u l=0.13u  ; copy of the second stage
xp_c2 a c1 VDD VDD sg13_lv_pmos w=9.6u l=0.2u  ; as above

* nor
xp_o1 no b VDD VDD sg13_lv_pmos w=12u l=0.13u  ; series pair gives about 50 ps rise into the driver's first inverter
xp_o2 PULSE a no VDD sg13_lv_pmos w=12u l=0.13u  ; as above
xn_o1 PULSE a VSS VSS sg13_lv_nmos w=5u l=0.13u  ; holds the output low outside the pulse
xn_o2 PULSE b VSS VSS sg13_lv_nmos w=5u l=0.13u  ; ends the pulse

* bias decoupling
xc_vcn VCN VSS cap_cmim w=15u l=15u  ; 340 fF takes the starve device's gate charge and still settles in 18 ns

.ends tx_shaper
