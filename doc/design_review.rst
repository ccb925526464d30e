Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who were given only the
requirements and the plan. They worked concrete cases by hand and reported only faults they could show. A second
reading of the plan and the specification added case S1, a review of the revised plan added R16 to R20, and a review
of the third revision added R21 to R25 and the faults F1 to F4, which runs beside that review found, and a review
of the built tx_bias added R26 to R31, none of which is built or run here yet. Rows D1 to D16
are faults that the design's own runs found later. The table keeps each finding with its failing case,
its severity, the fix taken and the test or run that covers it, with the result of that run. Figures marked
*schematic* or *extracted* say which netlist of tx_pa_core the run simulated. A run named by a make target runs
outside CI, and its result is given here with its corners.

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
     - VCAS is a separate 1.8 V supply with its own 5 % (1.71, 1.8 and 1.89 V in the corners).
     - sweep bench (row ropt_inside, met: 5.77 ohm at tt, 14.88 ohm at slow, 18.24 ohm at slow_hot); pulse bench
       rows vpp and vds_lv at every corner (met, extracted core: 1.77 V and 1.040 V at slow_hot)
   * - R2
     - medium
     - A model stack that is a plain conductance overestimates the slow-corner current several times, because the
       stack works at the edge of saturation.
     - The model's stack limits its own current, I = g V / sqrt(1 + (g V / Isat)^2), with g and Isat from a DC sweep
       at the same corner.
     - model bench, row model_vpp (met: 3.4, 0.1, 8.6 and 9.0 % at tt, slow, slow_hot and fast against the
       extracted transistors); the first cut with one plain conductance gave 50 % at tt (note on the Verilog-A model)
   * - R3
     - medium
     - In sleep at ff, 1.32 V and 85 C with the cascode on, the middle node sits near 0.8 V and the switch and the
       driver's PMOS devices leak up to the 5 uA limit.
     - tx_bias pulls the cascode gate to VSS in sleep through a thick-oxide switch behind a level shifter, and the
       driver's supply vdrv is cut by a thick-oxide header.
     - sleep bench at every corner (met: 0.83 uA at fast); wakeup bench includes the recharge of vgc and vdrv (met:
       115.7 to 116.6 ns)
   * - R4
     - medium
     - An EN low pulse shorter than one clock period leaves the synchroniser high, so trig_en returns at the next
       edge while the bias is still settling, and a clock gate on the synchronised EN would never reopen.
     - EN low resets the synchroniser, the counter and trig_en asynchronously, and the clock gate takes the raw EN.
     - wakeup bench with a 15 ns low pulse on EN (``make short-enable``): 126.0 ns at tt and 126.6 ns at slow from the last rise of EN to the first settled pulse, against 116.0 and 116.6 ns without the short pulse, so the count restarted and no pulse came early (extracted core); seq_bench cases
       with EN pulses shorter than a clock period, EN falling at every count value and a second wake (row seq_bench, met: 0 failures);
       seq_reset on the RTL and the synthesised netlist (met: 0 unknown outputs); planted fault seq_count_one_short (caught by seq_bench)
   * - R5
     - low
     - An ideal reference source cut by the power-down switch drives the IREF pin to about 10 V in sleep.
     - The testbench reference is a kit PMOS mirror on a bench supply at VDD's value.
     - sleep bench prints iref_pin_v (met: 1.32 V at fast, equal to VDD)
   * - R6
     - low
     - Planted faults on the wakeup or model bench cost 10 to 15 core-minutes each.
     - Faults aim at the short benches and at the layout's LVS.
     - the taper and late-path faults rerun the shaper bench at four corners, the L1 fault the pulse bench at four
       corners, the logic fault the sequencer bench once and the layout fault LVS; fault time in the README
   * - R7
     - rejected
     - The rows marked extracted were held to be signed off on the schematic, and a configuration without a locked
       limits file of its own was held to fail the lock check.
     - No change. With tx_pa_core's layout key the rows simulate the extracted core, and signoff/pa_core.toml passes
       the lock check with limits of its own.
     - signoff/pa_core.toml (SIGNOFF PASS); the whole macro's runs simulate the extracted core
   * - R8
     - medium
     - A starve current that is a fixed mirror of IREF makes the width grow by about 10 ps over the supply range, and
       with process the spread reaches 77 to 103 ps before mismatch.
     - The weak fixed leg scales with VDD, the early path is an unstarved copy of the late path, and the starve pair
       is sized for matching.
     - shaper rows width (unmet at slow and slow_hot: 131.4 and 132.3 ps, listed) and width_mismatch (unmet, listed);
       crossings (``make crossings``: 82.4 ps at ff, 1.08 V, 85 C; 83.4 ps at ff, 1.32 V, -40 C; 87.3 ps at ff with wcs passives; 121.9 ps at ss with bcs passives, unmet and listed; the bias bench missed vgc at 50 and 150 ns at ff with wcs passives, 17.6 and 10.4 %, and met them at 5.9 and 4.2 % once the boost window was timed by rppd (D6); sleep at most 0.83 uA)
   * - R9
     - medium
     - L1 is small, so 50 um of lead changes it by tens of percent and moves the L1-C1 resonance, which the ideal
       wires of the top level hide.
     - rieta_tx carries an estimated series L and R on each coil port and on the decoupling connection, counted in
       the network search.
     - pulse bench with the estimated leads (CI); the leads doubled (``make leads-doubled``): tt 2.33 V and 92.3 % in band, slow_hot 1.81 V and 90.8 %, against 2.44 V and 1.84 V with the leads as estimated (extracted core)
   * - R10
     - medium
     - A thick-oxide MOS decoupling capacitor gated at 1.08 V is resistive at the pulse's frequency at the slow
       corners and lowers L1's effective Q.
     - The VDD decoupling at L1 is 54 MIM units (203 pF) with no MOS part, and the vdrv decoupling is MIM.
     - short stack bench prints the VDD sag (0.078 V at slow_hot); pulse rows vpp and inband at slow and slow_hot
       (met)
   * - R11
     - high
     - With no bias current the starved delay never ends the pulse, so the switch stays on while TRIG is high and the
       drain rings far above 3.3 V at turn-off.
     - The starved pull-down has a weak fixed leg, and bias_en is EN or trig_en.
     - pulse bench with IREF at zero and enfall bench with TRIG 30 ps before EN falls (``make no-bias``): with IREF at zero a pulse still formed and ended, with 2.31 V and 76 % in band at slow and 2.71 V at fast; the cascode peaked at 1.63 V at slow and 2.02 V at fast, within 3.3 V, and M1 at 1.09 and 1.06 V (extracted core); the gate width with IREF at zero was 268.5 ps at slow and 244.5 ps at slow_hot on the extracted core, over the 200 ps bound (listed); with TRIG 30 ps before EN falls the gate was on for 130 ps at slow and 78 ps at fast, as a normal pulse, and the cascode peaked at 1.35 and 1.69 V
   * - R12
     - medium
     - A reference mirror fed from the macro's own VDD adds its 10 uA leg to the sleep current.
     - The reference mirror and the logic drivers take bench supplies of their own, and the sleep bench prints the
       VDD, VCAS and IREF pin currents each alone.
     - sleep bench at every corner (per-pin currents printed)
   * - R13
     - medium
     - At fast, the middle node rests near VCAS minus the cascode's threshold and the drain's step couples on top of
       it.
     - vgc comes from a thick-oxide replica of M2 and a 9 uA sink holds the middle node.
     - row vds_lv at every corner (met: 1.011 to 1.121 V, extracted core); ``make crossings`` includes ff at 1.08 V
       and 85 C
   * - R14
     - medium
     - With CLK running in sleep, the clock gate and any flop on the ungated clock take most of the sleep margin.
     - Every flop sits behind one clock gate enabled by the raw EN, and the flops are held in reset while EN is low.
     - sleep bench with CLK running and the sequencer as transistors (met)
   * - R15
     - low
     - One CI run was recounted at 100 to 115 core-minutes.
     - Short mismatch runs, a wakeup bench that ends one pulse after release, and faults on short benches.
     - CI wall time in the README
   * - R16
     - high
     - Two steps of one polarity meeting at a NAND give a step, so the switch follows TRIG and fires again when TRIG
       falls.
     - The late path carries one more inversion and stage 5 is a NAND of the early step and the inverted late step,
       with the late path starved on both edges so the early step returns first.
     - shaper and trig_edge benches fire a 5 ns TRIG pulse (rows fall_quiet and fall_quiet_slow_trig, met: at most
       0.0018 of VDD); planted fault late_path_inverter_missing, which gives both steps one polarity (caught by
       fall_quiet: 0.89 of VDD at tt)
   * - R17
     - high
     - vgc starts at VSS after sleep, and a 5 uA replica needs about 14 us to recharge its decoupling, so no first
       pulse forms.
     - vgc is pulled up through 110 ohm by a thick-oxide switch for a timed window after wake-up and then held by the
       replica's follower. An NMOS follower alone could not pull vgc up from VCAS, so the pull-up side is a timed
       switch, not a follower. No feedback amplifier is used.
     - bias bench rows bias_vgc_50ns and bias_vgc_150ns (met: at most 5.2 % at 50 ns); row wakeup (met: 116.6 ns at
       slow); the gate is still rising when the first pulses fire (D10, listed)
   * - R18
     - medium
     - At rest M2 carries only M1's leakage, so the middle node rests about 0.2 V above the replica's target.
     - A thick-oxide sink of about 9 uA on the middle node while awake, with the replica at the sink's current
       density.
     - row bias_mid_rest (met: 0.92 to 0.98 V); pulse bench after 1 us awake and idle at fast (``make idle-pulse``):
       the middle node rested at 0.901 V and M1 peaked at 0.997 V, with 2.27 V at the output (extracted core)
   * - R19
     - high
     - A doubled M2 draws enough gate charge to droop vgc, and the stack needs more than width alone for 1.75 V at
       slow.
     - vgc's decoupling is 110 pF in 150 um instances (15 times M2's gate capacitance), and the stack and network
       were searched together.
     - pulse bench prints vgc_dip_v; the search's result in the note on the
       stack and network search (1.562 V on the short bench at slow_hot)
   * - R20
     - medium
     - The driver's energy left out the second taper and the combiner's load.
     - The energy bench splits the supply energy between L1 and the rest of VDD.
     - energy bench at tt (unmet in the CI run of c097d5e: 40.96 pJ, of which 20.47 pJ through L1 and 18.67 pJ for
       the rest of VDD, listed)
   * - S1
     - high
     - EN falls while released and TRIG rises 0.2 ns later. The bias clamps at once, but trig_en falls only after the
       reset path and a flop, so the starved delay has no current to end the pulse.
     - tx_bias delays its power-down after bias_en falls, and the weak fixed leg bounds the width in any case.
     - TRIG swept across the fall of EN (``make enfall``, slow and fast, TRIG 0.1 ns before to 1 ns after the fall):
       triggers up to 0.2 ns after the fall at slow and 0.05 ns at fast fired a normal pulse (gate above VDD/2 for 128 to 130 ps at slow and 78 ps at fast, as without the fall) and later ones were blocked; no pulse was stretched, and the cascode peaked at 1.35 V at slow and 1.69 V at fast (extracted core)
   * - D1
     - high
     - L1's current sagged the shared supply by about 0.2 V during the pulse, so the switch gate did not reach 90 %
       of VDD at the slow corners, and the large driver leaked 5.3 uA in sleep at fast.
     - The shaper, tapers, stage 5 and inverter 6 run on vdrv behind a thick-oxide header with MIM decoupling; a
       thick-oxide pull-down holds the switch gate at VSS in sleep, gated by an inverter of vgc supplied from D,
       which rests at VDD through L1.
     - shaper bench tops at every corner (met: 1.077 V at slow_hot); sleep bench (met: 0.83 uA at fast); notes on the
       supply sag and the driver supply
   * - D2
     - high
     - Magic's extraction of the drawn core adds 0.60 pF on D (gate and source coupling of the cascode's fingers),
       more than C1, and the network chosen without it lost most of its swing.
     - Sources are taken down in Metal1 only, and the network was searched again with the measured drain wiring on
       the short stack bench.
     - pulse bench on the extracted core (met: 1.84 V at slow_hot); note on the drain capacitance of the drawn core
   * - D3
     - high
     - Joining the extracted fingers into one instance per device put each whole device behind one gate resistance of
       the kit's model, and the extracted transmitter gave 0.64 V at tt against 2.54 V on the schematic.
     - scripts/merge_fingers.py joins the fingers into exactly the schematic's instances.
     - pulse bench on the extracted core (2.446 V at tt in the CI run of c097d5e); `make unjoined`, the same bench
       on the fingers as Magic writes them (2.907 V at tt on the drawing of 51cbbf2, so the datasheet says its
       extracted figures hold for the joined netlist); note on joined fingers
   * - D4
     - medium
     - The extraction adds about 0.5 pF on the switch gate, and the slow corners' gate pulse lost its top.
     - The late window was widened, which restores the top at every corner but leaves the width at 131 to 132 ps at
       the slow corners.
     - shaper rows width and width_slow_trig (unmet at slow and slow_hot, listed); the core configuration's rows on
       the gate's edges (met: at most 66.8 ps)
   * - D5
     - medium
     - The optimum-load sweep drove the combiner through six kit inverters and set 90 ps at the switch gate, which
       at the slow corners reached only 0.74 V on the extracted gate, so the stack hardly turned on and the rows
       ropt_inside and fano_band had no value at slow.
     - The steps reach the combiner through tx_driver on tx_supply's supply, and the spacing is the narrowest that
       gives a whole pulse at least 90 ps wide.
     - rows ropt_inside and fano_band at tt, slow and slow_hot (met: 14.88 ohm and 1.99 at slow); note on the gate
       drive of the optimum-load sweep
   * - D6
     - medium
     - At ff with wcs passives the rhigh resistor of the boost window grew by more than the rppd pull-up, so vgc
       overshot to 1.67 V against 1.42 V settled and was 17.6 % off 50 ns after bias_en.
     - The window resistor is rppd like the pull-up, shortened from the equal resistance to 190 um.
     - ``make crossings`` bias bench at ff with wcs passives (5.9 and 4.2 % at 50 and 150 ns); bias rows at every
       corner (met); note on the boost window resistor
   * - D7
     - high
     - A late window that meets the width row at every corner (95.0 and 101.7 ps at slow and slow_hot) leaves Vpp at
       slow_hot at 1.49 V, because the stack and network reach 1.6 V there only with a gate near 110 ps.
     - None yet. The width rows stay open with the signed-off window, and the candidate is kept in the note for a
       retune of the stack and network, which costs energy at tt.
     - shaper, trig_edge and pulse benches on the candidate (note on the width at the slow corners); rows width,
       width_slow_trig and width_mismatch (unmet, listed)
   * - D8
     - medium
     - The model's cascode gate came from the DC operating point of tx_bias, 0.15 V above the level that the cascode
       gate has when the pulse bench fires, so the model overestimated Vpp by 10.9 % at slow_hot.
     - The model bench reads vgc from its transistor pulse run just before the trigger and holds the cascode gate
       there in its DC sweep and turn-off run.
     - row model_vpp at every corner (met: at most 9.0 %); note on the Verilog-A model
   * - D9
     - medium
     - A gate still high when TRIG falls made the shaper post stop before it measured the excursion after the fall,
       so the row that exists for R16's case could only report no value.
     - The post reports the excursion whenever the record holds one trigger pulse, and the gate figures only for one
       whole pulse.
     - planted fault late_path_inverter_missing (caught by fall_quiet); note on the gate excursion
   * - D10
     - medium
     - After the boost window the cascode gate follows the replica only through a 2.4 uA source, so it is still
       0.15 V below its DC level 170 ns after EN at tt and takes microseconds to settle. Every bench fires its
       pulses in the first 0.6 us, so the figures are those of the start of a burst.
     - A settling window in tx_bias pulls vgc to a copy of the follower, and a start-up kick and window legs make
       the replica ready within about 100 ns (note on the cascode gate settling). The pulse, energy and wake-up
       benches fire after they show vgc, vdrv and vcn at their DC values.
     - bias row bias_vgc_150ns at 2 % against the DC value at every corner; rows pulse_vgc_settled,
       energy_vgc_settled and wakeup_reference_settled at 0.5 %; ``make burst`` on c6dbd84 (vgc at the first pulse
       after the release within 0.15 % of its level at pulse 30 at tt, slow_hot and fast; see D15)
   * - D11
     - low
     - The sequencer bench's decks had no solver options, and the model's fast lag reset stopped ngspice with a time
       step too small when TRIG fell.
     - The decks take the sign-off configuration's solver options.
     - row seq_bench (met); note on the sequencer's bench, reset test and flow
   * - D12
     - medium
     - The clears of the new wake-up timers hung on enb, so at slow the enable inverter fought the timers'
       resistors and en stalled near 0.6 V for 140 ns.
     - The clears hang on lag, which falls as soon as bias_en rises.
     - bias bench at slow (row bias_vgc_150ns); note on the cascode gate settling
   * - D13
     - medium
     - With vgr held at VCAS in sleep, the settling window's pairs drew a decaying 12.5 nA from VCAS after every
       sleep entry at fast, and the bias post's sleep span before the wake-up took in the bench supplies' ring on
       the enable edge.
     - The tail switch sits at the pairs' sources, vgr is held at VSS in sleep and lifted by the kick, and the sleep
       span ends 1 ns before bias_en's edge.
     - row bias_vcas_off at every corner; test of the bias post on an edge spike
   * - D14
     - low
     - A plain operating point with EN high did not converge in the pulse and energy decks with the settling window.
     - Those decks sweep EN up from sleep and take the sweep's last point, and the posts fail when the sweep ends
       short of VDD or bias_en is low.
     - pulse, energy and wake-up benches (DC values printed as vgc_dc_pct, vdrv_dc_pct and vcn_dc_pct); note on the
       settled bias in the benches
   * - D15
     - high
     - In the whole macro vgc was 2.4 to 3.7 % low at the first pulse after the release, while the bias bench gave
       at most 0.5 %. The shaper decoupled vcp to its own supply pin, which in the macro is the switched vdrv; vdrv's
       ramp at wake-up lifted vcp by about 0.25 V, and vsn, pb, the replica and vgr followed. The bias bench had the
       shaper on an unswitched supply.
     - vcp's decoupling sits in tx_bias, returned to VDD, the source of the mirror diode and of the sink bias. The
       bias bench puts the shaper, driver and core on tx_supply's vdrv, as the macro does.
     - bias row bias_vgc_150ns at every corner, with vdrv switched; ``make burst`` (vgc before pulses 01 and 30);
       note on vcp's decoupling return
   * - D16
     - medium
     - ngspice's operating point failed in about 1 of 25 mismatch runs at -40 C: after a failed first Newton
       iteration every later method failed too, with every node voltage not-a-number at the end. The failing sample
       moves with any change.
     - The sign-off configuration's solver options skip that iteration (noopiter). Mismatch runs at the corners that
       CI does not run still fail in 9 of 360.
     - row width_mismatch at tt (every run gives a value in the sign-off run recorded in the README); note on the
       operating point's first iteration
   * - R21
     - rejected
     - Each pulse was taken to leave vgc 21 mV lower at tt, a net charge that only VCAS could return at about
       4.2 pJ per pulse.
     - No change. The 21 mV was a sample inside the ring 3 ns after the pulse. vgc was 1.4799 V before the pulse
       and 1.4795 V 30 ns after it at tt.
     - ``make burst`` (tt, slow_hot and fast, 30 pulses at 10 MHz from the release): vgc before each pulse in the
       note on the long burst
   * - R22
     - high
     - The energy bench fired while vgc still crept towards its DC value, so its L1 share belonged to a weaker
       cascode than the settled macro has, and the middle-node sink was counted twice in the budget.
     - The energy bench fires 2 us after EN with vgc shown within 0.5 % of its DC value and counts energy at the
       macro's pins.
     - row energy at tt (unmet, listed) with row energy_vgc_settled; energy per period in ``make burst``
   * - R23
     - high
     - A window that follows the process cannot give 90 ps at tt and 80 ps at fast, because every window measured
       has a fast-to-tt ratio of 0.74 to 0.83.
     - The window is to be set per corner, with a starve component whose current rises less at fast than at tt.
       Not built yet.
     - rows width and width_slow_trig (unmet, listed); pending row review_window_per_corner
   * - R24
     - medium
     - The all-corner window candidate had 6.6 and 7.3 ps of sigma at 1.08 V, and 4 of its 60 samples there failed.
     - The starve device, the bias diode and both weak legs are to grow to about three times their area. Not built
       yet.
     - row width_mismatch (unmet, listed); pending row review_starve_area
   * - R25
     - medium
     - The timed pull-up's window and its RC step follow one resistor corner, so a window long enough at tt
       overshoots at fast, and the bias rows allowed 10 % against a level 3 us later.
     - vgc's pull-up and pull-down sense vgc against a copy of the replica's follower for the settling window, and
       the bias rows judge vgc against its DC value.
     - bias rows at the four corners (bias_vgc_50ns unmet at slow and fast, listed); ``make crossings`` bias bench
       at the four crossings (150 ns figure 2.82 % at ss with bcs passives, listed)
   * - F1
     - high
     - The wake-up row compared the first pulse with a pulse 45 ns later, while vgc crept for about 7 us.
     - The wake-up bench's reference pulse fires 2 us after EN, once the bench shows vgc, vdrv and vcn at their DC
       values, and the bench prints vgc at both pulses.
     - rows wakeup and wakeup_reference_settled at every corner
   * - F2
     - medium
     - The energy bench counted the whole reference supply, including the bench mirror's own 10 uA diode leg.
     - Energy is counted at the VDD and VCAS pins and at the IREF pin at the reference supply's voltage.
     - row energy at tt, with its parts (l1_pj, vdd_rest_pj, vcas_pj and iref_pj)
   * - F3
     - medium
     - .ci/run installed its Python packages into whatever python3 came first, and a system Python that is
       externally managed refused them.
     - .ci/run creates a virtual environment under build/ and puts it first on PATH.
     - .ci/run on a fresh clone with an empty HOME, with this machine's externally managed Python 3.13 first on
       PATH (the venv was made and the measurement tests passed; the run's verdict is in the README)
   * - F4
     - medium
     - The drawn stack is a 330 by 30 um strip, whose gate wiring adds about 0.5 pF to M1's gate and whose buses
       carry an inductance that the extraction lacks.
     - The stack is to be folded and the benches are to carry the buses' estimated inductance. Not built yet.
     - pending row stack_layout_aspect
   * - R26
     - high
     - A sleep of 10 to 60 ns after the settling window has closed resets the replica and the follower but not dly2,
       so the wake-up has the kick and the boost and no settling window; the review's runs gave vgc 14 % high and
       M1 at 1.182 V at fast after 10 ns of sleep.
     - Every timer and hold of tx_bias is to reset within the shortest sleep that disturbs the replica, or the window
       is to open on every rise of bias_en. Not built yet.
     - a short-sleep bench (EN low for 5 to 160 ns after at least 1 us awake, four corners); not written yet,
       pending row review_short_sleep
   * - R27
     - medium
     - The VCAS-domain latches of the window have NMOS inputs only 2 to 4 times their PMOS loads, and their worst
       case (ss, -40 C, VDD 1.08 V, VCAS 1.89 V) is on no corner or crossing. From reading.
     - Longer loads or wider inputs. Not built yet.
     - the bias bench at ss, -40 C, 1.08 V, VCAS 1.89 V with wcs and bcs passives, printing the flip times; not run,
       pending row review_window_latch_ratio
   * - R28
     - medium
     - With VCAS up and VDD at zero the VCAS-domain latches may settle with kta low, so xp_vgrk pulls vgr up against
       xn_vgrh with tens of uA from VCAS. From reading.
     - A series device gated by lc on xp_vgrk, or a supply order that makes the case safe. Not built yet.
     - a supply-order bench, VCAS first and VDD first, printing each supply's current in each state; not written
       yet, pending row review_supply_order
   * - R29
     - medium
     - The window's dead band rests on a 10 % mirror skew of devices of about 1 um2, which mismatch can exceed, so
       the pull-up and the pull-down may conduct together for the whole window. From reading.
     - A larger skew on longer, larger mirrors. Not built yet.
     - 30 fixed-seed mismatch samples of the bias bench at tt and fast; not run, pending row
       review_window_mirror_skew
   * - R30
     - medium
     - The settling window is a loop with no stability bench; the review saw vgc overshoot by 3.5 % at tt and 12 %
       at fast in the bias bench, and the first pulses of a burst land while the window is open.
     - A stability bench with the window held open. Not built yet.
     - AC loop gain broken at the pairs' vgc input at the four corners and three rectified currents, phase margin at
       least 50 degrees; not written yet, pending row review_window_loop_stability
   * - R31
     - medium
     - The energy of a wake-up (about 530 pJ at tt in the review's run) and of the open window is not on the
       datasheet, though a radar that sleeps between bursts pays it on every wake-up.
     - The wake-up bench is to print the energy from EN to the settled state, and the datasheet to give it. Not
       built yet.
     - the wake-up bench's energy figure at the four corners; not written yet, pending row review_wakeup_energy
