.subckt tx_bias VDD VCAS VSS IREF BIAS_EN VCN VCP VGC

* enable, immediate on and lagging off
* The off edge is delayed by about 2 ns so that a trigger already in the shaper still sees its bias.
xn_lag lag BIAS_EN VSS VSS sg13_lv_nmos w=1u l=0.13u  ; empties the lag node at once, so the bias turns on without delay
xp_lag lagp BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; current set by the resistor below
xr_lag lagp lag VSS rppd w=0.5u l=70u b=0  ; 36 kohm with the 54 fF below keeps the bias 1.6 ns or more at fast
xc_lag lag VSS cap_cmim w=6u l=6u  ; 54 fF, linear and leak-free
xn_en en lag VSS VSS sg13_lv_nmos w=1u l=0.13u  ; minimum drive, the lag node is slow anyway
xp_en en lag VDD VDD sg13_lv_pmos w=2u l=0.3u  ; 0.3 um pmos leaks about 8 times less than 0.13 um in sleep
xn_enb enb en VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; off in sleep, kept narrow for leakage
xp_enb enb en VDD VDD sg13_lv_pmos w=1u l=0.3u  ; 0.3 um for leakage

* reference cut and supply-scaled share
xn_cut IREF en VCN VSS sg13_lv_nmos w=3u l=0.5u  ; transmission gate, the nmos alone starves at slow from body effect
xp_cut IREF enb VCN VDD sg13_lv_pmos w=3u l=0.5u  ; pin stays within 0.06 V of vcn, 0.5 um limits pin leakage in sleep
xp_rs rtop enb VDD VDD sg13_lv_pmos w=2u l=0.3u  ; opens the supply-scaled share in sleep, 0.3 um for leakage
xr_s rtop VCN VSS rppd w=0.5u l=130u b=0  ; 68 kohm adds about 8 uA that rises with vdd and keeps the width flat over supply

* nmos diode, three in series
xn_d1 VCN VCN dn1 VSS sg13_lv_nmos w=4u l=1u  ; same 1 um length as the starve device, 12 um2 in all for matching
xn_d2 dn1 VCN dn2 VSS sg13_lv_nmos w=4u l=1u
xn_d3 dn2 VCN VSS VSS sg13_lv_nmos w=4u l=1u

* pmos mirror
xn_m VCP VCN mg VSS sg13_lv_nmos w=1u l=3u  ; about 3 uA, vcp has no fast load
xn_men mg en VSS VSS sg13_lv_nmos w=1u l=0.13u  ; cuts the long device's 10 nA sleep leakage at fast
xp_d VCP VCP VDD VDD sg13_lv_pmos w=2u l=1u  ; diode for vcp

* clamps
xn_cl VCN enb VSS VSS sg13_lv_nmos w=1u l=0.13u  ; holds vcn at vss in sleep
xp_cl VCP en VDD VDD sg13_lv_pmos w=1u l=0.13u  ; holds vcp at vdd in sleep

* level shifter to vcas, no static current
xn_la la en VSS VSS sg13_hv_nmos w=4u l=0.45u  ; 1.08 V gate drive on a thick-oxide threshold, so wide
xn_lb lb enb VSS VSS sg13_hv_nmos w=4u l=0.45u  ; as above
xp_la la lb VCAS VCAS sg13_hv_pmos w=0.5u l=1u  ; weak latch the nmos can overpower at slow
xp_lb lb la VCAS VCAS sg13_hv_pmos w=0.5u l=1u  ; as above
xn_lc lc lb VSS VSS sg13_hv_nmos w=4u l=0.45u  ; buffer drives the switch gates sharply
xp_lc lc lb VCAS VCAS sg13_hv_pmos w=8u l=0.45u  ; as above

* cascode gate switch
xp_g1 VGC lc VCAS VCAS sg13_hv_pmos w=15u l=0.45u  ; 4 x 15 um refill 40 pF to within 10% in 28 to 37 ns
xp_g2 VGC lc VCAS VCAS sg13_hv_pmos w=15u l=0.45u
xp_g3 VGC lc VCAS VCAS sg13_hv_pmos w=15u l=0.45u
xp_g4 VGC lc VCAS VCAS sg13_hv_pmos w=15u l=0.45u
xn_g VGC lc VSS VSS sg13_hv_nmos w=10u l=0.45u  ; pulls the cascode gate to vss in sleep

.ends tx_bias
