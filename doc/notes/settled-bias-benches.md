# Bias state of the macro benches

## Design

The pulse, energy and wake-up benches judge the macro after its bias has settled, which is the state that a pulse inside a burst meets. Each of their decks first finds the operating point with the macro awake and prints vgc, vdrv and vcn to awake_dc.txt, with EN's level and bias_en as witnesses. EN is driven through `ven_awake`, a DC source in series with its PWL. The control block sweeps it from zero to the corner's VDD (`.csparam en_level`) and takes the sweep's last point, then sets it back to zero, so the transient starts from sleep as before. The posts read that file and print each node's distance from its DC level in percent as vgc_dc_pct, vdrv_dc_pct and vcn_dc_pct.

| deck | EN rises | judged trigger | bias read | clock periods | end |
|---|---|---|---|---|---|
| pulse | 2 ns | 2002 ns | 0.2 ns before the trigger | 8 | 2005 ns |
| energy | 2 ns | 2002 ns, then every 100 ns to 2402 ns, the last four counted | 0.2 ns before each counted trigger, the largest distance | 8 | 2512 ns |
| wakeup | 10 ns | TRIG high before EN, so a pulse at release, and a reference pulse at 2010 ns | 1 ns before each burst, distances at the reference | 8 | 2013 ns |
| wakeup_glitch | 10 ns, low from 60 to 75 ns | as wakeup, reference at 2075 ns | as wakeup | 12 | 2078 ns |
| pulse_idle | 2 ns | 1070 ns | as pulse | 8 | 1073 ns |

The sequencer releases the trigger at the fifth clock edge after EN rises (125 ns, or 200 ns after the short low pulse of wakeup_glitch), and the clock stops two or three edges later. Its flops hold trig_en with the clock stopped. Every post requires RDY to cross VDD/2 before the judged trigger and never to fall back before the record ends. The transient steps at up to 0.5 ns (the fourth `.tran` argument), and the note on coarse steps compares each deck with a run at the old 20 ps.

The energy bench counts energy at the macro's pins: the VDD pin's voltage (vdd_pin) times the VDD current, the VCAS pin's voltage times the VCAS current, and the current into IREF times the reference supply (vref_src). The bench mirror's own diode leg and the fixture's 0.2 ohm and 1 nH leads are therefore left out. energy_split prints the parts: through L1, the rest of VDD, VCAS and IREF.

## Hazards

With the tx_bias that has the settling window (commit 5945317), a plain `op` with EN high did not converge in the pulse and energy decks at tt: dynamic gmin, true gmin and source stepping all failed. It did converge in the wake-up deck, where TRIG is high. The sweep of EN from sleep converges at every step, and its last point gives the same vgc as that plain `op` (1.649853 V at tt), so the decks use the sweep.

`.save` limits the vectors of the sweep as well as those of the transient, so every node that the control block reads must be saved.

A failed `op` in ngspice 45 still creates an `op` plot, but with no vectors in it, and `print` then writes an empty file. A sweep that stops early ends below VDD. The posts fail when awake_dc.txt lacks any of the five values, holds anything else, ends its sweep away from VDD by more than 0.1%, or gives bias_en below 0.9 of VDD.

The run's init sets numdgt to 10, and wrdata prints times to that many digits. Near 2 us, the sub-femtosecond steps that ngspice takes after a trigger's breakpoint then share one printed time, and the waveform reader rejects the record (the first 20 ps runs of the pulse and wakeup decks failed so). The decks and the model bench's transistor deck set numdgt to 15.

## Figures

The figures below come from the extracted core, `signoff sim signoff/rieta.toml BENCH --corner tt --samples 0`. The first column is the tx_bias of commit 8486055, on the decks before the sweep replaced `op`, and the second is the merge of main with the settling window.

| figure | tx_bias of 8486055 | tx_bias of 5945317 |
|---|---|---|
| vgc, awake operating point (V) | 1.6499 | 1.6499 |
| vdrv, awake operating point (V) | 1.2000 | 1.2000 |
| vcn, awake operating point (V) | 0.5370 | 0.5370 |
| vgc 0.2 ns before the pulse bench's trigger (V) | 1.5143 | 1.6516 |
| vgc_dc_pct, pulse / energy / wakeup (%) | 8.21 / 8.08 / 8.21 | 0.106 / 0.098 / 0.106 |
| vdrv_dc_pct and vcn_dc_pct, largest (%) | 2.4e-6 | 2.3e-5 |
| Vpp (V) | 2.426 | 2.444 |
| energy per pulse at the pins (pJ) | 39.19 | 40.99 |
| t_wake_ns (ns) | 116.0 | 116.0 |
| vgc at the first pulse after release (V) | 1.478 | 1.593 |

The decks outside CI and the pulse bench at fast, on the merged design with the same command (benches/outside.toml for pulse_idle and wakeup_glitch):

| run | figures |
|---|---|
| pulse_idle, tt | vgc 1.6538 V 1 us after EN, vgc_dc_pct 0.24, Vpp 2.444 V, middle node at rest 1.005 V |
| wakeup_glitch, tt | t_wake_ns 126.0, vgc 1.6413 V at the first pulse, vgc_dc_pct 0.104 at the reference |
| pulse, fast | vgc_dc_pct 0.144, Vpp 2.299 V, M1 drain-source peak 1.019 V, middle node at rest 0.923 V |
| model, tt | the fit holds vgc at 1.6516 V; model Vpp 2.463 V against 2.444 V on the transistors (0.79%), PSD -59.2 dBm/MHz (Verilog-A model on the pulse deck's circuit) |

With the earlier tx_bias, vgc was still 8.2% below its DC level 2 us after EN. It rose at about 22 mV per microsecond from 0.5 us on, so it would have needed about 6 us more. The settling window of the redesigned tx_bias brings it within 0.11% by 2 us.

The bias bench's table in the note on the cascode gate replica gives 1.629 V as vgc's settled value at tt, taken 3 us after bias_en on the schematic of tx_bias alone. The macro's awake operating point with the extracted core gives 1.650 V.
