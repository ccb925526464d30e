.subckt tx_bias VDD VCAS VSS IREF BIAS_EN VCN VCP VGC VSN
* enable, fast rise, lagging fall
* gates here and in the boost window stay on in sleep, so they are thick oxide to keep leakage to picoamperes
xn_lag lag BIAS_EN VSS VSS sg13_hv_nmos w=2u l=0.45u
xp_lag lagp BIAS_EN VDD VDD sg13_hv_pmos w=1u l=0.45u
xr_lag lagp lag VSS rppd w=0.5u l=50u b=0
xc_lag lag VSS cap_cmim w=6u l=6u
xn_en en lag VSS VSS sg13_hv_nmos w=2u l=0.45u
xp_en en lag VDD VDD sg13_hv_pmos w=4u l=0.45u
xn_enb enb en VSS VSS sg13_hv_nmos w=1u l=0.45u
xp_enb enb en VDD VDD sg13_hv_pmos w=2u l=0.45u

* start-up kick
* vcp and vsn start from their rails and would slew for hundreds of ns on their microampere legs. a kick of a
* few ns drives both past their operating points, and their own diodes bring them back within tens of ns.
xr_kd en kd VSS rppd w=0.5u l=80u b=0  ; about 5 ns
xc_kd kd VSS cap_cmim w=10u l=10u
xn_kdclr kd lag VSS VSS sg13_hv_nmos w=1u l=0.45u
xn_kdb kdb kd VSS VSS sg13_hv_nmos w=1u l=0.45u
xp_kdb kdb kd VDD VDD sg13_hv_pmos w=2u l=0.45u
xn_ka kickb en kn VSS sg13_hv_nmos w=2u l=0.45u
xn_kb kn kdb VSS VSS sg13_hv_nmos w=2u l=0.45u
xp_ka kickb en VDD VDD sg13_hv_pmos w=2u l=0.45u
xp_kb kickb kdb VDD VDD sg13_hv_pmos w=2u l=0.45u
xn_kick kick kickb VSS VSS sg13_hv_nmos w=2u l=0.45u
xp_kick kick kickb VDD VDD sg13_hv_pmos w=4u l=0.45u
xn_kvcp VCP kick VSS VSS sg13_hv_nmos w=2u l=0.45u
xp_kvsn VSN kickb VDD VDD sg13_hv_pmos w=2u l=0.45u
xp_krm rmid kickb VDD VDD sg13_hv_pmos w=2u l=0.45u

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
* vcp's decoupling returns to vdd, the source of xp_d and xp_sn; returned to the shaper's switched vdrv it was lifted
* by about 0.25 v when vdrv ramped at wake-up, and the mirror's 1.5 ua took about 90 ns to bring it back
xc_vcp VCP VDD cap_cmim w=10u l=10u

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

* wake-up boost window
* dly rises through the resistor and is cleared at once in sleep, so a short sleep still gives a whole window.
xr_dly en dly VSS rppd w=0.5u l=190u b=0  ; rppd as the pull-up resistor, so the window and the charge follow one resistor corner
xc_dly dly VSS cap_cmim w=14u l=14u
xn_dclr dly enb VSS VSS sg13_hv_nmos w=1u l=0.45u
xn_dlyb dlyb dly VSS VSS sg13_hv_nmos w=1u l=0.45u
xp_dlyb dlyb dly VDD VDD sg13_hv_pmos w=2u l=0.45u
xn_wa boostb en wn VSS sg13_hv_nmos w=2u l=0.45u
xn_wb wn dlyb VSS VSS sg13_hv_nmos w=2u l=0.45u
xp_wa boostb en VDD VDD sg13_hv_pmos w=2u l=0.45u
xp_wb boostb dlyb VDD VDD sg13_hv_pmos w=2u l=0.45u
xn_boost boost boostb VSS VSS sg13_hv_nmos w=2u l=0.45u
xp_boost boost boostb VDD VDD sg13_hv_pmos w=4u l=0.45u

* boost level shifter and buffer
xn_sa sa boost VSS VSS sg13_hv_nmos w=4u l=0.45u
xn_sb sb boostb VSS VSS sg13_hv_nmos w=4u l=0.45u
xp_sa sa sb VCAS VCAS sg13_hv_pmos w=1u l=0.45u
xp_sb sb sa VCAS VCAS sg13_hv_pmos w=1u l=0.45u  ; 0.5 um by 1 um loads held the switch off 4 ns longer at slow
xn_pu pug sb VSS VSS sg13_hv_nmos w=4u l=0.45u
xp_pu pug sb VCAS VCAS sg13_hv_pmos w=8u l=0.45u

