# Verilog-A model

model/rieta_tx.va defines the module rieta_tx_va, which stands for tx_shaper, tx_driver and the part of tx_pa_core from stage 5 to the drain (inverter 6, M1, M2 and the middle node). L1, C1 to C3, L2, L3, the leads, tx_decap and the 50 ohm load stay in SPICE. It is built only from continuous operators (ddt, tanh, exp, ln, sqrt), because OpenVAF compiles cross, timer, transition, idtmod and absdelay but gives wrong results with them. `make model` compiles it to build/rieta_tx.osdi, and signoff/rieta.toml loads it through `osdi` in [spice], so every deck and the model bench can instantiate it. The model bench uses signoff's start-up file for that, not a copy of the kit's. A deck outside signoff can load it with `pre_osdi` in its .control block.

| port | use |
|---|---|
| vdd, vss | supply; the gate's top follows v(vdd, vss), and the model draws no supply current |
| trig | trigger pin, analog |
| trig_en | the sequencer's release, analog |
| d | drain of the switch stack; the stack's current and capacitances return to vss |

## Equations

The trigger is gated by trig_en with smooth thresholds at v(vdd)/2, s = σ((v(trig_en) − v(vdd)/2)/w) · σ((v(trig) − v(vdd)/2)/w), where σ is the logistic function and w is 2% of the supply. A trigger that is already high when trig_en rises therefore fires one pulse, and a trigger while trig_en is low fires none.

The early and the late step each come from a first-order lag of s, τe dx/dt = s − x and τl dy/dt = s − y, and a steep logistic threshold at 1 − 1/e, so each step follows a trigger edge by exactly its time constant. Each step then passes through a first-order edge lag with τr = t_rise / ln 9 or τf = t_fall / ln 9, which gives the 10% to 90% edges, and the gate is the smooth AND of the early step and the inverted late step:

    v(gate) = v(vdd) E (1 − L)
    τe = t_delay − τr ln 2,   τl = t_delay + t_window − τf ln 2

The shaped edges then cross half height at t_delay and t_delay + t_window after the trigger crosses v(vdd)/2. Once the trigger falls, both lags discharge 21 times faster, so the early step returns first and no second pulse forms, and a trigger 1 ns later starts again from rest.

The switch and the cascode are each a gate-controlled conductance that limits its own current, with the middle node between them:

    I(V, s) = g s V / sqrt(1 + (g s V / (Isat s^α))²)
    switch, mid to vss:   s = sp(v(gate) − vth) / sp(v(vdd) − vth),   V = v(mid)
    cascode, d to mid:    s = sp(vgc − v(mid) − vth_cascode) / sp(vgc − vth_cascode),   V = v(d, mid)

where sp(x) = 0.04 V ln(1 + exp(x / 0.04 V)). The drain carries cd and the middle node cmid, both to vss. The cascode's drive is taken from the middle node in both directions of its current, which is exact only while the drain stays above the middle node.

## Parameters

The model bench (`[[bench]] name = "model"`, benches/model.py with the fit and timing in measure/model.py) takes every parameter from block runs at the corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the extracted tx_pa_core is used. The defaults in the module are the figures of its tt run below.

| parameter | default | taken from |
|---|---|---|
| g, isat, vth, alpha | 1.7275 S, 0.53948 A, 0.38889 V, 2.2342 | DC sweep of tx_pa_core with early and late tied to the supply of stage 5 and inverter 6, so the gate sits at that supply (0.3 to 1.0 of VDD in nine levels), the sink biased by the real tx_bias, the cascode gate held at the vgc above and the drain swept from 0 to 2 VDD; fitted on the current against the middle node and the gate |
| vgc | 1.6498 V | the transmitter's cascode gate 0.2 ns before the trigger edge in the transistor pulse run (the default is the first cut's DC value) |
| g_cascode, isat_cascode, vth_cascode, alpha_cascode | 1.3238 S, 0.54399 A, 0.82433 V, 1.6972 | the same points, fitted on the current against drain minus middle node and vgc minus middle node |
| cd | 2.7141 pF | turn-off run: the core's own stage 5 and inverter 6 turn the switch off while half the largest full-gate DC current flows into the drain; charge over swing from VDD to 2 VDD, less C1 |
| cmid | 6.7448 pF | the same run from 0.3 to 0.5 VDD, less C1 and cd |
| t_delay, t_window, t_rise, t_fall | 636.88 ps, 104.71 ps, 48.40 ps, 30.25 ps | switch gate of the whole rieta_tx in the transistor pulse run: delay from TRIG at VDD/2 to the gate at VDD/2, width at VDD/2, 10% to 90% edges of its top |

