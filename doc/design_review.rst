Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. Each finding below came with a failing case worked by hand, and the plan was corrected for every one of them. Later cases found in a second reading of the plan are listed after the first sixteen. A test or run named as covering a finding is one that exists in this repository, and where it does not exist yet the entry says which later work will add it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At 90 degrees only the lagging drain carries current through the dead time, so its edges arrive early by about ½·(I/Cd)·td²/VDD. With 40 to 60 ps of dead time the systematic null at slow_cold drops to −25 or −22 dB before any mismatch.
     - serious
     - Dead time at most 20 ps at slow_cold, no soft-switching credit in any budget, 4 ps (3σ) left for random delay mismatch. A fixed extra delay in the lagging branch was not adopted, because the shift depends on angle and corner.
     - Dead time of each branch in the ``outphase`` bench and the ``branch`` bench at every corner; the stretch row ``null_systematic`` (the ``null`` bench without mismatch) at typ and slow_cold. The row ``null_90deg`` is still open (see the design notes).
   * - 2
     - Efficiency at 60 degrees had no margin once soft switching was dropped, and a plain 2.15 pF compensation capacitor at the leading drain was switched hard at every edge.
     - serious
     - No capacitance beyond the device's own is switched hard at a drain; the leading shortfall is a series cmim and inductor. k is measured from device tables before sizing.
     - ``scripts/device_tables.py`` (k at slow_cold), ``branch`` bench (``cd_pf``, ``esw_pj``), row ``drain_eff_60deg`` at every corner.
   * - 3
     - drv_en rose one clock before the clamps released while the receivers toggled, so every driver edge fought a clamp for 5 ns.
     - serious
     - drv_en only powers the chains. The clamp signal also gates the drivers' data path, so one sequencer edge releases both.
     - ``wake`` bench figure ``ipa_peak_ma`` (VDDPA current before the first drain edge), and the clamp-release check of the ``seqbench`` testbench, which requires that nothing else changes in the edge that releases the clamps and the data path (row ``seq_bench``).
   * - 4
     - The sign-off sweeps did not fit the CI time as planned (about 142 run-minutes before extraction).
     - serious
     - 0 and 90 degrees in one transient for each null sample, no fault aimed at the null row, the first deck timed.
     - CPU time of one whole-circuit transient in the design notes; CI wall time of each run.
   * - 5
     - A single DC block at OUT carries only the common-mode current, so absorbing it detunes the two lines differently as θ grows (the lagging compensation falls from −10.8 to −3.4 mS at 60 degrees with 10 pF).
     - serious
     - A series cmim block in each branch beside its output-side inductor, none at OUT.
     - ``combiner`` bench: each branch's input admittance at 0, 60 and 90 degrees against the ideal Chireix values.
   * - 6
     - With cmim 10% low at fast_hot the T sections give Zm = 49 − j3.6 Ω, so the 92 Ω compensation falls below 2·Zm.
     - serious
     - No change to the compensation, which is sized for 60 degrees. The efficiency budget is closed at fast_hot with cap bcs.
     - ``combiner`` bench at both cap corners, row ``drain_eff_60deg`` at fast_hot.
   * - 7
     - With EN low the GP chain's last PMOS conducts backwards from the clamped gate, so a header on that chain is bypassed.
     - minor
     - A footer on the GP chains and a header on the GN chains.
     - ``pd`` bench, current of each supply pin in sleep.
   * - 8
     - rx_en at 10 ns plus the 30 ns start-up row would give a receiver after the clamps release.
     - minor
     - Receiver start-up target of 15 ns at the slow corners with wcs passives, clamps four cycles after rx_en.
     - Rows ``rx_startup`` and ``wake_time``.
   * - 9
     - Ron was limited only at slow_cold, but it rises 1.4 to 1.8 times by 85 C and pulls the 60-degree back-off toward 5 dB.
     - minor
     - Ron at most 5.5 Ω at slow_hot.
     - Row ``function`` at slow_hot; ``ron_ohm`` from the ``branch`` bench.
   * - 10
     - The model rows had no transistor runs at 30 and 75 degrees.
     - minor
     - The model's command bench runs its own whole-circuit transients at 0, 30, 60 and 75 degrees.
     - Rows ``model_30deg``, ``model_60deg`` and ``model_75deg`` (``model`` bench).
   * - 11
     - The branch delay depends on the current at the switching edge, so one delay is off by about 0.4 dB at 75 degrees.
     - minor
     - The model takes the delay at two load currents.
     - Row ``model_75deg``; the model's ``shift1_ps_per_ma``.
   * - 12
     - The slow standard-cell Liberty is at 1.08 V, not 1.0 V.
     - minor
     - The datasheet states that 1.0 V timing is covered only by the cosimulation.
     - Rows ``seq_setup_slack`` and ``seq_hold_slack`` at the slow and fast Liberty corners (``seqflow`` bench); the datasheet's sequencer timing section.
   * - 13
     - Six running flip-flops at 200 MHz draw about 29 µA at fast_hot, and d_cosim shows none of it.
     - serious
     - The sequencer gates its own clock in sleep with the kit's clock gate. The ``pd`` bench runs the sequencer's gate netlist from the flow's synthesis on the kit's cell SPICE with the clock running. That run found the gate's own clock pin too costly (finding 29).
     - Row ``pd_current`` with the gate netlist.
   * - 14
     - Turning both output devices off with 21 mA in the inductors rings the drains to about 2.3 V and −1.0 V.
     - serious
     - PD parks both branches with the drain low at once, and the clamps assert three clock cycles later.
     - Rows ``pd_entry_high`` and ``pd_entry_low`` (``pdentry`` bench at fast_hot).
   * - 15
     - Clamps released before the receivers are biased leave one drain static and one switching, with a DC path through the line inductors.
     - minor
     - A series DC block in each branch (no DC path between the branches), clamps released after the receiver start-up target.
     - Rows ``wake_time`` and ``rx_startup``; ``ipa_peak_ma`` of the ``wake`` bench.
   * - 16
     - Gate drive and inductor losses were underestimated.
     - minor
     - Budgets restated (about 38 mW at typical).
     - Row ``supply_power_0deg``.
   * - 17
     - The sequencer had no reset. Powered up with PD high it could start in an awake state with rx_en, drv_en and clamp low, leaving the output gates neither driven nor clamped, so both devices could conduct about 180 mA.
     - serious
     - An asynchronous power-on reset from an RC detector in ``pd_ctl`` forces the sleep state (rx_en and drv_en low, clamp high). The RTL has no initial values.
     - ``pd`` bench: rail ramp with PD high, supply current and clamped gate levels afterwards. Row ``seq_reset`` (``seqreset``, every flop unknown, por_n released with PD high and low, on the RTL and the gate netlist).
   * - 18
     - A PD pulse that ends before the clamps assert released PARK while the captured PD still asserted the clamps, so both devices turned off at full inductor current.
     - serious
     - PD sets a park flop asynchronously, the sleep entry runs from that flop, and it is cleared only after the clamps have asserted. Wake-up starts only from the sleep state.
     - Rows ``pd_pulse_high`` and ``pd_pulse_low`` (``pdpulse`` bench, 12 ns PD pulse at full output, fast_hot), and the PD pulse-width sweeps of the ``seqbench`` testbench (row ``seq_bench``).

