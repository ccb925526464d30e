# Rieta

Rieta is an impulse-radio UWB pulse-generator hard macro on IHP SG13G2 for a short-range radar that senses vital signs and
fine movement. A rising edge on TRIG fires one pulse of about 0.4 ns into a 50 ohm antenna port, with a peak-to-peak swing
above the 1.2 V supply. The swing comes from wideband passive amplification. A thin-oxide switch under a thick-oxide cascode
pulls the drain low for one 90 ps trapezoid, and the drain's parallel L1-C1 load is absorbed into a two-section bandpass
network that is designed for both states of the switch, so the energy left in L1 after turn-off also reaches the load
(Gao and Moez, "A High-Voltage UWB Pulse Generator Using Passive Amplification in 65-nm CMOS", sections III-B to III-D).
The macro sleeps between bursts and wakes through a sequencer that counts reference-clock cycles before it releases the
trigger.

```
          EN  CLK  RST_N                 TRIG
           |   |    |                     |
        +--v---v----v--+  trig_en   +-----v------------+ early +-----------+  +-----------------------------+
        |  rieta_seq   |----------->| tx_shaper        |------>| tx_driver |->| tx_pa_core                  |
        |  kit cells   |  bias_en   | Schmitt, gate,   | late  | two 4-inv |->| NAND (stage 5), inv 6,      |
        +------+-------+---+---+    | starved delay    |------>| tapers    |  | M1 lv, M2 hv, sink, C1-C3   |
               |           |   |    +-----^------------+       +-----------+  +--+------+------+-------------+
              RDY          |   |          | vcn, vcp                             D      X      OUT
                           |   +--> tx_supply: vdrv for the shaper, tapers,   |      |      |
                           |        stage 5 and inv 6, cut in sleep       VDD--L1--+--L2--+--C3--+--> 50 ohm
                 IREF ---->+------->  tx_bias: mirror, vgc from a replica,                         L3 to VSS
                                      sink bias vsn
```

The pulse is formed in the last two stages. The early step and the inverted late step travel as full-swing steps
through two matched tapers, and a NAND of the two, followed by inverter 6, makes the trapezoid at the switch gate. The
driver runs on its own supply, vdrv, behind a thick-oxide header with its own MIM decoupling, so L1's current does not
pull down the driver's supply and the driver does not leak in sleep. The cascode gate comes from a thick-oxide replica
of M2 through a timed pull-up, a settling window that pulls it up or down to a copy of the replica's follower, and the
follower itself, and a 9 uA sink holds the middle node near 0.95 V while awake. A start-up kick brings the replica to
its level within about 100 ns, so the cascode gate is within 0.5 % of its DC value when the trigger is released.

## Results

Figures from `signoff run signoff/rieta.toml` and `signoff run signoff/pa_core.toml` in `.ci/run` on a fresh clone of
commit c097d5e (2026-12-25), the run that the datasheet's tables come from. tx_pa_core (stage 5, inverter 6, the switch stack, the sink, C1 to C3 and the core's decoupling) is drawn
by layout/pa_core.py and every transistor bench simulates its Magic extraction, with Magic's coupling capacitors and
its fingers joined into the schematic's instances. The kit's MOS models put a fixed gate resistance into each
instance, so the grouping sets the cascode's gate resistance, and the figures hold for the joined netlist: with the
fingers as Magic writes them the pulse bench gave 2.907 V and a cascode peak of 1.884 V at tt (`make unjoined`,
2026-12-24, on the drawing of 51cbbf2, before the substrate ties along the stack), against 2.445 V and 1.574 V joined
from that drawing; the datasheet's Electrical characteristics section says what this covers. The core's wiring
resistance is not extracted. The other blocks, the coils, the leads and the decoupling outside
the core are simulated from their schematics. The sign-off table prints "on the schematic" for these rows, because a
configuration of kind models carries no layout of its own; the run's netlists hold the extracted core. The PSD and the
model's Vpp come from the Verilog-A model, whose parameters the model bench takes from block runs at the same corner.
Corners: tt (1.2 V, 27 C, VCAS 1.8 V), slow (ss, 1.08 V, -40 C, VCAS 1.71 V, passives wcs), slow_hot (ss, 1.08 V, 85 C,
VCAS 1.71 V, wcs) and fast (ff, 1.32 V, 85 C, VCAS 1.89 V, bcs). The datasheet, [doc/datasheet.md](doc/datasheet.md),
has the pins, the operating conditions, every row over the four corners, the wake-up and power-down, the model and the
plots.

