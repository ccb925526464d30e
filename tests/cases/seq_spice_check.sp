* rieta_seq gate-level netlist on kit cells, wake-up count and asynchronous clear
*
* run from a folder that holds the kit's .spiceinit, after `make seq`:
*   ngspice -b tests/cases/seq_spice_check.sp
* clk rises at 10 ns + k 25 ns. trig_en must rise on the fifth gated edge after
* each release (two sync edges and three counted edges) and fall with en or rst_n
* without waiting for a clock edge:
*   en up at 20 ns                    -> trig_en up at 135 ns
*   en low 200 to 215 ns (covers 210) -> trig_en down at 200 ns, up at 335 ns
*   en low 345 to 355 ns (no edge)    -> trig_en down at 345 ns, up at 460 ns
*   rst_n low 470 to 475 ns           -> trig_en down at 470 ns, up at 585 ns
*   en low from 650 ns                -> trig_en and bias_en down at 650 ns, gclk held low

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/rieta_seq.spice

.param vdd=1.2
.temp 27
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 12.4n 25n)
ven en 0 pwl(0 0 20n 0 20.1n {vdd} 200n {vdd} 200.1n 0 215n 0 215.1n {vdd}
+ 345n {vdd} 345.1n 0 355n 0 355.1n {vdd} 650n {vdd} 650.1n 0)
vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd} 470n {vdd} 470.1n 0 475n 0 475.1n {vdd})

xdut vdd 0 clk rst_n en bias_en trig_en rdy rieta_seq
cbias bias_en 0 5f
ctrig trig_en 0 5f
crdy rdy 0 5f

.control
set num_threads=1
tran 20p 720n
meas tran trig_up1 when v(trig_en)=0.6 rise=1
meas tran trig_up2 when v(trig_en)=0.6 rise=2
meas tran trig_up3 when v(trig_en)=0.6 rise=3
meas tran trig_up4 when v(trig_en)=0.6 rise=4
meas tran trig_down1 when v(trig_en)=0.6 fall=1
meas tran trig_down2 when v(trig_en)=0.6 fall=2
meas tran trig_down3 when v(trig_en)=0.6 fall=3
meas tran trig_down4 when v(trig_en)=0.6 fall=4
meas tran rdy_up1 when v(rdy)=0.6 rise=1
meas tran bias_up when v(bias_en)=0.6 rise=1
meas tran bias_down when v(bias_en)=0.6 fall=1
meas tran trig_sleep_max max v(trig_en) from=660n to=720n
meas tran bias_sleep_max max v(bias_en) from=660n to=720n
meas tran gclk_sleep_max max v(xdut.gclk) from=660n to=720n
meas tran gclk_short_max max v(xdut.gclk) from=201n to=214n
wrdata seq_spice_check.dat v(clk) v(en) v(rst_n) v(trig_en) v(rdy) v(bias_en) v(xdut.gclk)
.endc

.end
