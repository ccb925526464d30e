rieta burst: thirty triggers at 10 MHz from the trigger release, about 3 us
.param vdd=1.2 vcas=1.8 iref=10u lead=1
.include ../circuits/rieta_tx.sp
.include fixture.inc

* clock stops after the sixth period, once RDY has risen on its fifth edge after EN, so the steps between pulses
* are not held down by clock edges
vclk clk_in 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n 6)
vrst rst_in 0 {vdd}
ven en_in 0 pwl(0 0 2n 0 2.1n {vdd})
vtrig trig_in 0 pulse(0 {vdd} 130n 50p 50p 20n 100n 30)

.save v(trig_pin) v(rdy_pin) v(out) v(xdut.d) v(xdut.xpa.mid) v(vss_pin) v(xdut.vgc)
+ v(vdd_pin) i(vvdd) v(vcas_pin) i(vvcas) v(vref_src) i(viref)

* a 2 ns step limit stopped a 3 us run with "timestep too small" on a trigger edge
.tran 20p 3140n 0 0.5n
.control
set num_threads=1
run
wrdata burst.dat v(trig_pin) v(rdy_pin) v(out) v(xdut.d) v(xdut.xpa.mid) v(vss_pin) v(xdut.vgc)
+ v(vdd_pin) i(vvdd) v(vcas_pin) i(vvcas) v(vref_src) i(viref)
.endc
.end
