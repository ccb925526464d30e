rieta pulse: one trigger 2 us after wake-up, bias at its DC level, 50 ohm load
.param vdd=1.2 vcas=1.8 iref=10u lead=1
.include ../circuits/rieta_tx.sp
.include fixture.inc

* the clock stops after eight periods, two edges after the sequencer releases the trigger
vclk clk_in 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n 8)
vrst rst_in 0 {vdd}
ven en_in en_awake pwl(0 0 2n 0 2.1n {vdd})
ven_awake en_awake 0 0
vtrig trig_in 0 pwl(0 0 2002n 0 2002.05n {vdd})
.csparam en_level={vdd}

.save v(trig_pin) v(out) v(xdut.d) v(xdut.xpa.mid) v(vss_pin) v(xdut.vgc) v(xdut.vdrv) v(xdut.vcn) v(rdy_pin) v(xdut.bias_en) v(en_awake)
.tran 20p 2005n 0 0.5n
.control
set num_threads=1

* wrdata prints times to numdgt digits, and the init's ten merge the sub-femtosecond steps
* that ngspice takes after a breakpoint near 2 us into one time
set numdgt=15

* awake operating point
* a plain op with EN high does not converge with tx_bias's settling window, since gmin and source stepping
* both fail, so EN is swept up from sleep and the sweep's last point is taken
dc ven_awake 0 $&en_level 0.04
let top = length(v(en_awake)) - 1
let en = v(en_awake)[top]
let vgc = v(xdut.vgc)[top]
let vdrv = v(xdut.vdrv)[top]
let vcn = v(xdut.vcn)[top]
let bias_en = v(xdut.bias_en)[top]
print en vgc vdrv vcn bias_en > awake_dc.txt
alter ven_awake dc = 0

run
wrdata pulse.dat v(trig_pin) v(out) v(xdut.d) v(xdut.xpa.mid) v(vss_pin) v(xdut.vgc) v(xdut.vdrv) v(xdut.vcn) v(rdy_pin)
.endc
.end
