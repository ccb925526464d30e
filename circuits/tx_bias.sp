.subckt tx_bias VDD VCAS VSS IREF BIAS_EN VCN VCP VGC VSN
* enable, fast rise, lagging fall
xn_lag lag BIAS_EN VSS VSS sg13_lv_nmos w=2u l=0.13u
xp_lag lagp BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xr_lag lagp lag VSS rppd w=0.5u l=50u b=0
xc_lag lag VSS cap_cmim w=6u l=6u
xn_en en lag VSS VSS sg13_lv_nmos w=1u l=0.13u
xp_en en lag VDD VDD sg13_lv_pmos w=2u l=0.13u
xn_enb enb en VSS VSS sg13_lv_nmos w=1u l=0.13u
xp_enb enb en VDD VDD sg13_lv_pmos w=2u l=0.13u

* reference cut and vdd-scaled component
xn_cut IREF en VCN VSS sg13_lv_nmos w=3u l=0.5u
xp_cut IREF enb VCN VDD sg13_lv_pmos w=3u l=0.5u  ; transmission gate, the nmos alone starves the reference at slow
xp_rs rtop enb VDD VDD sg13_lv_pmos w=2u l=0.3u
xr_s rtop VCN VSS rppd w=0.5u l=420u b=0  ; about 3 uA that rises with vdd, so the starve current follows the supply

* nmos diode
xn_d1 VCN VCN VSS VSS sg13_lv_nmos w=1u l=1u

* pmos mirror
xn_m VCP VCN mg VSS sg13_lv_nmos w=1u l=12u  ; about 1.5 uA, vcp only times the return edge
xn_men mg en VSS VSS sg13_lv_nmos w=1u l=0.13u
xp_d VCP VCP VDD VDD sg13_lv_pmos w=4u l=1u

* clamps
xn_cl VCN enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xp_cl VCP en VDD VDD sg13_lv_pmos w=1u l=0.13u

* level shifter to vcas
xn_la la en VSS VSS sg13_hv_nmos w=4u l=0.45u
xn_lb lb enb VSS VSS sg13_hv_nmos w=4u l=0.45u
xp_la la lb VCAS VCAS sg13_hv_pmos w=0.5u l=1u
xp_lb lb la VCAS VCAS sg13_hv_pmos w=0.5u l=1u
xn_lc lc lb VSS VSS sg13_hv_nmos w=4u l=0.45u
xp_lc lc lb VCAS VCAS sg13_hv_pmos w=8u l=0.45u

* cascode gate switch
xp_g1 VGC lc VCAS VCAS sg13_hv_pmos w=15u l=0.45u
xp_g2 VGC lc VCAS VCAS sg13_hv_pmos w=15u l=0.45u
xp_g3 VGC lc VCAS VCAS sg13_hv_pmos w=15u l=0.45u
xp_g4 VGC lc VCAS VCAS sg13_hv_pmos w=15u l=0.45u
xn_g VGC lc VSS VSS sg13_hv_nmos w=10u l=0.45u

* sink bias, off for now
xn_vsn VSN VDD VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends tx_bias