| figure | limit | tt | slow | slow_hot | fast | from | state |
|---|---|---|---|---|---|---|---|
| Vpp into 50 ohm (V) | at least 1.6 | 2.45 | 2.18 | 1.86 | 2.30 | extracted | met |
| Vpp over VDD | at least 1.0 | 2.04 | 2.02 | 1.72 | 1.74 | extracted | met |
| energy in 3.1 to 10.6 GHz (%) | at least 70 | 94.0 | 92.6 | 92.4 | 96.6 | extracted | met |
| PSD at 1 MHz PRF, highest line in band (dBm/MHz) | at most -41.3 | -59.2 | -60.5 | -61.4 | -59.7 | model | met |
| model Vpp against the transistors (%) | at most 10 | 0.8 | 0.2 | 3.6 | 7.3 | model | met |
| supply energy per pulse at 10 MHz, at the pins (pJ) | at most 40 | 40.96 |  |  |  | extracted | open |
| wake-up, EN to a pulse within 10 % of the settled one (ns) | at most 200 | 116.0 | 116.6 | 116.6 | 115.7 | extracted | met |
| sleep current, all supplies (uA) | at most 5 | 0.50 | 0.44 | 0.44 | 0.83 | extracted | met |
| M1 drain-source peak (V) | at most 1.32 | 1.105 | 1.045 | 1.086 | 1.058 | extracted | met |
| M2 drain-source peak (V) | at most 3.3 | 1.57 | 1.35 | 1.21 | 1.69 | extracted | met |
| switch gate width at VDD/2 (ps) | 75 to 105 | 105.0 | 131.4 | 132.3 | 77.9 | extracted | open at slow and slow_hot |
| width over mismatch, 30 samples x 4 (ps) | 75 to 105 | 89.5 to 128.9 over the 117 of 120 runs that gave a value, 48 outside (most at 1.08 V); 3 runs at 1.32 V and -40 C stopped at the operating point | | | | extracted | open |
| sequencer bench failures | 0 | 0 | | | | RTL and model | met |
| sequencer outputs unknown after reset | 0 | 0 | | | | RTL and netlist | met |
| sequencer setup slack, slow, 5 % derate (ns) | at least 0 | 4.288 | | | | routed | met |
| sequencer hold slack, fast, 5 % derate (ns) | at least 0 | 0.101 | | | | routed | met |
| sequencer routing and antenna violations | 0 | 0 | | | | routed | met |
| pulse duration to 10 % envelope (ns) | stretch, at most 1.0 | 0.40 | 0.40 | 0.40 | 0.38 | extracted | met |
| Vpp stretch goal (V) | stretch, 2.4 at tt | 2.446 | | | | extracted | met |

The pulse, energy and wake-up benches fire their judged pulses 2 us after EN, and each shows the cascode gate (vgc),
the driver supply (vdrv) and the starve bias (vcn) within 0.5 % of their DC values there, against an operating point of
the awake macro in the same deck. Energy is counted at the VDD and VCAS pins and at the IREF pin at the reference
supply's voltage, without the testbench mirror's own diode leg.

Rows of the project's own, from the same runs:

| figure | limit | tt | slow | slow_hot | fast | state |
|---|---|---|---|---|---|---|
| width with 5 ns TRIG edges (ps) | 75 to 105 | 104.9 | 131.6 | 132.3 | 77.8 | open at slow and slow_hot |
| gate excursion after TRIG falls, over VDD | at most 0.25 | 0.00001 | 0.00000 | 0.00001 | 0.00004 | met |
| the same with 5 ns TRIG edges | at most 0.25 | 0.0011 | 0.0015 | 0.0011 | 0.0018 | met |
| vgc 50 ns after bias_en, from its DC value (%) | at most 10 | 0.1 | 15.0 | 8.9 | 12.1 | open at slow and fast |
| vgc 150 ns after bias_en, from its DC value (%) | at most 2 | 0.42 | 0.08 | 0.23 | 0.39 | met |
| vgc at the pulse bench's trigger, from its DC value (%) | at most 0.5 | 0.132 | 0.162 | 0.277 | 0.081 | met |
| vdrv at the pulse bench's trigger, from its DC value (%) | at most 0.5 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | met |
| vcn at the pulse bench's trigger, from its DC value (%) | at most 0.5 | 0.0000 | 0.0018 | 0.0007 | 0.0000 | met |
| vgc at the energy bench's triggers, from its DC value (%) | at most 0.5 | 0.124 |  |  |  | met |
| vgc at the wake-up bench's reference pulse, from its DC value (%) | at most 0.5 | 0.133 | 0.214 | 0.204 | 0.081 | met |
| middle node at rest (V) | at most 1.05 | 1.00 | 0.93 | 0.99 | 0.92 | met |
| tx_bias current from VDD awake (uA) | at most 12 | 6.0 | 5.2 | 4.8 | 7.0 | met |
| tx_bias current from VCAS awake (uA) | at most 5 | 3.4 | 0.4 | 2.5 | 4.4 | met |
| tx_bias current from VCAS asleep (nA) | at most 10 | 0.2 | 0.4 | 1.3 | 4.8 | met |
| optimum load of the stack (ohm) | 2 to 60 | 5.77 | 14.88 | 18.24 |  | met |
| Bode-Fano fractional bandwidth with C1 | at least 1.095 | 5.16 | 1.99 | 1.63 |  | met |
| switch gate rise, drawn core alone (ps) | at most 75 | 46.7 | 65.1 | 66.8 | 36.6 | met |
| switch gate fall, drawn core alone (ps) | at most 75 | 48.2 | 66.6 | 64.0 | 49.0 | met |

The drawn core passes the kit's DRC, matches its schematic in LVS and extracts with 86192 um2 of area, and its
configuration ends in SIGNOFF PASS. The configuration of the whole macro ends in SIGNOFF OPEN: every row and fault
that fails is in `signoff/pending`, with its reason and its best figure. The width rows conflict with Vpp at slow_hot.
A late window that meets the width at every corner leaves Vpp at slow_hot at 1.49 V, because the stack and network
reach 1.6 V there only with a gate near 110 ps (see the note on the width at the slow corners).

Planted faults, each a patch that signoff applies to a copy:

| fault | slip | caught by | result in the sign-off run |
|---|---|---|---|
| late_taper_stage_narrow | stage 2 of the late taper at a tenth of its size | row width | cannot be judged while the width row fails without it (listed); 469 ps at tt by hand |
| l1_decimal_slip | L1 entered ten times too large | row vpp | caught |
| late_path_inverter_missing | one plain inverter of the late path left out, so both steps share a polarity | row fall_quiet | caught |
| seq_count_one_short | the wake-up count compared one short | row seq_bench | caught |
| gate_via_missing (pa_core) | a via missing on the switch gate riser | LVS | caught |

`signoff run signoff/rieta.toml --release` was last tried on 8486055 and ended in SIGNOFF FAIL, as a release must while
items are open. It was not run on this design, and no release is cut.

![tx_pa_core drawn](doc/figures/pa_core_layout.png)

