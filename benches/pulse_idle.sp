rieta pulse after a microsecond awake and idle
.param vdd=1.2 vcas=1.8 iref=10u lead=1
.include ../circuits/rieta_tx.sp
.include fixture.inc

vclk clk_in 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
vrst rst_in 0 {vdd}
ven en_in 0 pwl(0 0 2n 0 2.1n {vdd})
vtrig trig_in 0 pwl(0 0 1070n 0 1070.05n {vdd})

.save v(trig_pin) v(out) v(xdut.d) v(xdut.xpa.mid) v(vss_pin) v(xdut.vgc)
.tran 20p 1073n
.control
set num_threads=1
run
wrdata pulse.dat v(trig_pin) v(out) v(xdut.d) v(xdut.xpa.mid) v(vss_pin) v(xdut.vgc)
.endc
.end
