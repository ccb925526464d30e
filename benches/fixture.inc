* bench supplies, each through 0.2 ohm and 1 nH
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_bond 0.2
lvdd vdd_bond vdd_pin 1n
vvcas vcas_src 0 {vcas}
rvcas vcas_src vcas_bond 0.2
lvcas vcas_bond vcas_pin 1n
rvss 0 vss_bond 0.2
lvss vss_bond vss_pin 1n

* logic drivers on a supply of their own
vlogic logic_src 0 {vdd}
xbuf_en en_pin en_in logic_src 0 sg13g2_buf_4
xbuf_clk clk_pin clk_in logic_src 0 sg13g2_buf_4
xbuf_rst rst_pin rst_in logic_src 0 sg13g2_buf_4
xbuf_trig trig_pin trig_in logic_src 0 sg13g2_buf_4

* reference mirror on a supply of its own, so a cut path lets the pin rise no higher than vdd
vvref vref_src 0 {vdd}
iref_leg ref_diode 0 {iref}
xmref_diode ref_diode ref_diode vref_src vref_src sg13_lv_pmos w=8u l=2u
xmref_out ref_out ref_diode vref_src vref_src sg13_lv_pmos w=8u l=2u
viref ref_out iref_pin 0

* macro and antenna port, the 50 ohm returned at the macro's ground as a ground-signal-ground probe would
xdut vdd_pin vcas_pin vss_pin iref_pin en_pin clk_pin rst_pin trig_pin rdy_pin out rieta_tx lead={lead}
rload out vss_pin 50
crdy rdy_pin 0 10f
