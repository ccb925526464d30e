rieta core: early and late steps through kit inverters into the core, switch gate at vdd/2
.param vdd=1.2 vcas=1.8

* supplies through bond wires, the driver's apart from l1's as at the top level
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_bond 0.2
lvdd vdd_bond vdd 1n
vvdrv vdrv_src 0 {vdd}
rvdrv vdrv_src vdrv_bond 0.2
lvdrv vdrv_bond vdrv 1n
rvss 0 vss_bond 0.2
lvss vss_bond vss 1n
vvgc vgc 0 {vcas}

* early rises and late falls 250 ps later at the core, each through three kit inverter stages, so the gate
* reaches its top and both edges show
vlogic logic 0 {vdd}
vearly early_in 0 pwl(0 {vdd} 100p {vdd} 140p 0)
vlate late_in 0 pwl(0 0 350p 0 390p {vdd})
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

* the driver supply's own decoupling, 8 x 3.76 pF, as tx_supply holds more of it at the top level
xcdrv1 vdrv vss cap_cmim w=50u l=50u
xcdrv2 vdrv vss cap_cmim w=50u l=50u
xcdrv3 vdrv vss cap_cmim w=50u l=50u
xcdrv4 vdrv vss cap_cmim w=50u l=50u
xcdrv5 vdrv vss cap_cmim w=50u l=50u
xcdrv6 vdrv vss cap_cmim w=50u l=50u
xcdrv7 vdrv vss cap_cmim w=50u l=50u
xcdrv8 vdrv vss cap_cmim w=50u l=50u

* core and a lumped network into 50 ohm
xdut vdrv vss early late vgc vss d x out tx_pa_core
xcoil1 vdd d rieta_ind l=0.24n
xcoil2 d x rieta_ind l=0.58n
xcoil3 out vss rieta_ind l=3.4n
rload out vss 50

.options method=gear reltol=1e-4
.save v(early) v(xdut.g) v(vss)
.tran 1p 1n
.control
set num_threads=1
run
wrdata core.dat v(early) v(xdut.g) v(vss)
.endc
.end
