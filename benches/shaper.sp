rieta shaper: one 5 ns trigger pulse through shaper, tapers, combiner and inverter 6 to the switch gate
.param vdd=1.2 vcas=1.8 iref=10u

* supplies through bond wires
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_bond 0.2
lvdd vdd_bond vdd 1n
vvcas vcas_src 0 {vcas}
rvcas vcas_src vcas_bond 0.2
lvcas vcas_bond vcas 1n
rvss 0 vss_bond 0.2
lvss vss_bond vss 1n

* logic drivers on a supply of their own
vlogic logic 0 {vdd}
vtrig trig_in 0 pwl(0 0 100p 0 150p {vdd} 5.1n {vdd} 5.15n 0)
venable enable_in 0 {vdd}
xbuf_trig trig trig_in logic 0 sg13g2_buf_4
xbuf_trig_en trig_en enable_in logic 0 sg13g2_buf_1
xbuf_bias_en bias_en enable_in logic 0 sg13g2_buf_1

* reference mirror on a supply of its own
vref ref 0 {vdd}
iref_leg ref_diode 0 {iref}
xmref_diode ref_diode ref_diode ref ref sg13_lv_pmos w=8u l=2u
xmref_out iref ref_diode ref ref sg13_lv_pmos w=8u l=2u

* bias, driver supply, shaper, tapers and core with the top level's wire loads
xbias vdd vcas vss iref bias_en vcn vcp vgc vsn tx_bias
xsupply vdd vss bias_en vdrv tx_supply
xshaper vdrv vss trig trig_en vcn vcp early late tx_shaper
xdriver vdrv vss early late early_d late_d tx_driver
xpa vdrv vss early_d late_d vgc vsn d x out tx_pa_core
cw_early early vss 6f
cw_late late vss 6f
cw_early_d early_d vss 15f
cw_late_d late_d vss 15f
cw_vcn vcn vss 20f
cw_vcp vcp vss 20f
xdecap vdd vss vgc tx_decap
l1 vdd d1 0.25n
r1 d1 d 0.16
rload out vss 50
l3 out vss 1.69n

.options method=gear reltol=1e-4
.save v(trig) v(xpa.g) v(vss)
.tran 5p 5.8n
.control
set num_threads=1
run
wrdata shaper.dat v(trig) v(xpa.g) v(vss)
.endc
.end
