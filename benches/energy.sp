rieta energy: five triggers at 10 MHz after wake-up
.param vdd=1.2 vcas=1.8 iref=10u lead=1
.include ../circuits/rieta_tx.sp
.include fixture.inc

vclk clk_in 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
vrst rst_in 0 {vdd}
ven en_in 0 pwl(0 0 2n 0 2.1n {vdd})
vtrig trig_in 0 pwl(0 0 170n 0 170.05n {vdd} 190n {vdd} 190.05n 0 270n 0 270.05n {vdd} 290n {vdd} 290.05n 0 370n 0 370.05n {vdd} 390n {vdd} 390.05n 0 470n 0 470.05n {vdd} 490n {vdd} 490.05n 0 570n 0 570.05n {vdd} 590n {vdd} 590.05n 0)

.save v(trig_pin) v(vdd_src) i(vvdd) v(vcas_src) i(vvcas) v(vref_src) i(vvref) i(l.xdut.xlead_l1s.llead)
.tran 20p 680n
.control
set num_threads=1
run
wrdata energy.dat v(trig_pin) v(vdd_src) i(vvdd) v(vcas_src) i(vvcas) v(vref_src) i(vvref)
wrdata coil.dat i(l.xdut.xlead_l1s.llead)
.endc
.end
