rieta enable falling near a trigger, swept outside CI
.param vdd=1.2 vcas=1.8 iref=10u lead=1 delta=0.2n
.include ../circuits/rieta_tx.sp
.include fixture.inc

vclk clk_in 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
vrst rst_in 0 {vdd}
ven en_in 0 pwl(0 0 2n 0 2.1n {vdd} 170n {vdd} 170.05n 0)
vtrig trig_in 0 pwl(0 0 {170n+delta} 0 {170.05n+delta} {vdd})

.save v(en_pin) v(trig_pin) v(xdut.xpa.g) v(xdut.d) v(xdut.xpa.mid) v(vss_pin)
.tran 10p 175n
.control
set num_threads=1
run
wrdata enfall.dat v(en_pin) v(trig_pin) v(xdut.xpa.g) v(xdut.d) v(xdut.xpa.mid) v(vss_pin)
.endc
.end