C1's own share is taken from copies of tx_pa_core's cap_cmim units between D and VSS on a voltage ramp in the same turn-off run. A fit whose rms error exceeds 5% of the largest current fails the bench, and so does a gate pulse whose top stays below 90% of VDD.

The bench then runs the whole rieta_tx as benches/pulse.sp does (that deck's circuit, sources and analysis, saving only TRIG, OUT, VSS and the switch gate) and the model on the same network and load. The model deck takes the coils, leads and tx_decap from circuits/rieta_tx.sp and the capacitors on D, X and OUT from tx_pa_core in the netlist (the cap_cmim units and, for the extracted core, its wiring capacitors on X and OUT, since those on D are part of cd). TRIG and trig_en reach the model through sg13g2_buf_4, and VDD and VSS through 0.2 ohm and 1 nH. Vpp is taken over the same window as in the pulse bench, from 0.2 ns before the trigger edge to the end of the record, and psd_max_dbm_mhz is the highest spectral line of the model's pulse from 3.1 to 10.6 GHz as a 1 MHz train (measure/psd.py).

## Results

`signoff sim signoff/rieta.toml model --corner tt,slow,slow_hot,fast --samples 0 -j 2 --out build/model-corners`, on the commit that last updated this table. The transistor figures come from the whole transmitter with the extracted tx_pa_core and the other blocks as schematics, and the model figures from the model on the network above. The run took 8.8 CPU minutes for the four corners, most of it in the transistor pulse run.

| figure | source | tt | slow | slow_hot | fast |
|---|---|---|---|---|---|
| Vpp (V) | model | 2.506 | 2.217 | 1.963 | 2.495 |
| Vpp (V) | transistors, extracted core | 2.442 | 2.171 | 1.837 | 2.284 |
| Vpp error (%) | model against transistors | 2.61 | 2.12 | 6.82 | 9.25 |
| highest PSD line (dBm/MHz) | model | −59.03 | −60.28 | −61.17 | −59.63 |
| g (S) | DC fit, extracted core | 1.728 | 1.421 | 1.227 | 1.768 |
| isat (mA) | DC fit | 539.5 | 301.5 | 289.1 | 907.5 |
| vth (V) | DC fit | 0.389 | 0.492 | 0.400 | 0.228 |
| alpha | DC fit | 2.234 | 2.200 | 2.214 | 2.638 |
| vgc (V) | DC, tx_bias schematic | 1.650 | 1.707 | 1.644 | 1.425 |
| g_cascode (S) | DC fit | 1.324 | 1.739 | 0.940 | 0.902 |
| isat_cascode (mA) | DC fit | 544.0 | 563.2 | 390.3 | 384.9 |
| vth_cascode (V) | DC fit | 0.824 | 0.930 | 0.845 | 0.680 |
| alpha_cascode | DC fit | 1.697 | 1.588 | 1.787 | 1.838 |
| fit rms, switch and cascode (%) | DC fit | 0.67, 1.08 | 0.68, 1.07 | 0.81, 1.04 | 0.75, 1.67 |
| cd (fF) | turn-off run | 2714 | 2720 | 2746 | 2415 |
| cmid (fF) | turn-off run | 6745 | 7724 | 7567 | 6569 |
| t_delay (ps) | transistor pulse run | 636.9 | 968.1 | 984.0 | 480.2 |
| t_window (ps) | transistor pulse run | 104.7 | 130.9 | 131.9 | 77.7 |
| t_rise, t_fall (ps) | transistor pulse run | 48.4, 30.3 | 66.4, 42.0 | 68.4, 43.8 | 35.3, 25.3 |
| gate width at VDD/2 (ps) | model | 104.1 | 130.0 | 131.0 | 77.2 |

Both rows hold at every corner, psd with about 18 dB of margin and model_vpp with 0.75 points of margin at fast. The model's gate is 0.5 to 0.9 ps narrower than t_window, because the early edge has not quite reached the top when the late one starts. At fast a gate 1 ps wider adds 0.5% to the model's Vpp. A turn-off current 30% lower or higher at fast gives cd of 2.33 or 2.50 pF and cmid of 7.26 or 6.55 pF.

## First cut and its correction

The first cut had a single conductance for the whole stack, fitted on the drain voltage, and cd from an AC run at 6.85 GHz with the switch off and the drain at VDD (2.03 pF at tt). Its tt run (`signoff sim signoff/rieta.toml model --corner tt --samples 0 -j 1 --out build/model-run`) gave 3.668 V against 2.442 V on the transistors, an error of 50.2%. The L1 current peaked at about 220 mA against 196 mA, and after turn-off the drain rose about twice as fast as on the transistors (3.08 V against 1.56 V at 775 ps after the trigger edge).

The cause is the middle node. Its charge, with M1's drain, M2's source and the cascode's channel, is seen at the drain only while the cascode conducts, that is while the drain is below about 0.9 V. An AC run with the drain at VDD misses it, and the same AC run at 0.3 V gives 7.2 pF. A turn-off run with 150 mA into the drain showed 9.5 pF from 0.3 to 0.6 V, 5.6 pF from 0.9 to 1.2 V and 2.4 to 2.8 pF above 1.5 V, with the middle node still rising to 1.03 V while the drain reached 2.4 V and vgc rose from 1.65 to 1.74 V.

Each step below was run at tt with the model deck of that tt run, changing only the parameters or the module, except the last row, which is the bench's own tt run above:

| model | Vpp (V) | error (%) |
|---|---|---|
| single conductance, cd 2.03 pF from AC at VDD | 3.668 | 50.2 |
| single conductance with a drain capacitance that steps from 7.4 to 2.0 pF at 0.72 V (AC below and above the cascode's cut-off) | 3.639 | 49.0 |
| switch and cascode with a middle node, cd 2.03 pF and cmid 5.15 pF from AC at VDD and at 0.3 V | 2.973 | 21.7 |
| the same with cd and cmid from the turn-off run (this model) | 2.506 | 2.6 |

The fixed model splits the stack at the middle node, so that the middle node charges through the cascode with the cascode's own limit, and takes both capacitances from the turn-off run, which holds the large-signal charge that the AC runs at one voltage do not.

## Limits

The middle node has no DC path of its own once both devices are off, so the drain must have one (L1 gives it in every bench). A drain left floating makes the operating point singular at the middle node. TRIG must stay high for at least t_delay + t_window (about 0.75 ns at tt and 1.1 ns at slow), because each step is the trigger's own lag. A shorter trigger fires no pulse or a pulse cut short, where the transistors still fire a whole one. The model carries no vgc droop or bump, no middle-node sink and no supply current for the shaper and driver, so it must not be used for the supply energy or the wake-up figures.

## Cascode gate at the trigger

The sign-off run after the boost window of tx_bias was shortened (`signoff run signoff/rieta.toml`) gave 10.9 % at slow_hot and 10.6 % at fast, against 6.8 and 9.3 % before. The transistors' Vpp had fallen to 1.770 and 2.255 V, while the model, whose vgc came from the DC operating point of tx_bias, still gave 1.963 and 2.495 V. The cascode gate is charged by a timed pull-up at wake-up and then only follows the replica through a 2.4 uA source, so 170 ns after EN, when the pulse bench triggers, it is still well below its DC level (1.48 V against 1.65 V at tt).

The bench now runs the transistors first, reads vgc 0.2 ns before the trigger edge, and holds the cascode gate at that level in the DC sweep and the turn-off run, so the fit and the model see the gate that the stack has when it fires. `signoff sim signoff/rieta.toml model --corner slow_hot,fast,tt,slow --samples 0 -j 4` then gave:

| figure | source | tt | slow | slow_hot | fast |
|---|---|---|---|---|---|
| Vpp (V) | model | 2.478 | 2.198 | 1.922 | 2.459 |
| Vpp (V) | transistors, extracted core | 2.397 | 2.199 | 1.770 | 2.255 |
| Vpp error (%) | model against transistors | 3.39 | 0.05 | 8.61 | 9.04 |
| vgc at the trigger (V) | transistor pulse run | 1.480 | 1.591 | 1.501 | 1.389 |
| highest PSD line (dBm/MHz) | model | -59.67 | -60.68 | -61.71 | -59.87 |
