rieta sleep: enable low, clock running, currents from a transient
.param vdd=1.2 vcas=1.8 iref=10u lead=1
.include ../circuits/rieta_tx.sp
.include fixture.inc

vclk clk_in 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
vrst rst_in 0 {vdd}
ven en_in 0 0
vtrig trig_in 0 0

.save i(vvdd) i(vvcas) i(viref) v(iref_pin)
.tran 0.1n 250n
.control
set num_threads=1
run
wrdata sleep.dat i(vvdd) i(vvcas) i(viref) v(iref_pin)
.endc
.end
