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

## Results

Figures from `signoff run signoff/rieta.toml` on commit "Energy bench fires five triggers; pending list; enable-fall make
target", run on 2026-12-22 in a fresh clone. Every figure is from the schematic (transistors, kit passives, lumped coils,
estimated leads and wire loads). No layout is drawn yet and the model is not written, so no figure is extracted or from
the model. Corners: tt (1.2 V, 27 C, VCAS 1.8 V), slow (ss, 1.08 V, -40 C, VCAS 1.71 V, passives wcs) and fast (ff,
1.32 V, 85 C, VCAS 1.89 V, passives bcs).

| figure | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| Vpp into 50 ohm (V) | at least 1.6 | 1.80 | 0.077 | 2.00 | open at slow |
| Vpp over VDD | at least 1.0 | 1.50 | 0.07 | 1.51 | met at tt (function_tt), open at slow |
| energy in 3.1 to 10.6 GHz (%) | at least 70 | 87.6 | 36.2 | 87.4 | open at slow |
| supply energy per pulse at 10 MHz (pJ) | at most 40 | 20.2 | | | met |
| wake-up, EN to a settled pulse (ns) | at most 200 | 115.9 | no value | 115.7 | open at slow |
| sleep current, all supplies (uA) | at most 5 | 0.52 | 0.44 | 2.26 | met |
| M1 drain-source peak (V) | at most 1.32 | 1.286 | 1.101 | 1.389 | open at fast |
| M2 drain-source peak (V) | at most 3.3 | 1.20 | 1.08 | 1.32 | met |
| switch gate width at half height (ps) | 75 to 105 | 102.5 | 95.4 | 93.4 | met |
| width over mismatch, 30 samples x 4 (ps) | 75 to 105 | 25 to 132 | | | open |
| pulse duration to 10 % envelope (ns) | stretch, at most 1.0 | 0.24 | 0.47 | 0.27 | met |
| Vpp stretch goal (V) | stretch, 2.4 at tt | 1.80 | | | missed |
| optimum load of the stack (ohm) | inside 2 to 60 | 11.4 | 26.5 | | met |
| Bode-Fano fractional bandwidth at -10 dB | at least 1.095 | 6.84 | 2.87 | | met |
| PSD at 1 MHz PRF (dBm/MHz) | at most -41.3 | | | | model not built |

The mismatch row ran at the typical process corner at 1.08 and 1.32 V and at -40 and 85 C. At 1.08 V and -40 C the width
spread from 25 to 132 ps and 3 samples gave no single pulse, at 1.32 V and 85 C it spread from 92 to 114 ps. The slow
corner forms no pulse because the switch gate pulse sits on the cliff of the six-inverter taper
(see the design note on the slow-corner cliff), and M1's peak at fast comes from the cascode gate sitting at VCAS
(see the note on the middle node). Both are listed in `signoff/pending` with the fixes that are not built yet.

CPU time of that run, one thread per ngspice run, 25.2 core-minutes in all and 4 min 44 s of wall time on 6 cores:

| bench | runs | CPU (min) |
|---|---|---|
| pulse | 3 | 4.0 |
| shaper | 123 | 6.8 |
| energy | 1 | 4.7 |
| wakeup | 3 | 4.9 |
| sleep | 3 | 3.1 |
| sweep | 2 | 0.8 |
| fano | 2 | 0.8 |

The last run of `.ci/run` on a fresh clone with an empty HOME took 353 s of wall time on 8 cores (2026-12-22, exit 0, 131 tests passed, SIGNOFF OPEN).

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