* vcas reference current
xn_pb pbm VSN VSS VSS sg13_hv_nmos w=1u l=4u  ; a quarter of the sink bias, so the replica and the sink keep one current density
xn_pbc pb en pbm VSS sg13_hv_nmos w=1u l=0.45u  ; cuts the leg in sleep
xp_pb pb pb VCAS VCAS sg13_hv_pmos w=1u l=2u
xp_pbs pb lb VCAS VCAS sg13_hv_pmos w=0.5u l=0.45u
* more legs in the settling window, so pb slews about ten times faster; the nmos is trimmed to 8.1 um,
* because 9 um put pb 10 mV low and the replica 21 mV high at slow_hot in the window
xp_pbx pbd pb VCAS VCAS sg13_hv_pmos w=9u l=2u
xp_pbxs pbd ta pb VCAS sg13_hv_pmos w=2u l=0.45u
xn_pbx pbd VSN pbs VSS sg13_hv_nmos w=8.1u l=4u
xn_pbxs pbs tb VSS VSS sg13_hv_nmos w=2u l=0.45u

* replica of m2 with the follower's level shift in its drain
xp_r rep pb VCAS VCAS sg13_hv_pmos w=1u l=2u
xp_vp rep vp vp VCAS sg13_hv_pmos w=20u l=0.45u ng=4
* the replica is cut at its drain in sleep with rep and vp held at vcas, so it settles from above at wake-up
xn_rc vp lb rd VSS sg13_hv_nmos w=2u l=0.45u
xp_rc vp lc rd VCAS sg13_hv_pmos w=2u l=0.45u
xn_r rd rep rmid VSS sg13_hv_nmos w=120u l=0.45u ng=24  ; 5 um fingers as in m2, 0.3 uA against 9 uA in 3675 um
xn_rm1 rmid rmid rm2 VSS sg13_hv_nmos w=1u l=1u  ; this stack sets the middle node's rest point
xn_rm2 rm2 rm2 VSS VSS sg13_lv_nmos w=0.7u l=2u
xn_rmc rmid lc VSS VSS sg13_hv_nmos w=1u l=0.45u
xp_reps rep lb VCAS VCAS sg13_hv_pmos w=0.5u l=0.45u
xp_vps vp lb VCAS VCAS sg13_hv_pmos w=0.5u l=0.45u

* stack helper in the settling window, nine times the stack at nine times its current
xp_rx rxs pb VCAS VCAS sg13_hv_pmos w=9u l=2u
xp_rxs rmid ta rxs VCAS sg13_hv_pmos w=2u l=0.45u
xn_rm1x rmid rmid rm2x VSS sg13_hv_nmos w=9u l=1u
xn_rm2x rm2x rm2x rmxs VSS sg13_lv_nmos w=6.3u l=2u
xn_rmxs rmxs tb VSS VSS sg13_hv_nmos w=4u l=0.45u

* follower onto vgc
xp_q VGC pb VCAS VCAS sg13_hv_pmos w=10u l=2u  ; 2.4 uA, ten times the replica
xp_f VSS vp VGC VCAS sg13_hv_pmos w=60u l=0.45u ng=12

* boost pull-up
* an nmos follower from vcas stops near 1.1 v at fast, below the replica, so vgc is pulled up by a timed switch and the follower only sinks.
* the resistor makes the charge an rc step toward vcas, so the short window at fast stops it near the replica's value.
xp_up1 up pug VCAS VCAS sg13_hv_pmos w=50u l=0.45u ng=10
xp_up2 up pug VCAS VCAS sg13_hv_pmos w=50u l=0.45u ng=10
xp_up3 up pug VCAS VCAS sg13_hv_pmos w=50u l=0.45u ng=10
xp_up4 up pug VCAS VCAS sg13_hv_pmos w=50u l=0.45u ng=10
xr_up up VGC VSS rppd w=20u l=8.4u b=0  ; 110 ohm, with 110 pF about 14 ns

* settling window
* the clears hang on lag, which falls at once, because clears on enb held en near 0.6 v at slow against the rc loads
xr_dly2 en dly2 VSS rppd w=0.5u l=500u b=0  ; about 0.6 us at tt, past the sequencer's release
xc_dly2 dly2 VSS cap_cmim w=40u l=40u
xn_d2clr dly2 lag VSS VSS sg13_hv_nmos w=1u l=0.45u
xn_d2b d2b dly2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xp_d2b d2b dly2 VDD VDD sg13_hv_pmos w=2u l=0.45u
xn_wa2 winb en wn2 VSS sg13_hv_nmos w=2u l=0.45u
xn_wb2 wn2 d2b VSS VSS sg13_hv_nmos w=2u l=0.45u
xp_wa2 winb en VDD VDD sg13_hv_pmos w=2u l=0.45u
xp_wb2 winb d2b VDD VDD sg13_hv_pmos w=2u l=0.45u
xn_win win winb VSS VSS sg13_hv_nmos w=2u l=0.45u
xp_win win winb VDD VDD sg13_hv_pmos w=4u l=0.45u
xn_ta ta win VSS VSS sg13_hv_nmos w=2u l=0.45u
xn_tb tb winb VSS VSS sg13_hv_nmos w=2u l=0.45u
xp_ta ta tb VCAS VCAS sg13_hv_pmos w=1u l=0.45u
xp_tb tb ta VCAS VCAS sg13_hv_pmos w=1u l=0.45u