The first cut on transistors was then read as a design review of its own (findings 19 to 24).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 19
     - The 90-degree null misses its row by about 9 dB of systematic depth. The residual is about Ron_eff·Bc, so the null is set by the pair's on-resistance with its gate edges and the driver switch drop at slow_cold.
     - serious
     - None in this step. Three attempts are recorded in the design notes and the row stays pending until the specification is built, after which the trade between pair width, Zm, drive stiffness and switch drop is reviewed as an architecture change. The pair's and the drivers' sizes live only in the block netlists, which the layout script reads, so a resize redraws the core without editing the script.
     - Row ``null_90deg`` (pending) and the stretch row ``null_systematic``.
   * - 20
     - The driver power switches cut the output gates' swing at slow_cold (GN reaches 0.93 V, GP stays 0.06 V above ground), so the pair runs about 10% above its table Ron.
     - minor
     - Printed and costed; part of the study of finding 19.
     - The settled gate levels and the Ron they cost, printed by the ``branch`` bench (see the design notes).
   * - 21
     - The sleep current was read 300 to 400 ns after a rail ramp, while large nodes still charged through leakage.
     - minor
     - The ``pd`` bench averages a second, later window as well and keeps the larger; a long run outside CI shows where the current settles.
     - Row ``pd_current``; the long run in the design notes.
   * - 22
     - With the phases running in sleep, the receiver's parked input node swings to 1.97 V at fast_hot, beyond the rail of a thin-oxide gate.
     - serious
     - Mended in the receiver (see the design notes), held by project rows.
     - The receiver input rows of ``signoff/placo.toml`` and ``pd_current``.
   * - 23
     - The falling-edge dead time is 0.3 ps at fast_hot, so mismatch makes it negative in some samples.
     - minor
     - Each branch's dead times and overlap charge are printed over 40 samples at fast_hot and slow_cold and their spread recorded.
     - The stretch rows of the ``branch`` bench with 40 samples (the dead times; its overlap figure also counts displacement currents, see the design notes); the efficiency rows at fast_hot.
   * - 24
     - The drivers draw 41% of the supply at typical, and no row binds total efficiency.
     - minor
     - The datasheet gives total efficiency beside drain efficiency (34.0 to 37.9% at 0 degrees over the corners, CI run of 5b0f84f), and the study of finding 19 counts driver power as a cost of every pair width.
     - ``ptot0_mw`` and ``pdd0_mw`` of the ``outphase`` bench.
   * - 25
     - A driver resize that loses the stage-2 skew (for example the GP chain's stage-2 pull-up left at 2.95 µm, its width before the extracted core was tuned) lets GP fall before GN at every rising drain edge, so both devices of each pair conduct together and the overlap charge that the model reads grows (47 and 14 fC to 136 and 152 fC at typ).
     - serious
     - Project rows ``branch_dead_rise`` and ``branch_dead_fall`` hold the shorter of the two branches' dead times at each drain edge at zero or more at every corner, without mismatch. The spread under mismatch stays a finding (23).
     - Planted fault ``driver_stage2_pullup`` (``tests/faults/driver_stage2_pullup.patch``, redraws and re-extracts the core), caught by ``branch_dead_rise`` at every corner (−4.3 to −22.9 ps, CI run of 14bfee9, with the patch written for the null study's sizes); the model's ``qovl1_fc`` and ``qovl2_fc``.
   * - 26
     - The receiver's feedback switch wired with EN on both gates leaves its PMOS off while the receiver runs, so a high B reaches the bias resistor only a threshold below VDD, A settles below the trip point and the output duty falls to about 39% at slow_cold.
     - serious
     - None needed in the design, which has ENB on the PMOS gate; the start-up row catches the slip.
     - Planted fault ``rx_feedback_node`` (``tests/faults/rx_feedback_node.patch``), caught by ``rx_startup`` at slow_cold (39.9 ns against 30 ns, CI run of 5b0f84f).
   * - 27
     - The model's drain efficiency reads 4.5 to 7 points below the transistors' at slow_cold and slow_hot (CI run of 5b0f84f), because the sine current of its branch deck overstates the switching loss when the edges are slow.
     - minor
     - Printed beside the transistors' figures and labelled as the model's, and held by no row. The back-off that the model's rows judge agrees within 0.3 dB.
     - ``model`` bench (``model_de*_pct`` against ``de*_pct``), see the design notes.
   * - 28
     - A PD pulse low for one or two clock edges in sleep left a 0 in the PD synchroniser when the clock gate closed again, so the next wake-up started one or two edges after PD fell instead of three, and its first edge could be the gate's first, possibly short, pulse.
     - serious
     - The synchroniser is preset while PD is high, so every wake-up waits for PD to pass both of its stages.
     - Row ``seq_bench``: the ``seqbench`` testbench's low-pulse sweep and random PD changes, with the check that rx_en rises no earlier than the third edge after PD last fell (1484 failures on the RTL before the fix, none after).
   * - 29
     - With the sequencer's gate netlist in the ``pd`` bench, the sleep current at fast_hot was 12.4 µA against the 10 µA row. The flip-flops' clock was gated, but the kit's clock gate itself and the buffer in front of it still toggled at 200 MHz, about 2.7 µA and 1.3 µA, with 0.5 µA of cell leakage.
     - serious
     - The sequencer drives a clock request, ``clk_req``, which is ``~pd`` or an awake flop that falls on the falling clock edge after the entry. The first clock buffer in ``pd_ctl`` is a NAND with it, so in sleep the clock stops at the pin. The kit's clock gate stays as the flip-flops' gate.
     - Row ``pd_current`` (``pd`` bench with the gate netlist), the ``seqbench`` check of ``clk_req`` at every falling edge, and ``wake``, ``pdentry`` and ``pdpulse``, which run the request through ``pd_ctl``.
   * - 30
     - The clamps and the drivers' data path released one edge early, in the step after drv_en, so the drivers switch into a chain that has had one cycle to power up.
     - serious
     - None needed in the design, which releases them two edges after drv_en; the testbench catches the slip.
     - Planted logic fault ``seq_clamp_early`` (``tests/faults/seq_clamp_early.patch``, rebuilds the gate netlist), caught by row ``seq_bench`` through the reference model and the order check (725 failures on the RTL and 725 on the gate netlist).
   * - 31
     - Every bench that woke the amplifier started from a rail ramp with the drains near 0 V. After a long sleep the drains sit near 1.19 V with their DC blocks charged to it, and the switched ground rails near 1.18 V, and no bench woke from there.
     - minor
     - A bench that finds that state and wakes from it.
     - Rows ``wake_after_sleep``, ``wake_after_sleep_high`` and ``wake_after_sleep_low`` (``wakesleep`` bench at slow_cold and fast_hot).
   * - 32
     - Faster gate edges on a wider pair break the total supply power. A pair two times wider with edges twice as fast needs at least 42 mW of drivers, about 59 mW in all against the 50 mW row.
     - serious
     - Every candidate of the null study prints its total supply power at typ, and the drivers grow with the pair instead of being made faster. The widest candidate (pair and drivers two times, switches four times, Zm 50 Ω) took 40.1 mW and was dropped for its efficiency at 60 degrees. The adopted design, with the drivers and the pair 1.15 times, takes 28.15 mW at typ (CI run of 14bfee9).
     - The study's table in the design notes (``make null-study``) and row ``supply_power_0deg`` on the adopted design.
   * - 33
     - The model reads the null and the efficiency high, so candidates ranked on the model, or simulated on the old extraction, would be ranked wrongly.
     - serious
     - Every candidate is redrawn and extracted, and the table gives the expression's, the model's and the transistors' systematic null side by side. The expression agrees with the transistors within 0.3 dB except where the switches are four or six times wider (0.5 to 1.0 dB) or the pair two times (1.2 dB), and the model reads 1.2 to 2.3 dB high. Candidates are ranked on the transistors' figures.
     - The study's table in the design notes (``make null-study``).
   * - 34
     - The 38-of-40 target was set at a coin flip. A design at the one-sided 5% point passes 38 of 40 with probability 0.68, and 95% needs a failure per sample of at most 2.1% (z = 2.04).
     - serious
     - The study prints each candidate's failure per sample and its P(38 of 40), with σΔt measured with the receivers. Five times the gate area in driver stages 1 to 3 cut σΔt from 8.7 to 7.9 ps only, because the kit's mismatch model varies every device's length by 2 nm whatever its area. The receivers were left alone, as their share is 2.3 to 3.1 ps. No candidate within the other rows comes near 2.1%, so ``null_90deg`` stays open as out of reach.
     - The study's table in the design notes and row ``null_90deg``.
   * - 35
     - The sleep current limits the wider pair and the full-rail gates. The pairs' off current scales with their width, and switches wide enough to bring the gates to the rail leak in sleep.
     - serious
     - Every candidate prints the sleep balance of ``core`` and ``pd_ctl``, and the finalists the ``pd`` bench. In the study's ``pd`` runs the pair 1.25 times wider drew 6.84 µA, and 8.12 µA with the switches four times, against 5.84 µA as built. The adopted design grows the pair and the switches 1.15 times and draws 6.42 µA (CI run of 14bfee9).
     - The study's table in the design notes and row ``pd_current``.
   * - 36
     - With branch 2 running, the single-branch mode's drain efficiency misses 45% at fast_hot (about 44.5%), because the plan's budget left out branch 2's drain inductor LQ2 and its line's output inductor, so branch 1 should run.
     - serious
     - The mode was run both ways on the extracted core. Branch 1 is 1.3 points better at fast_hot (44.9 against 43.6%) but 1.9 points worse at typ and 8.6 to 9.4 points worse at the slow corners, and its drain goes 0.14 to 0.18 V below ground every cycle, because alone its capacitive compensation makes the load current lead the drain by about 41 degrees. Branch 2 runs and branch 1 is parked. The rows were written from the budget before the first run, with the drain efficiency at the specification's 40%.
     - The both-ways table in the design notes (``single`` bench, commit 81955f8) and the rows, all met in the CI run of a156d5e, ``single_pout``, ``single_drain_eff``, ``single_wake``, ``single_wake_high``, ``single_wake_low``, ``single_entry_high``, ``single_entry_low``, ``single_parked`` and ``single_toggle`` at every corner.
   * - 37
     - A drawn ``rx`` extracted flat with the schematic's ports would leave ``rxloop`` without the pieces between which it opens the loop, or simulate them from the schematic while the block reads as extracted.
     - serious
     - The receiver is to be drawn as its three pieces, each one layout shared by both receivers, with ``rx`` a schematic joining them. Not drawn yet.
     - Later work that draws the receiver: ``rx_stability`` on the extracted pieces, in the receiver's own configuration and in ``signoff/placo.toml``. Today ``rx_stability`` runs on the schematic.
   * - 38
     - The plan's baseline at 60 degrees was wrong: 2.40 mW out of 20.6 mW at typ, not 2.6 of 28 mW, so the mode's total-efficiency ratio is about 1.6, not 1.7.
     - minor
     - The ratio row asks for 1.4, computed in one run with both modes.
     - Row ``single_efficiency_ratio`` (``modes`` bench at typ).
   * - 39
     - A resistive keeper stiff enough to hold a drain near VDD/2 in sleep feeds about 10 µA into the drains and breaks ``pd_current``.
     - minor
     - The keeper is a sink biased from the leakage itself: an off PMOS replica feeds an NMOS mirror with a 7 µm sink at each drain, on only while the clamps are. The drains sleep at 0.31 to 0.65 V instead of 0.74 to 1.16 V, and the ``pd`` bench reads 6.73 µA at fast_hot (CI run of a156d5e).
     - Rows ``pd_current``, ``wake_after_sleep_high`` and ``wake_after_sleep_low`` at every corner (0.1 V of margin), ``single_wake_high`` and ``single_wake_low``.
   * - 40
     - The mode's CI cost was underestimated: about a dozen whole-circuit runs and a model run at each corner, 25 to 35 CPU-minutes.
     - minor
     - The mode has one bench at every corner, ``single`` (110 ns), one at typ, ``modes`` (140 ns), and a segment of the model bench's whole-circuit run. The planted fault ``seq_mode_ignored`` reruns ``single`` at every corner.
     - The CPU time recorded with each CI run in the README.
   * - 46
     - Every wake-up row drops PD 0.5 ns before a CLK rising edge; the datasheet read as any phase.
     - minor
     - ``wake_late_phase``: PD 0.1 ns before a CLK falling edge, slow_cold. Datasheet rows name their phase.
     - ``wake_late_phase``, CI run of ac23791.