The picture of the drawn core is generated by `make doc/figures/pa_core_layout.png` (layout/plot.py) from the GDS that
`make layout` writes. The driver's stage 5 and inverter 6 sit on the left under the driver's decoupling, the switch
stack in two halves mirrored about the drain bus on the right, with C1 to C3 above it and the sink and the sleep hold
at the right end. A row of substrate ties runs along the whole length of each outer edge of the stack, so that every
part of the cascodes' diffusion, which has no taps of its own, lies within the 20 um of the kit's latch-up rule LU.b
(12.8 um at most by the drawing's dimensions; see the note on substrate ties along the switch stack).

CPU time of the whole macro's configuration in the CI run of c097d5e, one thread per ngspice run, taken for each run
as the time from its deck being written (for a command bench, its first file) to its last file being written (fault
runs not included):

| bench | runs | CPU (min) |
|---|---|---|
| pulse | 4 | 7.2 |
| shaper (4 corners and 120 mismatch samples) | 124 | 26.8 |
| trig_edge | 4 | 1.5 |
| energy | 1 | 3.3 |
| wakeup | 4 | 8.5 |
| sleep | 4 | 5.1 |
| bias | 4 | 6.0 |
| model | 4 | 8.5 |
| sweep | 3 | 0.9 |
| fano | 3 | 0.9 |
| seq_bench, seq_reset | 2 | 0.0 |
| seq_flow (two cores) | 1 | 0.8 of wall time |

The faults took 226 s of wall time in the same run. That run of `.ci/run`, on a fresh clone of c097d5e with an empty
HOME, took 841 s of wall time on 8 cores (2026-12-25, exit 0, 309 tests passed in 20 s on eight workers, SIGNOFF
PASS for pa_core and SIGNOFF OPEN for rieta), and its figures are those in the tables above. The run of 51cbbf2 on
2026-12-24, on a machine that may not be this one, took 1759 s. Its figures differed from these in the third or
fourth digit. The pulse bench at tt on this machine gave that run's 2.445 V and 93.72 % in band with 5551333's drawing
and 2.446 V and 93.95 % with c097d5e's (`signoff sim signoff/rieta.toml pulse --corner tt`, 2026-12-25), so at that
bench and corner the drawing, not the machine, moved them; the other benches were not compared. Its mismatch runs stopped at the operating point for sample 25 at 1.08 V and -40 C and samples 16
and 21 at 1.32 V and -40 C; this run's stopped for samples 16, 20 and 21 at 1.32 V and -40 C (note on the operating
point's first iteration).

## Running

The kit, ngspice, OpenVAF, Icarus, Yosys, OpenROAD-flow-scripts and `signoff` must be installed (`signoff` is the project's sign-off command and is not part of
this repository). Only a run whose last line is `SIGNOFF PASS` is signed off.

| command | what it does |
|---|---|
| `make` | synthesises the sequencer onto the kit's standard cells, draws tx_pa_core, extracts it with Magic through `signoff extract` and joins its fingers into the schematic's instances |
| `make test` | runs the measurement tests, then `signoff run` on every configuration in `signoff/` |
| `make layout`, `make extract` | the drawing and the extraction alone; `make doc/figures/pa_core_layout.png` draws the layout's picture |
| `make search` | searches the network on the short stack bench at four corners (outside CI) |
| `make model` | compiles the Verilog-A model with OpenVAF |
| `make seq-bench`, `make seq-reset`, `make seq-flow` | the sequencer's bench, reset test and flow, outside a sign-off run |
| `make datasheet RUN=build/signoff/rieta` | refreshes the datasheet's tables and plots from a sign-off run (needs matplotlib) |
| `make burst` | a 10 MHz burst of 30 pulses from the release at tt, slow_hot and fast, each pulse's Vpp, stress, vgc and energy (outside CI, about 9 min a corner) |
| `make unjoined` | the pulse bench with the drawn core's fingers as Magic writes them, not joined (outside CI, about 18 min at tt; `CORNER=` names others) |
| `make findings` | the review cases outside CI: `crossings`, `no-bias`, `leads-doubled`, `short-enable`, `idle-pulse` and `enfall`, each into build/outside (use `make -k`, since a run whose row misses exits non-zero) |

`.ci/run` installs the system packages that these need, creates a Python virtual environment under build/ with
numpy, scipy, pytest, pytest-xdist and klayout, puts it first on PATH and runs `make test`. Open items are listed in `signoff/pending`, which CI
prints.

## Files

| folder | contents |
|---|---|
| circuits/ | one subcircuit a block, the top level `rieta_tx` and the lumped coil models |
| layout/ | the drawing of tx_pa_core (klayout.db and the kit's PCells), the configuration that extracts it, and the picture's script |
| scripts/ | the sequencer's netlist writer, the finger joiner of the extraction and the datasheet's generators |
| rtl/ | the sequencer in SystemVerilog |
| model/ | the Verilog-A model of the switch gate and stack |
| flow/ | the sequencer's OpenROAD flow settings and constraints |
| benches/ | ngspice decks, the command benches (model, sequencer, optimum load, Bode-Fano estimate, match, short stack bench and its search) and the configuration of the runs outside CI |
| measure/ | the measurements that the benches' scripts run, with their tests in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet and its plots, the design review table and the notes on design failures |
| tests/ | the measurement tests and the planted faults |
