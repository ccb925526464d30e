rieta shaper: one trigger edge through shaper and driver to the switch gate
.param vdd=1.2 vcas=1.8
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/tx_bias.sp
.include ../circuits/tx_shaper.sp
.include ../circuits/tx_driver.sp
.include ../circuits/tx_pa_core.sp
.include ../circuits/tx_decap.sp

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
vtrig trig_in 0 pwl(0 0 20p 0 70p {vdd})
venable enable_in 0 {vdd}
xbuf_trig trig trig_in logic 0 sg13g2_buf_4
xbuf_trig_en trig_en enable_in logic 0 sg13g2_buf_1
xbuf_bias_en bias_en enable_in logic 0 sg13g2_buf_1

* reference mirror on a supply of its own
vref ref 0 {vdd}
iref_leg ref_diode 0 10u
xmref_diode ref_diode ref_diode ref ref sg13_lv_pmos w=8u l=2u
xmref_out iref ref_diode ref ref sg13_lv_pmos w=8u l=2u

* transmitter front end, drain network lumped
xbias vdd vcas vss iref bias_en vcn vcp vgc tx_bias
xshaper vdd vss trig trig_en vcn vcp pulse tx_shaper
xdriver vdd vss pulse drive tx_driver
xpa vdd vss drive vgc d x out tx_pa_core
cw_pulse pulse vss 6f
cw_drive drive vss 15f
xdecap vdd vss vgc tx_decap
l1 vdd d1 0.25n
r1 d1 d 0.16
rload out vss 50
l3 out vss 1.69n

* the operating point settles the bias, so the edge needs no long start
.options method=gear reltol=1e-4
.save v(xpa.g) v(vss)
.tran 1p 1.2n
.control
set num_threads=1
run
wrdata shaper.dat v(xpa.g) v(vss)
.endc
.end
