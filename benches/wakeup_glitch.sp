rieta wake-up after a 15 ns low pulse on enable, shorter than one clock period
.param vdd=1.2 vcas=1.8 iref=10u lead=1
.include ../circuits/rieta_tx.sp
.include fixture.inc

vclk clk_in 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
vrst rst_in 0 {vdd}
ven en_in 0 pwl(0 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0 75n 0 75.1n {vdd})
vtrig trig_in 0 pwl(0 {vdd} 250n {vdd} 250.05n 0 260n 0 260.05n {vdd})

.save v(en_pin) v(out)
.tran 20p 263n
.control
set num_threads=1
run
wrdata wakeup.dat v(en_pin) v(out)
.endc
.end
