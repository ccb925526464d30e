rieta wake-up: trigger held high before enable, one more pulse after release
.param vdd=1.2 vcas=1.8 iref=10u lead=1
.include ../circuits/rieta_tx.sp
.include fixture.inc

vclk clk_in 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
vrst rst_in 0 {vdd}
ven en_in 0 pwl(0 0 10n 0 10.1n {vdd})
vtrig trig_in 0 pwl(0 {vdd} 185n {vdd} 185.05n 0 195n 0 195.05n {vdd})

.save v(en_pin) v(out)
.tran 20p 198n
.control
set num_threads=1
run
wrdata wakeup.dat v(en_pin) v(out)
.endc
.end
