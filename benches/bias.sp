rieta bias: wake-up of tx_bias into the cascode gate's decoupling and the switch stack, then back to sleep
.param vdd=1.2 vcas=1.8

* bias supplies, each through 0.2 ohm and 1 nH, kept apart from the load's vdd so their currents read alone
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_bond 0.2
lvdd vdd_bond vdd 1n
vvcas vcas_src 0 {vcas}
rvcas vcas_src vcas_bond 0.2
lvcas vcas_bond vcas 1n
vvdl vdl_src 0 {vdd}
rvdl vdl_src vdl_bond 0.2
lvdl vdl_bond vdl 1n
rvss 0 vss_bond 0.2
lvss vss_bond vss 1n

* logic drivers on a supply of their own
vlogic logic 0 {vdd}
ven en_pwl 0 pwl(0 0 200n 0 200.1n {vdd} 3.2u {vdd} 3.2001u 0)
* held high for the operating point that gives vgc's dc value, then zeroed for the transient
vop en_in en_pwl {vdd}
vlow low_in 0 0
xbuf_en bias_en en_in logic 0 sg13g2_buf_1
xbuf_trig trig low_in logic 0 sg13g2_buf_4
xbuf_trig_en trig_en low_in logic 0 sg13g2_buf_1

* reference mirror on a supply of its own
vref ref 0 {vdd}
iref_leg ref_diode 0 10u
xmref_diode ref_diode ref_diode ref ref sg13_lv_pmos w=8u l=2u
xmref_out ref_out ref_diode ref ref sg13_lv_pmos w=8u l=2u
viref ref_out iref 0

* bias under test, with the shaper on vcn and vcp and the driver holding the switch gate low; the shaper, driver and
* core sit on the switched supply as in the macro, because vdrv's ramp at wake-up reaches vcp through the shaper
xbias vdd vcas vss iref bias_en vcn vcp vgc vsn tx_bias
xsupply vdl vss bias_en vdrv tx_supply
xshaper vdrv vss trig trig_en vcn vcp early late tx_shaper
xdriver vdrv vss early late early_d late_d tx_driver
xpa vdrv vss early_d late_d vgc vsn d x out tx_pa_core
xdecap vl1d vss vgc tx_decap

* coils and leads as in the top level
xl1 l1a l1b rieta_ind l=0.19n
xl2 l2a l2b rieta_ind l=0.33n
xl3 l3a l3b rieta_ind l=3.0n
xlead_feed vdl vl1 rieta_lead l=66p r=0.11
xlead_decap vl1 vl1d rieta_lead l=13p r=0.022
xlead_l1s vl1 l1a rieta_lead l=26p r=0.044
xlead_l1d l1b d rieta_lead l=26p r=0.044
xlead_l2d d l2a rieta_lead l=26p r=0.044
xlead_l2x l2b x rieta_lead l=26p r=0.044
xlead_l3o out l3a rieta_lead l=26p r=0.044
xlead_l3s l3b vss rieta_lead l=26p r=0.044
rload out vss 50

* wire loads
cw_bias_en bias_en vss 30f
cw_vcn vcn vss 20f
cw_vcp vcp vss 20f
cw_vsn vsn vss 20f
cw_vgc vgc vss 40f

.save v(bias_en) v(vgc) v(xpa.mid) v(iref) v(vcn) i(vvdd) i(vvcas)
.control
set num_threads=1
op
wrdata bias_op.dat v(vgc) v(xpa.mid)
alter vop dc=0
tran 0.2n 3.6u
wrdata bias.dat v(bias_en) v(vgc) v(xpa.mid) v(iref) v(vcn) i(vvdd) i(vvcas)
.endc
.end
