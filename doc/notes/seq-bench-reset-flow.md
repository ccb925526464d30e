# Sequencer bench, reset test and flow

rieta_seq is judged by three command benches, each run once at the typical corner because no corner bears on the logic's sequence (seq_bench, seq_reset) or the run loads its corners itself (seq_flow). The RTL was not changed for them, and none of the runs below found a fault in it.

## Bench around the model

`benches/seq_bench.py` compiles the RTL with the kit's cell models in Icarus under a top (`benches/seq_cosim.sv`) that carries the time unit, because d_cosim takes its time step from the top module. ngspice runs it through d_cosim (`simulation="ivlng"`) beside the Verilog-A model rieta_tx_va, loaded from build/rieta_tx.osdi with `pre_osdi`. The passive network is taken line by line from the circuit files, so nothing is retyped: the coils and leads of rieta_tx, the MIM decoupling at L1's supply end from tx_decap, and C1 to C3 from tx_pa_core, with the kit's typical cap_cmim. OUT is loaded with 50 ohm and VDD comes through 0.2 ohm and 1 nH. d_cosim's own output delay defaults to 1 ns and is set to 10 ps, and the bridges to 1 ps and 50 ps edges.

CLK rises at 10 ns and every 25 ns after. For every rise of EN the bench expects trig_en, RDY and a pending pulse at the fifth gated clock edge (two synchroniser stages and WAKE_CYCLES of 3), unless EN falls first. Every deviation counts as one failure:

| check | window |
|---|---|
| trig_en and RDY rise at the fifth edge after EN rises | 0.2 ns before to 1 ns after the edge |
| trig_en and RDY fall when EN falls | 0.2 ns before to 1 ns after EN |
| bias_en follows EN both ways | 0.2 ns before to 1 ns after EN |
| one pulse at release if TRIG is high, one at each rising TRIG while released, none otherwise | 0 to 5 ns after the cause |
| every pulse on OUT reaches half of VDD peak to peak | |

A pulse is an excursion of OUT beyond 0.1 VDD, and excursions closer than 5 ns are one pulse. EN edges are kept at least 2 ns away from clock edges, so that the expected edge is never in doubt.

| case | stimulus |
|---|---|
| trigger_before_release | TRIG pulses asleep and twice during the count, low at release, then one rising edge |
| trigger_held_at_release | TRIG rises during the count and stays high past release, then falls |
| short_en_low | EN low for 10, 12, 8, 5 and 1 ns, while released, while counting, across a clock edge and within a high phase, TRIG high throughout |
| en_fall_every_count | EN falls before the first gated edge and after each of the five edges, in the high and the low phase of CLK, TRIG high and toggled asleep |
| second_wake | a release with TRIG high, 320 ns of sleep with TRIG toggled, then a second wake |

## Reset test

`benches/seq_reset.py` runs `benches/seq_reset.sv` in Icarus on the RTL and on build/rieta_seq.v, the netlist that Yosys writes beside the SPICE netlist of the transistor benches, both with the kit's Verilog cell models. Every input is unknown for the first 17 ns and CLK starts at 10 ns. The reset is RST_N low with EN high, or EN low with RST_N high. From 1 ns after the reset the three outputs are sampled on both clock phases through release, sleep and a second wake (59 samples), and every sample with an unknown output counts. A run without any reset must show unknown outputs, or the test fails, because its monitor would then see nothing. Icarus prints "sorry: ifnone with an edge-sensitive path is not supported" for the cell models' specify blocks, which it ignores without `-gspecify`.

## Flow

`benches/seq_flow.py` runs the kit's stock OpenROAD flow with `flow/rieta_seq.mk` in build/seq_flow (under the run folder when signoff runs it), on two cores. The settings follow the IHP section of the flow's known traps: CORNERS of slow and fast, a CTS cluster size of 8 and a buffer distance of 100 um, tracks at 0.48 um by 0.42 um on Metal1 to Metal5, a global routing adjustment of 0.3, fill without decaps, and timing repaired after the tree with the SDC read again. The SDC (`flow/rieta_seq.sdc`) sets the 25 ns clock, a 5% early and late derate, a bound of 5 ns with no hold check on the asynchronous EN and RST_N, and an output delay of 5 ns on RDY. The die is 150 um square with a 100 um core.

The script then opens the routed design once for each corner with the flow's extracted SPEF, which uses the kit's one set of extraction rules. Setup slack is taken at slow (1.08 V, 125 C), hold slack at fast (1.32 V, -40 C), antenna violations from `check_antennas` and routing violations from the last count of the detailed router.

## Results

All from the RTL and the kit's cell models, or from the routed layout for the flow, on the commit that adds this note.

| command | figure | value |
|---|---|---|
| `make seq-bench` | failures | 0 |
| `make seq-reset` | unknown_outputs | 0 |
| `make seq-flow` | setup_slack_ns (slow, EN to the flops' clear against the 5 ns bound) | 4.288 |
| | setup slack between flops | 22.7 ns |
| | hold_slack_ns (fast) | 0.101 |
| | violations (routing 0, antenna 0) | 0 |

`signoff sim signoff/rieta.toml seq_bench -j 1 --out build/seq-run` gave failures=0, and the same for seq_reset (into build/seq-run-reset) gave unknown_outputs=0 and for seq_flow (into build/seq-run-flow) setup_slack_ns=4.288, hold_slack_ns=0.1011 and violations=0. The flow takes about 55 s of wall time, the bench 3 s and the reset test 1 s. The model in these runs was a working copy of model/rieta_tx.va at its default parameters, not yet on this branch, built with OpenVAF. Its pulses gave 2.14 V into 50 ohm, and a later revision with the cascode and its middle node gave 1.00 V and again 0 failures. The bench needs only pulses above half of VDD.

The planted fault tests/faults/seq_count_one_short.patch compares the count one short. Applied to a copy of the project, seq_bench gave 66 failures, with trig_en, RDY and the pending pulse 25 ns early in every case. A clear that misses EN, tried the same way and not kept, gave 42 failures.

## Failures met on the way

The first floorplan had a 50 um core, and the stock power grid stopped with PDN-0185 because its TopMetal straps did not fit. The core is now 100 um.

The first SDC bounded EN at 5 ns while bias_en carried the same 5 ns output delay as RDY, so the combinational path from EN to bias_en had no time left and showed -0.49 ns at slow. bias_en and trig_en enable analog blocks inside the macro and are not sampled by a clock, so their output delay is now 0.

With the model's final revision, whose trigger lags discharge twenty times faster once the trigger falls, the bench stopped with "timestep too small" on the model's gate node when TRIG fell (`signoff sim signoff/rieta.toml seq_bench -j 1 --out build/seq-main`). Its decks had no solver options, so ngspice used the trapezoidal rule. They now take the options of the sign-off configuration (Gear, reltol 1e-4), and the same command gave failures=0.
