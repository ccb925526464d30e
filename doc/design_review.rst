Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who were given only the
requirements and the plan. They worked concrete cases by hand and reported only faults they could show. A second
reading of the plan and the specification added case S1. The table keeps each finding with its failing case, its
severity, the fix taken and the test or run that covers it. A test or run marked *not run yet* belongs to a part
that is not built. It is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - high
     - With VCAS tracking VDD, the slow corner leaves about 1.35 V on the cascode gate and roughly 0.3 V of
       overdrive, so the stack carries a third of its typical current and Vpp falls well short of 1.6 V.
       Widening the cascode instead would add more drain capacitance than the whole of C1.
     - VCAS is a separate 1.8 V supply with its own 5 % (1.71, 1.8 and 1.89 V in the corners).
     - sweep bench at tt and slow (row ropt_inside, met: 11.4 and 26.5 ohm); pulse bench rows vpp and vds_lv at
       every corner (run, vpp unmet at slow for the reason in the slow-corner note)
   * - R2
     - medium
     - A model stack that is a plain conductance overestimates the slow-corner current several times, because
       the stack works at the edge of saturation.
     - The model's stack limits its own current, I = g V / sqrt(1 + (g V / Isat)^2), with g and Isat from a DC
       sweep at the same corner.
     - model bench, row model_vpp (*not run yet*: the model is not built)
   * - R3
     - medium
     - In sleep at ff, 1.32 V and 85 C with the cascode on, the middle node sits near 0.8 V and the switch and
       the driver's PMOS devices leak up to the 5 uA limit.
     - tx_bias pulls the cascode gate to VSS in sleep through a thick-oxide switch behind a level shifter.
     - sleep bench at every corner (run, met: 2.26 uA at fast); wakeup bench includes the recharge of vgc (run,
       met at tt and fast)
   * - R4
     - medium
     - An EN low pulse shorter than one clock period leaves the synchroniser high, so trig_en returns at the next
       edge while the bias is still settling, and a clock gate on the synchronised EN would never reopen.
     - EN low resets the synchroniser, the counter and trig_en asynchronously, and the clock gate takes the raw EN.
     - seq_bench cases with short EN pulses, EN falling at every count and a second wake (*not run yet*: the
       logic bench is not built)
   * - R5
     - low
     - An ideal reference source cut by the power-down switch drives the IREF pin to about 10 V in sleep.
     - The testbench reference is a kit PMOS mirror on a bench supply at VDD's value.
     - sleep bench prints iref_pin_v (run: 1.32 V at fast, equal to VDD)
   * - R6
     - low
     - Planted faults on the wakeup or model bench cost 10 to 15 core-minutes each.
     - Faults aim at the shaper, sleep and pulse benches.
     - CI wall time in the README (*not run yet* for faults: none is planted)
   * - R7
     - rejected
     - The rows marked extracted were held to be signed off on the schematic, and a configuration without a
       locked limits file of its own was held to fail the lock check.
     - No change. Once tx_pa_core has its layout key, those rows simulate the extracted core. A configuration
       with no locked limits file of its name passes the lock check and says that its limits are its own.
     - pa_core configuration (*not run yet*: the core is not drawn)
   * - R8
     - medium
     - A starve current that is a fixed mirror of IREF makes the width grow by about 10 ps over the supply range,
       and with process the spread reaches 77 to 103 ps before mismatch.
     - tx_bias adds a starve component that scales with VDD, the inverted path is an unstarved copy of the
       delayed path, and the starve pair is sized for matching.
     - shaper bench rows width (run, met) and width_mismatch (run, unmet); a shaper run at the crossings (*not
       run yet*)
   * - R9
     - medium
     - L1 is 0.25 nH, so 50 um of lead adds 13 % to it and moves the L1-C1 resonance by 6 %, which the ideal
       wires of the top level hide.
     - rieta_tx carries an estimated series L and R on each coil port and on the decoupling connection, and the
       network is retuned with them.
     - pulse bench with the estimated leads (run); a pulse run with the leads doubled (*not run yet*)
   * - R10
     - medium
     - A thick-oxide MOS decoupling capacitor with a long channel is resistive at 6.85 GHz at the slow corner,
       which lowers L1's effective Q from 8 to about 5.
     - The RF part of the decoupling is MIM at L1's supply end and at the cascode gate strap, and the MOS part
       has 1 um channels for bulk charge.
     - pulse bench rows vpp and inband at slow (run, unmet because no pulse forms at slow, so this finding is
       not yet shown either way)
   * - R11
     - high
     - With no bias current the starved delay never ends the pulse, so the switch stays on while TRIG is high,
       the current in L1 climbs to the stack's limit, and the drain rings far above 3.3 V at turn-off.
     - The starved pull-down has a weak fixed leg that bounds the width below 200 ps with no bias, and
       bias_en is EN or trig_en.
     - shaper bench row width (run, met); pulse bench row vds_hv at every corner (run, met); pulse runs with
       IREF at zero and with EN falling 30 ps after TRIG at slow and fast (*not run yet*)
   * - R12
     - medium
     - A reference mirror fed from the macro's own VDD adds its 10 uA leg to the sleep current.
     - The reference mirror and the logic drivers take bench supplies of their own, and the sleep bench prints
       the VDD, VCAS and IREF pin currents each alone.
     - sleep bench at every corner (run, per-pin currents printed)
   * - R13
     - medium
     - At fast, the middle node rests near VCAS minus the cascode's threshold and the drain's step couples on top
       of it, which leaves little of the margin to the thin-oxide limit.
     - The pulse bench prints the peak and the resting middle node. The bench showed that the middle node rests
       at VDD, not near 1.1 V, so the replica-biased cascode gate is needed.
     - row vds_lv at every corner (run, unmet at fast: 1.389 V; the replica is *not built yet*)
   * - R14
     - medium
     - With CLK running in sleep, the clock gate and any flop on the ungated clock take most of the sleep margin.
     - Every flop sits behind one clock gate enabled by the raw EN, and the flops are held in reset while EN is
       low.
     - sleep bench with CLK running and the sequencer as transistors (run, met)
   * - R15
     - low
     - One CI run was recounted at 100 to 115 core-minutes.
     - Short mismatch runs, a wakeup bench that ends one pulse after release, and faults on short benches.
     - CI wall time and the CPU time of each bench in the README
   * - S1
     - high
     - EN falls while released and TRIG rises 0.2 ns later. The bias clamps at once, but trig_en falls only after
       the reset path and a flop, so the gate still passes TRIG and the starved delay has no current to end the
       pulse. The switch stays on for hundreds of picoseconds and L1 stores several times its normal current.
     - tx_bias delays its power-down by more than 1 ns after bias_en falls, so the bias outlives the trigger
       gate, and the weak fixed leg bounds the width in any case.
     - TRIG swept across the fall of EN (``make enfall``, run on the schematic at slow and fast with TRIG
       0.1 ns before to 1 ns after the fall). At fast a trigger up to 0.2 ns after the fall fired a normal pulse
       (88 to 89 ps above VDD/2 at the switch gate) and later ones were blocked. At slow the gate stayed below
       60 ps above VDD/2. No pulse was stretched, and the cascode's peak stayed at 1.32 V at fast.
