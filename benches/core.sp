rieta core: early and late steps through kit inverters into the core, switch gate at vdd/2
.param vdd=1.2 vcas=1.8

* supplies through bond wires
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_bond 0.2
lvdd vdd_bond vdd 1n
rvss 0 vss_bond 0.2
lvss vss_bond vss 1n
vvgc vgc 0 {vcas}

* early rises and late falls 90 ps later at the core, each through three kit inverter stages
vlogic logic 0 {vdd}
vearly early_in 0 pwl(0 {vdd} 100p {vdd} 140p 0)
vlate late_in 0 pwl(0 0 190p 0 230p {vdd})
xe1 early_a early_in logic 0 sg13g2_inv_4
xe2 early_b early_a logic 0 sg13g2_inv_16
xl1 late_a late_in logic 0 sg13g2_inv_4
xl2 late_b late_a logic 0 sg13g2_inv_16
xe3 early early_b logic 0 sg13g2_inv_16
xe4 early early_b logic 0 sg13g2_inv_16
xe5 early early_b logic 0 sg13g2_inv_16
xe6 early early_b logic 0 sg13g2_inv_16
xl3 late late_b logic 0 sg13g2_inv_16
xl4 late late_b logic 0 sg13g2_inv_16
xl5 late late_b logic 0 sg13g2_inv_16
xl6 late late_b logic 0 sg13g2_inv_16

* core and a lumped network into 50 ohm
xdut vdd vss early late vgc vss d x out tx_pa_core
xcoil1 vdd d rieta_ind l=0.102n
xcoil2 d x rieta_ind l=0.271n
xcoil3 out vss rieta_ind l=1.6n
rload out vss 50

.options method=gear reltol=1e-4
.save v(early) v(xdut.g) v(vss)
.tran 1p 800p
.control
set num_threads=1
run
wrdata core.dat v(early) v(xdut.g) v(vss)
.endc
.end
