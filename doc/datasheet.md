# Rieta UWB pulse generator

Rieta is an impulse-radio UWB pulse-generator hard macro on IHP SG13G2 for a short-range radar. Every rising edge on
TRIG fires one pulse of about 0.4 ns into a 50 ohm antenna port, and the pulse swings further peak to peak than the
1.2 V supply. The swing comes from wideband passive amplification (Gao and Moez, "A High-Voltage UWB Pulse Generator
Using Passive Amplification in 65-nm CMOS", sections III-B to III-D). Between bursts the macro sleeps, and a sequencer
counts reference-clock cycles at wake-up before it releases the trigger.

## Principle

The output stage is a switch. A thin-oxide NMOS (M1) under a thick-oxide cascode (M2) pulls the drain node D low for
one trapezoid of about 90 ps at the switch gate. D is fed from VDD through L1, and L1 resonates with the capacitance
at D, which is C1 together with the stack's own drain capacitance and the drain wiring. This parallel L1-C1 load is
absorbed into a two-section bandpass network (L2, C2, C3 and L3) that transforms the 50 ohm load down to the optimum
load of the switch. The network is designed for both states of the switch, so the energy that builds up in L1 while
the switch conducts also reaches the load after turn-off. The drain then rings well above VDD, and the load sees a
pulse of about twice VDD peak to peak at typical.

The trapezoid is formed in the last two driver stages. For every released rising edge of TRIG, the shaper makes an
early step and a late step, and the late step is delayed by a current-starved cell biased from IREF. Both steps travel
at full swing through two matched four-inverter tapers, so the pulse cannot shrink on its way. A NAND of the early step
and the inverted late step (stage 5), followed by inverter 6, makes the pulse on the switch gate, and its width at
VDD/2 is the delay between the two steps. A Schmitt input stage on TRIG gives both paths one sharp edge, so slow TRIG
edges do not change the width.

The driver runs from its own supply (vdrv) behind a thick-oxide header with MIM decoupling. L1's current therefore
does not pull down the driver's supply, and in sleep the driver draws only the header's leakage. The cascode gate
(vgc) comes from a thick-oxide replica of M2 through a timed pull-up and a follower. A sink of about 9 uA holds the
middle node between M1 and M2 near 0.95 V while the macro is awake, which keeps the gate edge from lifting M1's drain
above its rating.

| block | contents |
|---|---|
| rieta_seq | wake-up sequencer in SystemVerilog on sg13g2_stdcell: clock gate, two-stage EN synchroniser, WAKE_CYCLES counter |
| tx_bias | mirror from IREF for the starve bias (vcn, vcp), replica and follower for vgc, sink bias (vsn), power-down switches |
| tx_supply | thick-oxide header from VDD to vdrv, opened in sleep |
| tx_shaper | Schmitt input, trigger gate, starved late path and its unstarved copy for the early path |
| tx_driver | two matched four-inverter tapers |
| tx_pa_core | stage 5, inverter 6, M1 and M2, the middle-node sink, C1 to C3 and local decoupling (drawn) |
| tx_decap | MIM and thick-oxide decoupling at L1's supply end and on vgc |

| element | value | note |
|---|---|---|
| M1 | sg13_lv_nmos, 1225 um, L 0.13 um | 13 instances of 94.23 um |
| M2 | sg13_hv_nmos, 3675 um, L 0.45 um | 25 instances of 147 um |
| L1 | 0.2392 nH | plus 65 pH of leads in its loop |
| C1 | 60 fF of cap_cmim | the stack's 1.51 pF and about 0.6 pF of drain wiring make up the rest |
| L2 | 0.5762 nH | |
| C2 | 279 fF of cap_cmim | |
| C3 | 807 fF of cap_cmim, 3 units from X to OUT | OUT is DC-free |
| L3 | 3.411 nH | from OUT to VSS |

The coils are lumped models (an ideal inductor with the series resistance for a Q of 8 at 6.85 GHz) and are placed
outside the drawn core. Every lead to a coil carries an estimated series inductance and resistance of TopMetal2.

## Pins

| pin | direction | level | description |
|---|---|---|---|
| VDD | supply | 1.2 V | core supply: sequencer, bias, driver header and L1 |
| VCAS | supply | 1.8 V | cascode rail, DC only, with its own 5 % tolerance |
| VSS | ground | 0 V | one ground, tapped to the substrate once |
| IREF | input | 10 uA into the pin | bias reference, cut inside the macro in sleep (the testbenches source it from a PMOS mirror on a supply at VDD's value) |
| EN | input | CMOS, VSS to VDD | asynchronous enable, low in sleep |
| CLK | input | CMOS, 40 MHz | reference clock for the wake-up count |
| RST_N | input | CMOS, active low | asynchronous reset of the sequencer |
| TRIG | input | CMOS, edges up to 5 ns (10 to 90 %) | every rising edge fires one pulse while released, and a TRIG held high fires at release |
| RDY | output | CMOS | high while the trigger is released |
| OUT | output | 50 ohm | RF output, DC-free (C3 in series, L3 to VSS) |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| VCAS | 1.71 | 1.8 | 1.89 | V |
| temperature | -40 | 27 | 85 | C |
| IREF | | 10 | | uA |
| CLK frequency | | 40 | | MHz |
| TRIG rise and fall time, 10 to 90 % | | | 5 | ns |
| TRIG rate within a burst, as simulated | | | 10 | MHz |
| load at OUT | | 50 | | ohm |

The figures below were simulated at the corners of the sign-off configuration. Every supply reaches the macro
through 0.2 ohm and 1 nH in the testbenches, and the logic inputs come from kit buffers on a supply of their own.

| corner | process | VDD (V) | temperature (C) | VCAS (V) | resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.2 | 27 | 1.8 | typ |
| slow | ss | 1.08 | -40 | 1.71 | wcs |
| slow_hot | ss | 1.08 | 85 | 1.71 | wcs |
| fast | ff | 1.32 | 85 | 1.89 | bcs |

## Electrical characteristics

Figures marked extracted come from runs that simulate the Magic extraction of tx_pa_core (capacitance only) with
its fingers joined into the schematic's instances, with the other blocks, the coils and the leads from their
schematics. The kit's MOS models put a fixed gate resistance into each instance (35 ohm in sg13_hv_nmos), so Vpp, the
cascode's peak and the gate width depend on how the fingers are grouped: that resistance alone gives the cascode's gate about
1.4 ohm as its 25 instances and about 0.05 ohm as its 725 fingers as Magic writes them. The wiring resistance of the core, the cascode
gate's strap included, is not extracted. With the fingers as Magic writes them (1869 devices), the pulse bench at tt
gave 2.907 V into 50 ohm and a cascode drain-source peak of 1.884 V, against 2.445 V and 1.574 V joined from the same
drawing (`make unjoined`, 2026-12-24, transistors with the extracted core of 51cbbf2, before the substrate ties along
the stack; the other corners and the gate width were not run on that netlist). The model's parameters and its agreement row come from the joined netlist and do not carry
over to the other. Figures marked schematic come from benches without the core, and
figures marked model come from the Verilog-A model. A cell reading "no value" is a run whose measurement gave none,
for example a gate pulse whose top stays below 90 % of VDD.

The generated characteristics table, unmet list and plots below come from the sign-off run in `.ci/run` on a fresh
clone of c097d5e (2026-12-25), whose figures the README's tables give as well.

<!-- characteristics: generated by `make datasheet`, begin -->
The table is generated by `scripts/datasheet_table.py` from `build/signoff/rieta/spec/values.csv`, written by `signoff run signoff/rieta.toml`.

| parameter | limit | tt | slow | slow_hot | fast | unit | netlist | bench and figure |
|---|---|---|---|---|---|---|---|---|
| output Vpp over the supply at every corner, transistors | at least 1 | 2.038 | 2.021 | 1.723 | 1.74 |  | extracted | pulse.vpp_over_vdd |
| peak-to-peak into 50 ohm, extracted core | at least 1.6, stretch goal at least 2.4 at tt | 2.446 | 2.183 | 1.861 | 2.296 | V | extracted | pulse.vpp_v |
| pulse energy within 3.1 to 10.6 GHz, extracted core | at least 70 | 93.95 | 92.63 | 92.36 | 96.6 | % | extracted | pulse.inband_pct |
| highest PSD across 3.1 to 10.6 GHz at 1 MHz PRF in 1 MHz, model | at most -41.3 | -59.24 | -60.51 | -61.38 | -59.74 | dBm/MHz | model | model.psd_max_dbm_mhz |
| model Vpp against the extracted transistors, magnitude | at most 10 | 0.7815 | 0.1974 | 3.557 | 7.306 | % | model | model.vpp_error_pct |
| supply energy per pulse at 10 MHz in burst, bias included, transistors | at most 40 at tt | 40.96 |  |  |  | pJ | extracted | energy.pulse_pj |
| enable to a pulse within 10% of settled Vpp, transistors with the sequencer | at most 200 | 116 | 116.6 | 116.6 | 115.7 | ns | extracted | wakeup.t_wake_ns |
| power-down current, all supplies; the specification names the fast corner, and every corner is held | at most 5 | 0.4992 | 0.4391 | 0.4442 | 0.8286 | uA | extracted | sleep.idd_ua |
| peak drain-source voltage of the sg13_lv switch | at most 1.32 | 1.105 | 1.045 | 1.086 | 1.058 | V | extracted | pulse.vds_lv_max_v |
| peak drain-source voltage of the sg13_hv cascode | at most 3.3 | 1.574 | 1.349 | 1.214 | 1.688 | V | extracted | pulse.vds_hv_max_v |
| trapezoid width at half height at the switch gate, notch between 9.5 and 13.3 GHz | 75 to 105 | 105 | 131.4 | 132.3 | 77.86 | ps | extracted | shaper.width_ps |
| stretch goal, to 10% of the peak envelope | stretch goal at most 1 | 0.3988 | 0.4003 | 0.3952 | 0.3751 | ns | extracted | pulse.duration_ns |

Trapezoid width with mismatch over supply and temperature (shaper bench, extracted, 30 samples at each condition, limit 75 to 105 ps):

| condition | samples | without value | least | greatest |
|---|---|---|---|---|
| 1.08 V, -40 C | 30 | 0 | 97.16 | 128.9 |
| 1.08 V, 85 C | 30 | 0 | 92.18 | 121.9 |
| 1.32 V, -40 C | 30 | 3 | 94.85 | 108.5 |
| 1.32 V, 85 C | 30 | 0 | 89.45 | 105.2 |

Rows of the project's own:

| parameter | limit | tt | slow | slow_hot | fast | unit | netlist | bench and figure |
|---|---|---|---|---|---|---|---|---|
| optimum load of the chosen stack, inside the swept 2 to 60 ohm | 2 to 60 at tt, slow, slow_hot | 5.77 | 14.88 | 18.24 |  | ohm | extracted | sweep.ropt_ohm |
| Bode-Fano fractional bandwidth at -10 dB for ropt and the drain capacitance, against the 7.5 GHz band at 6.85 GHz | at least 1.095 at tt, slow, slow_hot | 5.156 | 1.994 | 1.626 |  |  | extracted | fano.fractional_bw_with_c1 |
| cascode gate at the judged trigger, distance from its dc value with the macro awake | at most 0.5 | 0.1324 | 0.1623 | 0.2767 | 0.08127 | % | extracted | pulse.vgc_dc_pct |
| driver supply at the judged trigger, distance from its dc value | at most 0.5 | 3.331e-06 | 5.122e-06 | 5.717e-06 | 8.792e-06 | % | extracted | pulse.vdrv_dc_pct |
| starve bias at the judged trigger, distance from its dc value | at most 0.5 | 2.27e-05 | 0.001801 | 0.0006767 | 3.09e-05 | % | extracted | pulse.vcn_dc_pct |
| cascode gate at the counted triggers, largest distance from its dc value | at most 0.5 at tt | 0.1242 |  |  |  | % | extracted | energy.vgc_dc_pct |
| cascode gate at the wake-up bench's reference pulse, distance from its dc value | at most 0.5 | 0.133 | 0.2145 | 0.2037 | 0.08104 | % | extracted | wakeup.vgc_dc_pct |
| cascode gate 50 ns after bias_en rises, distance from its dc value with bias_en high, schematic | at most 10 | 0.1349 | 14.96 | 8.884 | 12.07 | % | extracted | bias.vgc_50ns_pct |
| cascode gate 150 ns after bias_en rises, when the sequencer releases the trigger, distance from its dc value, schematic | at most 2 | 0.4207 | 0.08141 | 0.2317 | 0.3938 | % | extracted | bias.vgc_150ns_pct |
| middle node at rest with the sink on, so that the gate edge leaves M1 under 1.2 V at fast, schematic | at most 1.05 | 1.001 | 0.9313 | 0.9892 | 0.9205 | V | extracted | bias.mid_rest_v |
| IREF pin minus vcn while awake, so the bench mirror stays saturated, schematic | at most 0.15 | 0.01493 | 0.06771 | 0.04621 | 0.01096 | V | extracted | bias.iref_vcn_v |
| tx_bias current from VDD while awake, schematic | at most 12 | 5.992 | 5.227 | 4.765 | 7.038 | uA | extracted | bias.idd_on_ua |
| tx_bias current from VCAS while awake, schematic | at most 5 | 3.397 | 0.3665 | 2.476 | 4.389 | uA | extracted | bias.icas_on_ua |
| tx_bias current from VDD asleep, the larger of the spans before and after a wake-up, schematic | at most 0.01 | 0.0004325 | 0.0003088 | 0.000696 | 0.00263 | uA | extracted | bias.idd_off_ua |
| tx_bias current from VCAS asleep, the larger of the spans before and after a wake-up, schematic | at most 0.01 | 0.0002264 | 0.0003836 | 0.001264 | 0.004774 | uA | extracted | bias.icas_off_ua |
| largest switch gate excursion after TRIG falls, over VDD; the early step must return before the late one | at most 0.25 | 8.688e-06 | 3.684e-06 | 7.256e-06 | 3.788e-05 |  | extracted | shaper.fall_excursion_over_vdd |
| trapezoid width at VDD/2 at the switch gate with TRIG edges of 5 ns from 10% to 90% | 75 to 105 | 104.9 | 131.6 | 132.3 | 77.76 | ps | extracted | trig_edge.width_ps |
| switch gate excursion after a 5 ns TRIG fall, over VDD | at most 0.25 | 0.001052 | 0.001466 | 0.001107 | 0.001804 |  | extracted | trig_edge.fall_excursion_over_vdd |
<!-- characteristics: generated by `make datasheet`, end -->

## Wake-up

In sleep EN is low, bias_en and trig_en are low and the clock of the sequencer is gated. EN high asserts bias_en at
once, which turns on the driver header, starts the bias and releases vgc. The sequencer synchronises EN in two stages
and then counts WAKE_CYCLES (3) rising edges of CLK. trig_en and RDY rise together on the fifth rising edge of CLK
after EN, and from then on every rising edge of TRIG fires one pulse. A TRIG that is already high at release fires at
that moment, so a pending trigger gives the earliest pulse.

| event | time | reference |
|---|---|---|
| bias_en high | one gate delay | after EN rises |
| vgc within 2 % of its DC value | at most 150 ns (bias bench), within 0.5 % by the release | after bias_en rises |
| vgc within 0.5 % of its DC value | about 1.5 us | after bias_en rises |
| trig_en and RDY high | fifth rising CLK edge, 4 to 5 periods (100 to 125 ns at 40 MHz) | after EN rises |
| first pulse from a pending TRIG | shaper and driver delay | after trig_en rises |
| pulse within 10 % of its settled Vpp | at most 200 ns, see the wakeup row | after EN rises |

The wake-up time scales with the CLK period. Only 40 MHz was simulated.

The cascode gate is charged at wake-up by a timed pull-up and, for about 0.6 us at tt, by a pull-up and a pull-down
that compare it with a copy of the replica's follower. A start-up kick and extra legs in that window bring the replica
to its level within about 100 ns. vgc is within 0.5 % of its DC value at the release at every corner, strays by up
to about 0.9 % while the window is open (slow_hot), and stays within 0.5 % from about 1.5 us after EN (bias deck runs
recorded in the note on the cascode gate settling). In the whole macro, vgc before the first pulse after the release
is within 0.15 % of its level at the 30th pulse at tt, slow_hot and fast (`make burst` on c6dbd84, extracted core). At
fast it overshoots to about 1.60 V some 40 to 50 ns after bias_en, before any trigger can be released. The pulse, energy and wake-up benches fire their judged pulses 2 us after
EN, and the wake-up row compares the first pulse with that settled one.

Energy per pulse is counted at the macro's pins: the VDD and VCAS pins at their own voltages and the current into IREF
at the reference supply's voltage. The testbench mirror's own diode leg is not counted.

## Power-down

EN low clears the synchroniser, the counter and trig_en asynchronously, so the trigger is blocked without a clock
edge. bias_en is EN or trig_en, and it falls once trig_en has fallen, so the bias is never cut under a pulse in
flight. In sleep tx_bias cuts IREF through a transmission gate, clamps vcn to VSS and vcp to VDD and pulls vgc to VSS
through a thick-oxide switch behind a level shifter. M2 then blocks M1's leakage path. The driver header opens, and a
thick-oxide NMOS holds the switch gate at VSS. The clock gate stops the sequencer's flops. An EN low pulse shorter
than one CLK period still restarts the whole count. That the bias settles again before the trigger returns after a
short sleep is not shown: in runs beside the design review of the built tx_bias (finding R26), a sleep of 10 ns at
fast left vgc 14 % above its settled value at the first pulse, because the settling window's timer does not reset in
so short a sleep. This is open, and no short-sleep bench of the project's own has run yet.

The starved delay keeps a weak fixed leg, so a pulse stays short when the bias is missing (IREF absent, or cut during
a trigger) instead of lasting as long as TRIG is high.

## Behavioural model

The Verilog-A module rieta_tx_va (model/rieta_tx.va, compiled by `make model` with OpenVAF) stands for tx_shaper,
tx_driver and tx_pa_core from stage 5 to the drain. The coils, C1 to C3, the leads, tx_decap and the load stay in
SPICE. The module is built from continuous operators only.

| port | use |
|---|---|
| vdd, vss | supply, which sets the gate's top and carries no current |
| trig | trigger, analog |
| trig_en | release from the sequencer, analog |
| d | drain of the switch stack |

The trigger is gated by trig_en with smooth thresholds at v(vdd)/2. The early and late steps are first-order lags of
the gated trigger followed by a steep threshold, and each step then passes through an edge lag. The gate is the smooth
AND of the early step and the inverted late step,

    v(gate) = v(vdd) E (1 - L),   tau_early = t_delay - tau_rise ln 2,   tau_late = t_delay + t_window - tau_fall ln 2

with tau_rise = t_rise / ln 9 and tau_fall = t_fall / ln 9, so the gate crosses half height at t_delay and
t_delay + t_window after the trigger. The switch (middle node to vss) and the cascode (d to middle node) are each a
gate-controlled conductance that limits its own current,

    I = g s V / sqrt(1 + (g s V / (Isat s^alpha))^2)

where s is the device's drive, sp(v(gate) - vth) / sp(v(vdd) - vth) for the switch and
sp(vgc - v(mid) - vth_cascode) / sp(vgc - vth_cascode) for the cascode, with sp(x) = 0.04 V ln(1 + exp(x / 0.04 V)).
The drain carries cd and the middle node cmid, both to vss.

| parameter | taken from, at the same corner |
|---|---|
| g, isat, vth, alpha | DC sweep of the extracted tx_pa_core with the real tx_bias, fitted on the current against the middle node and the gate |
| vgc | the transmitter's cascode gate 0.2 ns before the trigger in the transistor run of the pulse bench, which the DC sweep and the turn-off run hold too |
| g_cascode, isat_cascode, vth_cascode, alpha_cascode | the same points, fitted against drain minus middle node and vgc minus middle node |
| cd, cmid | a turn-off run of the core, as charge over swing above and below the cascode's cut-off, less C1 |
| t_delay, t_window, t_rise, t_fall | the switch gate in the transistor run of the pulse bench |

The model bench fits these parameters, runs the model on the network of rieta_tx and compares its Vpp with the
transistors' (row model_vpp). The PSD row is taken from the model's pulse as a 1 MHz train. TRIG must stay high for at
least t_delay + t_window (about 0.75 ns at tt and 1.1 ns at slow), because each step is a lag of the trigger itself.
The model carries no droop of vgc, no middle-node sink and no supply current for the shaper and driver, so it must not
be used for the supply energy or the wake-up time.

## Plots

<!-- plots: generated by `make datasheet`, begin -->
![OUT at the four corners](figures/pulse_corners.png)

Output pulse into 50 ohm at tt, slow, slow_hot and fast, from the pulse bench of `signoff run signoff/rieta.toml` (folder build/signoff/rieta), transistors with the extracted core. Time runs from the rising edge of TRIG.

![PSD of the model's train](figures/model_psd.png)

Spectral lines of a 1 MHz train of the model's pulse at the four corners, from the model bench of `signoff run signoff/rieta.toml` (folder build/signoff/rieta), model. The dashed line is the specification's limit across 3.1 to 10.6 GHz.

![match at the drain](figures/network_match.png)

Return loss of the network seen from the drain against the optimum load of 5.77 ohm, with the switch held on and off, from `signoff sim signoff/rieta.toml match --corner tt --samples 0 -j 1 --out build/datasheet/match` (folder build/datasheet/match, corner tt), transistors with the extracted core.

![width over mismatch](figures/width_mismatch.png)

Switch-gate width at VDD/2 of 120 mismatch samples at four conditions of supply and temperature (tt process), from the shaper bench of `signoff run signoff/rieta.toml` (folder build/signoff/rieta), transistors with the extracted core. The dashed lines are the limits.

![tx_pa_core drawn](figures/pa_core_layout.png)

Layout of tx_pa_core, drawn by `make doc/figures/pa_core_layout.png` from the GDS that `make layout` writes.
<!-- plots: generated by `make datasheet`, end -->

## Limits not met

Every unmet row and every part not yet built is listed in the pending list (`signoff/pending`), with its reason and
its best figure. In the run above:

<!-- unmet: generated by `make datasheet`, begin -->
Verdict of the run: SIGNOFF OPEN.

| check | item | about | result | in the pending list |
|---|---|---|---|---|
| spec | energy | supply energy per pulse at 10 MHz in burst, bias included, transistors | 40.9557 pJ (at most 40) at tt | yes |
| spec | width | trapezoid width at half height at the switch gate, notch between 9.5 and 13.3 GHz | 132.348 ps (at least 75, at most 105) at slow_hot; 4 values from 77.856 to 132.35, 2 outside | yes |
| spec | width_mismatch | trapezoid width with mismatch over supply and temperature | 3 of 120 runs gave no value: at tt temp=-40 vdd=1.32 sample 16, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more | yes |
| spec | bias_vgc_50ns | cascode gate 50 ns after bias_en rises, distance from its dc value with bias_en high, schematic | 14.9584 % (at most 10) at slow; 4 values from 0.13494 to 14.958, 2 outside | yes |
| spec | width_slow_trig | trapezoid width at VDD/2 at the switch gate with TRIG edges of 5 ns from 10% to 90% | 132.268 ps (at least 75, at most 105) at slow_hot; 4 values from 77.757 to 132.27, 2 outside | yes |
| faults | late_taper_stage_narrow |  | spec:width fails without the fault too, so it can catch nothing: list rieta:faults:late_taper_stage_narrow as pending until it passes | yes |
<!-- unmet: generated by `make datasheet`, end -->

## Regenerating

The table, the plots and the list of unmet items are refreshed from a sign-off run with one command, for example
`make datasheet RUN=build/signoff/rieta` after `signoff run signoff/rieta.toml`. The table and the list are
written by `scripts/datasheet_table.py` and the plots by `scripts/datasheet_plots.py` (which needs matplotlib). The
target also runs the match bench at tt into build/datasheet/match, because no row of the sign-off configuration uses
it, so the sign-off run leaves it out. The spectrum plot needs the model bench's model.dat at all four corners. Both
scripts fail without writing into this file when a file that they need is missing or cannot be read.