* follower copy, a fifth at the same density, as the pull-ups' reference
xp_qr vgr pb VCAS VCAS sg13_hv_pmos w=2u l=2u
xp_fr VSS vp vgr VCAS sg13_hv_pmos w=12u l=0.45u ng=2
* vgr is held at vss in sleep and lifted to vcas by the kick, because a hold at vcas in sleep charged the pairs'
* common source through xn_ca and drew a decaying 10 nA from vcas after every sleep entry at fast
xn_vgrh vgr lc VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xn_kta kta kick VSS VSS sg13_hv_nmos w=2u l=0.45u
xn_ktb ktb kickb VSS VSS sg13_hv_nmos w=2u l=0.45u
xp_kta kta ktb VCAS VCAS sg13_hv_pmos w=1u l=0.45u
xp_ktb ktb kta VCAS VCAS sg13_hv_pmos w=1u l=0.45u
xp_vgrk vgr kta VCAS VCAS sg13_hv_pmos w=2u l=0.45u

* vgc pull-up and pull-down in the settling window
* each side's diode carries only the rectified difference of its pair's currents, the mirror giving the other
* side 10% more, so each stops a few mV short of vgr and the two never fight over a standing current.
xn_ca ca vgr ct VSS sg13_hv_nmos w=4u l=0.5u  ; small gates, since vgr has only a 0.5 uA leg
xn_cb cb VGC ct VSS sg13_hv_nmos w=4u l=0.5u
* the switch sits at the pair's sources, so the resistor's capacitance is not charged through the pair in sleep
xn_cs ct tb cts VSS sg13_hv_nmos w=4u l=0.45u
xr_ct cts VSS VSS rppd w=1u l=200u b=0  ; about 15 uA while the window is open
xp_db cb cb VCAS VCAS sg13_hv_pmos w=2u l=0.45u
xp_mb ca cb VCAS VCAS sg13_hv_pmos w=2.2u l=0.45u
xp_da ca ca VCAS VCAS sg13_hv_pmos w=2u l=0.45u
xp_caoff ca tb VCAS VCAS sg13_hv_pmos w=1u l=0.45u
xp_cboff cb tb VCAS VCAS sg13_hv_pmos w=1u l=0.45u
xp_lu1 VGC ca VCAS VCAS sg13_hv_pmos w=50u l=0.45u ng=10  ; a hundred times the diode
xp_lu2 VGC ca VCAS VCAS sg13_hv_pmos w=50u l=0.45u ng=10
xp_lu3 VGC ca VCAS VCAS sg13_hv_pmos w=50u l=0.45u ng=10
xp_lu4 VGC ca VCAS VCAS sg13_hv_pmos w=50u l=0.45u ng=10


xn_ca2 ca2 vgr ct2 VSS sg13_hv_nmos w=4u l=0.5u
xn_cb2 cb2 VGC ct2 VSS sg13_hv_nmos w=4u l=0.5u
xn_cs2 ct2 tb cts2 VSS sg13_hv_nmos w=4u l=0.45u
xr_ct2 cts2 VSS VSS rppd w=1u l=200u b=0
xp_da2 ca2 ca2 VCAS VCAS sg13_hv_pmos w=4u l=0.45u
xp_ma2 cb2 ca2 VCAS VCAS sg13_hv_pmos w=4.4u l=0.45u
xp_db2 cb2 cb2 VCAS VCAS sg13_hv_pmos w=4u l=0.45u
xp_mo dd cb2 VCAS VCAS sg13_hv_pmos w=4u l=0.45u
xn_dd dd dd VSS VSS sg13_hv_nmos w=2u l=0.45u
xp_ca2off ca2 tb VCAS VCAS sg13_hv_pmos w=1u l=0.45u
xp_cb2off cb2 tb VCAS VCAS sg13_hv_pmos w=1u l=0.45u
xn_ddoff dd ta VSS VSS sg13_hv_nmos w=1u l=0.45u
xn_ld1 VGC dd VSS VSS sg13_hv_nmos w=50u l=0.45u ng=10
xn_ld2 VGC dd VSS VSS sg13_hv_nmos w=50u l=0.45u ng=10

* cascode gate held at vss in sleep
xn_g VGC lc VSS VSS sg13_hv_nmos w=10u l=0.45u

* sink bias
xp_sn snp VCP VDD VDD sg13_lv_pmos w=1.8u l=0.5u
xp_snc VSN enb snp VDD sg13_hv_pmos w=1u l=0.45u
xn_sn VSN VSN VSS VSS sg13_hv_nmos w=1u l=1u  ; about 1.3 uA, mirrored 7 to 1 into the 9 uA sink
xn_snc VSN enb VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends tx_bias
