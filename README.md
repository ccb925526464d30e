# Rieta

Rieta is an impulse-radio UWB pulse-generator hard macro on IHP SG13G2 for a short-range radar that senses vital signs and
fine movement. A rising edge on TRIG fires one pulse of about 0.3 ns into a 50 ohm antenna port, with a peak-to-peak swing
above the 1.2 V supply. The swing comes from wideband passive amplification. A thin-oxide switch under a thick-oxide cascode
pulls the drain low for one 90 ps trapezoid, and the drain's parallel L1-C1 load is absorbed into a two-section bandpass
network that is designed for both states of the switch, so the energy left in L1 after turn-off also reaches the load
(Gao and Moez, "A High-Voltage UWB Pulse Generator Using Passive Amplification in 65-nm CMOS", sections III-B to III-D).
The macro sleeps between bursts and wakes through a sequencer that counts reference-clock cycles before it releases the
trigger.

```
          EN  CLK  RST_N                 TRIG
           |   |    |                     |
        +--v---v----v--+  trig_en   +-----v------------+   +-----------+   +---------------------------+
        |  rieta_seq   |----------->| tx_shaper        |-->| tx_driver |-->| tx_pa_core                |
        |  kit cells   |  bias_en   | gate, starved    |   | inv 1..4  |   | inv 5..6, M1 lv switch,   |
        +------+-------+---+        | delay, NOR       |   +-----------+   | M2 hv cascode, C1 C2 C3   |
               |           |        +-----^------------+                   +---+-----+-----+-----------+
              RDY          |              | vcn, vcp                           D     X    OUT
                           |        +-----+-----+                              |     |     |
                 IREF ---->+------->|  tx_bias  |--- vgc        VDD--L1--------+--L2-+--C3-+--> 50 ohm
                                    +-----------+                                          L3 to VSS
```

RESULTS_TABLE

## Running

The kit, ngspice, Yosys and `signoff` must be installed (`signoff` is the project's sign-off command and is not part of
this repository). Only a run whose last line is `SIGNOFF PASS` is signed off.

| command | what it does |
|---|---|
| `make` | synthesises the sequencer onto the kit's standard cells and writes its transistor netlist |
| `make test` | runs the measurement tests, then `signoff run` on every configuration in `signoff/` |
| `make enfall` | sweeps TRIG across the fall of EN at the slow and fast corners (outside CI) |

`.ci/run` installs the packages that these need and runs `make test`. Open items are listed in `signoff/pending`, which CI
prints.

## Files

| folder | contents |
|---|---|
| circuits/ | one subcircuit a block, the top level `rieta_tx` and the lumped coil models |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks and the command benches for the optimum load and the Bode-Fano estimate |
| measure/ | the measurements that the benches' scripts run, with their tests in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the notes on design failures |
