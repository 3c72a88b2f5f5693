Design notes
============

These notes explain how the first cut of Placo was sized and what went wrong on the way. Every figure names the run that made it. Runs are ``signoff sim signoff/placo.toml BENCH --corner CORNER`` on the schematic unless another command is given.

Output stage
------------

The output pair is sized from device tables that ``scripts/device_tables.py`` sweeps out of ngspice at each corner (``make tables``, four corners, two workers, one ngspice thread each). The tables in ``data/device_tables/`` give on-resistance, charge-equivalent drain capacitance, gate capacitance and off current per micron of width at minimum length with 4 µm shared-drain fingers, plus gm/ID against overdrive and an FO4 delay.

.. list-table:: Per micron of width, L = 0.13 µm (``make tables``)
   :header-rows: 1

   * - Corner
     - Ron N / P (Ω·µm)
     - Cd N / P (fF/µm)
     - Cg N / P (fF/µm)
     - FO4 (ps)
   * - typ
     - 635 / 2017
     - 0.58 / 0.51
     - 1.33 / 1.26
     - 67
   * - slow_cold
     - 896 / 2987
     - 0.59 / 0.52
     - 1.21 / 1.15
     - 129
   * - fast_hot
     - 647 / 1546
     - 0.57 / 0.50
     - 1.43 / 1.35
     - 49

A PMOS to NMOS width ratio of 1.94 gives the least Ron·Cd. The first cut's pair is 352 µm of NMOS and 680 µm of PMOS (404.8 µm and 782 µm since the null study below), which puts the mean of the two on-resistances at 3.6 Ω at slow_cold, the value the 90-degree null budget was written for. At slow_hot it is 4.0 Ω against the 5.5 Ω limit set in the architecture's budgets (``branch`` bench).

k and the efficiency budget at 60 degrees
-----------------------------------------

The measured k, the product of Ron and charge-equivalent drain capacitance of the pair as drawn, is 1.96 ps at slow_cold (Ron 3.47 Ω at 10 mV, Cd 0.564 pF, ``python3 scripts/device_tables.py``). With 10% of drain wiring it is 2.15 ps. That is well inside the decision point of 5.5 ps in the architecture's budgets, so the drain capacitance does not force a choice between the null and the 60-degree efficiency. The null turned out to be limited by the drain edges instead (see below).

The architecture assumed 1.5 pF of drain capacitance. The measured value is about 0.6 pF with wiring, so the hard-switching loss drops from 3.5 mW to about 1.4 mW at typical. The recomputed budget below keeps the plan's switch and inductor losses and treats every edge as hard-switched.

.. list-table:: Budget at 60 degrees, hand calculation from the device tables
   :header-rows: 1

   * - Corner
     - Cd with wiring
     - Drain switching, both branches
     - Drain efficiency
   * - typ
     - 0.604 pF
     - 1.39 mW
     - 49.1%
   * - fast_hot (cmim at bcs)
     - 0.594 pF
     - 1.66 mW
     - 47.8%

Shoot-through measured in the branch bench lowers these to about 48% and 45%. The whole-circuit ``outphase`` bench gives 44.8% at typical and 40.5% at fast_hot with the present drivers (see the README table).

Note that the smaller Cd also moves the dead-time budget. The edge shift ½·(I/Cd)·td²/VDD is about 5 ps at td = 20 ps with 16 mA, so the drivers aim for about 8 ps of dead time rather than 20 ps.

Drivers and switches
--------------------

Each branch has two five-stage chains. The GP chain runs between VDD and its switched footer rail and the GN chain between its switched header rail and VSS, and the EN and PARK gating sits at each chain's first gate. Every stage switches in the same direction in both chains, and the GN chain is the GP chain scaled by 0.75 to its lighter gate load, so the two chains' delays track over the corners.

The last stages are strong both ways (GP chain 280 µm PMOS and 180 µm NMOS, GN chain 252 µm and 135 µm in the first cut, every stage 1.15 times that since the null study), so each output gate turns on as fast as it turns off. The dead time is made in the second stage instead. For the drain's rising edge the GP chain's second-stage pull-up is slightly weaker than its pull-down, and for the falling edge the GN chain's second-stage pull-down goes through 127 Ω of rsil. An RC delay shrinks less at the fast corner than the gate delays around it, which keeps that dead time positive at fast_hot.

.. list-table:: Branch bench (``branch``), one branch with its switches and a 40 Ω DC-blocked load
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - Dead time, drain rising (ps)
     - 9.6
     - 7.1
     - 10.7
     - 7.2
   * - Dead time, drain falling (ps)
     - 2.3
     - 8.6
     - 12.9
     - 0.7
   * - Turn-on edge GP / GN, 20 to 80% (ps)
     - 32 / 38
     - 49 / 57
     - 52 / 63
     - 29 / 30
   * - Overlap charge per cycle (fC)
     - 47
     - 2.5
     - 9.5
     - 169
   * - Driver power per branch (mW)
     - 5.4
     - 3.4
     - 3.4
     - 7.1

Each branch has its own header (PMOS, 120 µm at L = 0.2 µm in the first cut, 138 µm since the null study) and footer (NMOS, 40 µm at minimum length, now 46 µm) and 19.7 pF of cmim on each switched rail, so one branch's rail ripple does not move the other's dead time. The longer header leaks 4.4 times less for 1.4 times the resistance, whereas a longer NMOS leaks more in this kit, so the footer stays at minimum length. One driver leaks 0.23 µA at fast_hot behind its switches.

Combiner
--------

Each branch's quarter-wave line is a T section solved as an exact lossless quarter-wave of 63.2 Ω at 800 MHz, including the spiral capacitance and the branch's own 16.45 pF DC block, which is absorbed into the output-side inductor. That gives 11.20 nH, 3.20 pF at the middle node (2.68 pF of cmim) and 14.72 nH.

The lagging drain has a 16.45 pF block and a 14.12 nH spiral to VSS, which tunes out the drain capacitance and adds the −10.8 mS compensation. The leading drain gets only about 0.8 pF of its 2.15 pF compensation from the device and the first spiral, so the rest is a 0.93 pF cmim in series with an 11.7 nH spiral to VSS. That network is capacitive at 800 MHz and resonates at 1.36 GHz, so it is inductive at the second and third harmonics. Both drain networks put the cmim at the drain and the spiral at VSS, so no spiral capacitance is switched at the drain beyond the first T inductor's.

The values above are the first cut's, for Zm = 40 Ω and a drain capacitance of 0.60 pF. Since the null study the combiner is written by ``python3 -m placo.combiner_design --zm 50 --cd 0.6825 --netlist``, which solves the same equations: Z0 = 70.7 Ω, 12.21 nH, 2.87 pF at the middle node (2.30 pF of cmim) and 16.16 nH for each line, a 15.29 nH spiral at the lagging drain, and 0.590 pF in series with 15.28 nH at the leading drain for Bc = 8.66 mS.

The inductor model has R = ωL/15 at 800 MHz in series with L and 20 fF/nH to substrate at each end. The capacitance comes from the metal area and outline of a TopMetal2 octagon that reaches Q = 15, over the kit's oxide stack. The source figures are written in ``circuits/lq15.sp``.

Sequencer
---------

The sequencer runs on the 200 MHz bench clock. A falling PD raises its clock request, ``clk_req``, which lets the clock through the first buffer of ``pd_ctl`` (a NAND with the request), and opens the kit's clock gate (``sg13g2_lgcp_1``) in front of the flip-flops. After a two-flop synchroniser rx_en rises in the third clock edge, drv_en two edges later and the clamp release two edges after that, together with the drivers' data enable. A rising PD sets the park flop at once, the clamps assert three edges later, and the next edge removes driver power and rx_en. On the falling edge after that, the awake flop drops the clock request, so the clock stops at the pin while it is low, and the kit's gate closes. The park flop is cleared only when the next wake-up starts, which is only possible from the sleep state, so a short PD pulse always runs the whole entry. The synchroniser is preset while PD is high, so every wake-up waits for PD to pass both of its stages.

MODE has a two-flop synchroniser of its own on the same gated clock, cleared by the power-on reset. The sequencer takes it in the edge where it leaves the sleep state, which is the edge that releases the receivers: in outphasing mode both parks fall and both receivers are released, and in single-branch mode branch 1's park stays set and its receiver enable stays low. Both are held in their own flops until the next entry sets the parks again, so MODE changing while awake does nothing until the next wake-up, and a MODE change within about one clock of PD falling may land in either wake-up but never splits one. Every branch output comes straight from a flop, which ``scripts/seq_spice.py`` checks in the gate netlist, so no decode can glitch a branch's PARK. The entry logic watches branch 2's park, which is released in both modes, so the entry and the clock request run exactly as before.

The power-on reset is an RC detector in ``pd_ctl`` (60 kΩ of rhigh into 150 fF) followed by two inverters. While it is low, the sequencer sits in the sleep state with the clamps asserted, the park flop set and the clock request following PD. On the first edge after it rises, every flip-flop but the synchroniser's first stage loads the value it was reset to, so the release needs no recovery timing and the flow's constraints treat PD and por_n as false paths.

The RTL (``rtl/wake_seq.sv``) instantiates the kit's clock gate, so every simulation of it reads the kit's Verilog cell models, Icarus 13 or later being needed for their timing-check nets. The whole-circuit benches run the RTL inside ngspice through d_cosim, with bridges that switch at half the rail. The ``pd`` bench instead runs the gate netlist that ``make seq`` synthesises with the stock OpenROAD flow's Yosys script (``flow/config.mk``, 63 cells with 16 flip-flops since MODE was added, against 51 cells with 12 flip-flops before), written as a SPICE subcircuit on the kit's standard-cell netlists by ``scripts/seq_spice.py`` with an estimated 1 fF per net and 0.5 fF per load.

Logic checks
~~~~~~~~~~~~

``benches/seq/seqbench.sv`` is a self-checking testbench around a cycle-based reference model of the sequence, written in terms of the sequence's steps rather than the RTL's states. It changes PD and por_n at seven offsets within the clock period and at random times, never closer than 0.25 ns to a rising edge, so the model always knows which edge sees a change first. It covers power-up, wake-up and entry at every offset, PD rising at each wake-up step and falling at each entry step, high pulses while running (5 to 30 ns), low pulses in sleep (5 to 45 ns) and 600 random PD changes with a fixed seed. Besides comparing the four outputs and the gated clock with the model at every edge, it checks that park rises in the same time step as PD, that rx_en, drv_en and the clamp release come in order with their gaps, that nothing else changes in the edge that releases the clamps, that the clamps assert exactly three edges after PD rises, that no wake-up starts before the entry has completed or earlier than the third edge after PD last fell, that outputs move only on edges, that the clock request matches the model at every falling edge, and that no output is unknown after reset. A check that is never evaluated, or a scenario bin never reached, counts as a failure. ``benches/seq/seqbench.sh`` runs it on the RTL and on the gate netlist and prints ``failures`` as the sum.

``benches/seq/seqreset.sv`` starts with every flip-flop unknown, in four cases: por_n low from time zero, and a supply-ramp case with every input unknown for three periods, each released with PD high and with PD low. It counts every output that is unknown from one period into reset to twelve periods after the release, on the RTL and on the gate netlist, and prints no count (so the bench fails) if the known outputs do not end in sleep or awake as PD asks.

Both run in a few seconds (``signoff sim signoff/placo.toml seqbench --corner typ``, 2026-12-21): no failures and no unknown outputs. Before the synchroniser preset the testbench counted 1484 failures on each netlist, all from wake-ups that started one or two edges early after a short low PD pulse in sleep (finding 28 of the design review).

Flow
~~~~

``flow/seqflow.sh`` runs the stock OpenROAD flow on the sequencer to a routed and extracted block in its own run folder, on two threads, and then times the routed block with OpenSTA in one run per Liberty corner, slow (1.08 V, 125 C) and fast (1.32 V, −40 C), each with only its own Liberty loaded, the flow's parasitics, propagated clocks and a derate of 0.95 early and 1.05 late. OpenSTA makes a clock-gating check on the kit's gate, which is included. The flow repairs at both corners (``CORNERS = slow fast``) with 0.1 ns of setup and hold margin. The platform's power grid stopped with PDN-0185 on a core 45 µm wide, so the core is 60 µm square, about a quarter full. The tracks are set on the cells' pin grid (0.48 µm by 0.42 µm) with a layer adjustment of 0.3, and filler cells without decap are placed before detailed routing.

The routed sequencer has 1.40 ns of setup slack and 0.087 ns of hold slack, the worst of the two corners, with no routing or antenna violation and the one kit clock gate in the final netlist (CI run of a156d5e, with MODE; 1.34 and 0.095 ns before MODE was added). The worst hold path is a park flop's own loop at the fast corner. The setup figure is the half-cycle path from the awake flop, which runs on the falling edge, to the clock gate's enable. The kit's slow Liberty stops at 1.08 V, so the timing at the 1.0 V end of the supply range rests on the cosimulation alone, as the datasheet states.

Sleep current with the gate netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the sequencer's gate netlist in place of d_cosim, the ``pd`` bench first read 12.4 µA at fast_hot, 8.04 µA of it from VDD against 2.53 µA before (``signoff sim signoff/placo.toml pd --corner fast_hot``, 2026-12-21). The sequencer alone, in a scratch deck at fast_hot with PD high, drew 3.28 µA with the clock running and 0.53 µA with it stopped, so the kit's clock gate, whose clock pin sees every edge even with its output held low, took about 2.7 µA. The buffer in ``pd_ctl`` that drives it added about 1.3 µA. The architecture's budget of 3 µA for the sequencer had counted the flip-flops' clock pins but not the gate's own.

The clock now stops at the pin. The sequencer drives ``clk_req``, which is high while PD is low or the awake flop is set, and the first clock buffer in ``pd_ctl`` is a NAND with it. The awake flop follows the state on the falling edge, so the request only falls while the clock is low and never shortens a pulse, and it rises with PD falling without a clock. The kit's gate stays in front of the flip-flops, so the enable they see still changes only while the clock is low. The ``pd`` bench now reads 5.83 µA at fast_hot (1.44 µA from VDD, 4.39 µA from VDDPA), and the two windows agree within 0.04 µA.

The gate netlist slows the ``pd`` bench, because its transistors (596 before MODE was added) outnumber those of the rest of the circuit. At the former step limit of 10 ps the run did not finish in signoff's 30 minutes. With a 50 ps limit it took about 16 minutes over 500 ns, and over the present 400 ns it took 8.5 minutes in CI (CI run of 5b0f84f) and 11.5 minutes with the sequencer grown for MODE (CI run of a156d5e). On the sequencer's scratch deck the 50 ps limit moved the average current by 0.4% (3.282 to 3.295 µA).

Wake-up after a long sleep
~~~~~~~~~~~~~~~~~~~~~~~~~~

After a long sleep each drain sits where its pair's two off currents balance, with the DC blocks charged to it, and each switched ground rail sits near the drain (1.19 V and 1.18 V at fast_hot, see the sleep current section). The ``wakesleep`` command bench finds that state at each corner from the operating point of a copy of ``core`` and ``pd_ctl`` held in sleep by its inputs (``benches/wakesleep/balance.sp``), and then wakes the whole circuit from it (``benches/wakesleep/wake.sp``), with the rails up from the start and the power-on reset node discharged, so that the sequencer is reset into sleep at the first step. It is two decks because d_cosim's Icarus process cannot be started again after ngspice's ``reset``, which a single deck would need to take the balance into its initial conditions. Three project rows hold the wake-up time to the 60 ns of ``wake_time`` and the drains at least 0.1 V inside 0.3 V beyond the rails during the wake-up, at every corner.

The drains sleep at 0.76 V at slow_cold and 1.19 V at fast_hot, the switched grounds at 0.88 V and 1.18 V. They hold there until the clamps release, apart from a dip to 1.01 V and a rise to 1.36 V at fast_hot when drv_en powers the chains, and the first low phase of each branch then discharges the DC blocks through the NMOS. The output is within 1 dB after 33.75 ns at slow_cold and 32.5 ns at fast_hot, as from the rail ramp, and the drains stay 0.13 V below VDD + 0.3 V and 0.19 V above −0.3 V or better (``signoff sim signoff/placo.toml wakesleep --corner slow_cold,fast_hot``, 2026-12-21). The wake bench's figure of VDDPA current before the first drain edge is not printed here, because the charged drains' first event is a discharge and not that edge. With the null study's design (CI run of 14bfee9) the drains sleep at 1.16 V at fast_hot and peak at 1.610 V while waking, 10 mV below VDD + 0.3 V, which is the margin that bounded the study (see the design failures). The drains now sleep lower, held by the keeper described in the section on the drains in a long sleep.

The 90-degree null
------------------

The systematic null, with no mismatch, is the figure that limits this first cut. On the extracted core it is 27.5 dB at typ and 18.9 dB at slow_cold, and the 40 mismatch samples at slow_cold lie between 15.8 and 22.0 dB with a median of 19.1 dB (CI run of commit 3af4ec7). In the CI run of 8101620 the samples lie between 17.2 and 25.2 dB with a median of 19.3 dB, and one of them reaches 25 dB. In the CI run of 5b0f84f, with the shorter ``null`` bench, they lie between 17.2 and 25.1 dB with a median of 19.3 dB, and again one reaches 25 dB. The systematic figures are unchanged. The samples moved, most likely because ``pd_ctl`` gained two transistors for the clock request and ngspice draws the mismatch per instance in netlist order, so every later device got another draw. The paragraphs below were written on the schematic. The ``null`` bench runs both receivers, ``core`` and the combiner with the sequencer outputs held, at 0 and then 90 degrees. With the current drivers it gives 27.9 dB at typ and 19.7 dB at slow_cold (``signoff sim signoff/placo.toml null --corner typ,slow_cold --samples 0``), against the 25 dB that 38 of 40 mismatch samples must reach. The row ``null_90deg`` is therefore open.

At 90 degrees the leading branch drives a capacitive load and the lagging branch an inductive one, each of 10.8 mS. Their currents tilt the drain plateaus in opposite directions through the switch resistance, and they also shift the drain edges, because the turning-on device must first overcome the load current. Both effects rotate the two drain fundamentals away from opposite phase, by 10.4 degrees at slow_cold. The architecture's floor of about −27.4 dB counts only the resistive part, with ideal edges.

Four attempts are recorded:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Null at slow_cold
     - Null at typ
   * - First drivers, dead time from weak turn-on stages (about 200 ps gate edges at slow_cold)
     - 15.6 dB
     - 25.0 dB
   * - Drivers reworked for strong turn-on edges (50 to 60 ps), dead time from stage-2 timing (the first cut)
     - 19.7 dB
     - 27.9 dB
   * - Output pair, drivers and switches 1.5 times wider (Ron 2.4 Ω at slow_cold), combiner retuned for Cd = 0.9 pF (not adopted)
     - 22.8 dB
     - 31.2 dB
   * - Null study of 15 candidates, each redrawn and extracted; adopted: drivers, pair and switches 1.15 times, combiner for Zm = 50 Ω, dead times set for 1 ps (CI run of 14bfee9)
     - 23.0 dB
     - 31.0 dB

The third attempt was run as a copy of the null deck outside sign-off (``build/work-scale``, not committed). It was not adopted, because it still misses the row and it costs about 50% more sleep leakage in the output stages, which puts ``pd_current`` near its 10 µA limit, and more switching loss at 60 degrees. With ideal gate drive (20 ps edges, no dead time) the null at slow_cold is 25.3 dB with the present pair and 29.6 dB with the pair doubled, so the output pair's resistance and the drain edge rate together set the floor at 1.0 V, slow and cold. A way out that keeps the sleep current is the next step for this row: a lower-resistance pair whose leakage is cut in sleep, or a correction of the angle-dependent edge shift.

The fourth attempt, the null study below, found the trade's end within every other row. In the CI run of 14bfee9 its adopted design reaches 25 dB in 5 of the 40 samples at slow_cold (19.6 to 31.7 dB, median 22.8 dB), with systematic nulls of 23.0 dB at slow_cold and 31.0 dB at typ. The row stays open as out of reach.

The null study
~~~~~~~~~~~~~~

The fourth attempt is a study of the trade on the extracted core, run outside CI by ``make null-study``. Each candidate in ``study/null_candidates.toml`` is a set of width factors for groups of devices and a Zm. ``scripts/null_study.py`` copies the project into ``build/null-study/NAME``, scales the devices, solves the combiner for the new Zm and drain capacitance with ``placo/combiner_design.py``, and sets the GP chain's two stage-2 widths on the extracted core so that each edge's shorter dead time over slow_cold and fast_hot is 1.0 ± 0.4 ps (every candidate but ``built``). It then redraws and extracts the core and runs ``null`` at slow_cold with 40 mismatch samples, ``outphase`` at typ, fast_hot and slow_hot, the model's block decks (``modelnull``) and ``branch`` at slow_cold and fast_hot, ``wakesleep`` at slow_cold and fast_hot, and for the finalists ``pd`` at fast_hot. The scaled files are taken from the first cut's commit (``base`` in the file), so the study starts from the same design after one of its candidates has been adopted. Stages 2 and 3 grow in finger count and stage 1, whose stacks are drawn by hand, in finger height. The last two stages and the pair grow in finger width, because wider rows put their far PMOS fingers beyond the kit's latch-up rule (LU.a, a well tie within 20 µm).

The columns are worked out as follows. R and k are the mean of both branches from the model's branch deck at slow_cold, and the expression is r = Bc·(R + ω·k·Vf) with Bc = sin60·cos60/Zm. σΔt is the spread over the 40 samples of the delay between the two drains' rising edges at 0 degrees, and the receivers' own share is the same figure at their outputs (``skew_ps`` and ``rx_skew_ps`` of the ``null`` bench). A sample fails when the systematic residual plus ω·Δt/2 leaves the 25 dB circle, so the failure per sample is Q((0.0562 − r)/σ) + Q((0.0562 + r)/σ) with σ = ω·σΔt/2 and r from the transistors' systematic null, and P(38 of 40) follows from the binomial law. The overlap charge is the model's, from the supply energy at zero load current at fast_hot. The sleep current is the ``wakesleep`` balance of ``core`` and ``pd_ctl`` for every candidate and the ``pd`` bench for the finalists.

The candidates were run on 2026-12-21 by ``make null-study`` with ``ONLY`` set to a few of them at a time, two or three candidates at once on 8 cores, and the table was then written from their stored figures. A candidate takes about half an hour of CPU, most of it in the 41 ``null`` runs, so the whole file takes about two hours on 8 cores.

.. null-study table, written by scripts/null_study.py

Written on 2026-12-21 by ``scripts/null_study.py study/null_candidates.toml --table-only``, from the figures that ``make null-study`` stored, each candidate on its own extracted core.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Zm (Ω)
     - R (Ω)
     - k (ps/mA)
     - Null, expression / model / transistors (dB)
     - 40 samples (dB)
     - σΔt, drains / receivers (ps)
     - Fail per sample
     - P(38 of 40)
     - Ptot typ (mW)
     - Sleep, balance / pd (µA)
     - DE 0° / 60° fast_hot (%)
     - Pout slow_hot (dBm)
     - Back-off 60° (dB)
     - Dead time slow_cold / fast_hot (ps)
     - Stage-2 pull-up / pull-down (µm)
     - Qovl fast_hot (fC)
     - Wake (ns)
     - Drains within 0.3 V of the rails after sleep (V)
     - Failed runs
   * - built
     - 40
     - 4.20
     - 1.94
     - 19.0 / 20.5 / 18.9
     - 17.2 to 25.1, median 19.2, 1 pass
     - 8.7 / 2.3
     - 0.995
     - 1.2e-86
     - 28.3
     - 2.39 / not run
     - 64.1 / 38.2
     - 8.50
     - 5.15 to 5.68
     - 8.5 / 2.4
     - not tuned
     - 327
     - 33.8
     - +0.132
     - none
   * - built-dead
     - 40
     - 4.20
     - 1.85
     - 19.2 / 20.7 / 19.4
     - 17.2 to 24.8, median 19.6, 0 pass
     - 10.8 / 2.3
     - 0.969
     - 6.1e-55
     - 28.3
     - 2.39 / not run
     - 63.7 / 37.7
     - 8.51
     - 5.17 to 5.68
     - 1.2 / 1.2
     - 2.46 / 2.46
     - 347
     - 33.8
     - +0.131
     - none
   * - early
     - 40
     - 4.34
     - 2.06
     - 18.5 / 20.1 / 18.8
     - 16.9 to 20.8, median 18.8, 0 pass
     - 7.9 / 3.1
     - 0.998
     - 6.3e-104
     - 30.8
     - 2.39 / not run
     - 63.4 / 37.3
     - 8.44
     - 5.10 to 5.68
     - 5.8 / 0.7
     - 12.5 / 9.66
     - 367
     - 33.8
     - -0.198
     - none
   * - all1.15-z45
     - 45
     - 3.60
     - 1.47
     - 21.9 / 23.4 / 22.1
     - 19.0 to 29.5, median 22.0, 2 pass
     - 10.0 / 2.4
     - 0.812
     - 1.3e-25
     - 29.2
     - 2.74 / not run
     - 61.5 / 33.7
     - 8.36
     - 5.40 to 5.76
     - 0.9 / 0.9
     - 3.08 / 3.07
     - 408
     - 33.8
     - +0.001
     - none
   * - all1.15-z50
     - 50
     - 3.60
     - 1.48
     - 22.8 / 24.3 / 23.0
     - 19.6 to 31.7, median 22.8, 5 pass
     - 10.1 / 2.4
     - 0.721
     - 3.7e-19
     - 28.2
     - 2.74 / 6.42
     - 60.2 / 31.9
     - 8.03
     - 5.48 to 5.78
     - 0.9 / 0.9
     - 3.08 / 3.07
     - 411
     - 33.8
     - +0.010
     - none
   * - all1.25-z40
     - 40
     - 3.28
     - 1.31
     - 21.8 / 23.1 / 21.9
     - 18.5 to 26.8, median 22.4, 5 pass
     - 10.7 / 2.5
     - 0.815
     - 7.7e-26
     - 31.9
     - 3.00 / 6.84
     - 62.1 / 34.8
     - 8.79
     - 5.38 to 5.74
     - 0.7 / 0.9
     - 3.33 / 3.33
     - 441
     - 33.8
     - -0.042
     - none
   * - all1.25-z45
     - 45
     - 3.28
     - 1.32
     - 22.8 / 24.2 / 22.9
     - 19.2 to 28.9, median 23.4, 10 pass
     - 10.9 / 2.5
     - 0.717
     - 6.1e-19
     - 30.6
     - 3.00 / 6.84
     - 60.8 / 32.7
     - 8.44
     - 5.46 to 5.77
     - 0.7 / 0.9
     - 3.33 / 3.33
     - 441
     - 33.8
     - -0.034
     - none
   * - all1.25-z47.5
     - 48
     - 3.28
     - 1.32
     - 23.3 / 24.7 / 23.3
     - 19.5 to 30.0, median 23.9, 11 pass
     - 11.0 / 2.5
     - 0.67
     - 1.8e-16
     - 30.0
     - 3.00 / not run
     - 60.1 / 31.8
     - 8.27
     - 5.50 to 5.79
     - 0.7 / 0.9
     - 3.33 / 3.33
     - 441
     - 33.8
     - -0.031
     - none
   * - all1.25-z50
     - 50
     - 3.28
     - 1.32
     - 23.7 / 25.2 / 23.7
     - 19.8 to 31.1, median 24.3, 12 pass
     - 11.0 / 2.5
     - 0.625
     - 2e-14
     - 29.5
     - 3.00 / not run
     - 59.5 / 30.9
     - 8.11
     - 5.53 to 5.80
     - 0.7 / 0.9
     - 3.33 / 3.33
     - 443
     - 33.8
     - -0.027
     - none
   * - all1.5-z45
     - 45
     - 2.68
     - 1.05
     - 24.7 / 25.9 / 24.4
     - 21.2 to 35.4, median 24.5, 17 pass
     - 9.8 / 2.6
     - 0.562
     - 6e-12
     - 34.0
     - 3.69 / not run
     - 59.1 / 30.5
     - 8.59
     - 5.57 to 5.81
     - 0.9 / 0.9
     - 3.94 / 3.92
     - 528
     - 33.8
     - -0.066
     - none
   * - all1.5-z50
     - 50
     - 2.68
     - 1.06
     - 25.6 / 26.9 / 25.3
     - 21.7 to 39.1, median 25.4, 23 pass
     - 9.9 / 2.6
     - 0.469
     - 6.5e-09
     - 32.9
     - 3.69 / not run
     - 57.7 / 28.7
     - 8.24
     - 5.62 to 5.83
     - 0.9 / 0.9
     - 3.94 / 3.92
     - 528
     - 33.8
     - -0.060
     - none
   * - all1.25-sw4-z45
     - 45
     - 2.91
     - 1.01
     - 24.5 / 25.6 / 24.0
     - 20.2 to 31.4, median 24.0, 10 pass
     - 9.2 / 2.5
     - 0.615
     - 5.4e-14
     - 31.1
     - 3.92 / 8.12
     - 60.5 / 32.3
     - 8.54
     - 5.53 to 5.79
     - 2.8 / 0.8
     - 3.54 / 3.47
     - 452
     - 33.8
     - -0.076
     - none
   * - all1.25-sw6-z45
     - 45
     - 2.87
     - 0.99
     - 24.7 / 25.7 / 24.0
     - 19.3 to 29.0, median 23.4, 8 pass
     - 7.6 / 2.4
     - 0.645
     - 2.6e-15
     - 31.1
     - 4.46 / not run
     - 60.5 / 32.3
     - 8.55
     - 5.54 to 5.79
     - 2.6 / 0.8
     - 3.55 / 3.5
     - 448
     - 33.8
     - -0.103
     - none
   * - early-all1.5-sw4-z45
     - 45
     - 2.42
     - 0.91
     - 25.8 / 26.8 / 24.8
     - 21.3 to 27.9, median 24.7, 17 pass
     - 7.0 / 2.9
     - 0.525
     - 1.1e-10
     - 36.8
     - 4.55 / not run
     - 58.6 / 29.9
     - 8.62
     - 5.60 to 5.82
     - 5.9 / 1.0
     - 12.7 / 10.4
     - 524
     - 33.8
     - -0.229
     - none
   * - all2-sw4-z50
     - 50
     - 1.79
     - 0.65
     - 29.5 / 30.7 / 28.3
     - 22.1 to 44.1, median 28.4, 34 pass
     - 8.8 / 2.8
     - 0.21
     - 0.0054
     - 40.1
     - 5.77 / not run
     - 53.2 / 24.4
     - 8.44
     - 5.75 to 5.88
     - 1.0 / 0.7
     - 5.36 / 5
     - 729
     - 33.8
     - -0.046
     - none

.. end of the null-study table

Each lever did the following.

* Dead time alone (``built-dead``). Shortening the slow_cold dead times from 8.5 to 1.2 ps lowers k from 1.94 to 1.85 ps/mA and gains 0.5 dB. It also widens σΔt from 8.7 to 10.8 ps, because with the two gate edges close together each drain edge depends on both chains' mismatch.
* Gate area in driver stages 1 to 3 (``early``, 5.2 times). σΔt falls only from 8.7 to 7.9 ps, against the 3.5 ps that a 1/√area law predicts, and the null drops 0.1 dB, because the wider early stages draw more current through the driver switches and lower the output gates' levels (R 4.20 to 4.34 Ω). The kit's mismatch model explains the skew. Besides its threshold and mobility terms, which shrink with area, it varies each device's length by 2 nm and its width by 4 nm with no area scaling (``sg13g2_moslv_mismatch.lib``), and 2 nm is 1.5% of the minimum length. A scratch rerun of the ``branch`` bench's 40 slow_cold samples from the CI run of 5b0f84f, with the kit's threshold and mobility terms set to zero, still spread the two branches' delay difference by 5.6 ps, against 7.0 ps with every term (edited copies of the sample decks in ``/tmp``, not committed). No width brings the drivers' skew to 4 ps. The receivers' share is 2.3 to 3.1 ps in every candidate.
* The whole branch wider with Zm (``all1.25`` at 40 to 50 Ω, ``all1.5`` at 45 and 50 Ω, ``all2`` at 50 Ω). This is the lever that works, about 2.5 dB for 1.25 times and 4 dB for 1.5 times against the built design with the same dead time, with Zm adding about 0.9 dB for each 5 Ω. Its end is the drain efficiency at 60 degrees at fast_hot, which loses about 2 points for each 5 Ω and 2 to 4 points for each quarter of width. The 31.5% bound of the study allows 1.15 times up to Zm 50 Ω (31.9%), 1.25 times up to Zm 47.5 Ω (31.8%), and no 1.5-times candidate (30.5% at 45 Ω). The drains' margin when waking from a long sleep ends it sooner. It is 0.13 V as built, 1 and 10 mV at 1.15 times (Zm 45 and 50 Ω), and below zero for every 1.25-times and 1.5-times candidate.
* Driver switches four times wider (``all1.25-sw4-z45``). The output gates reach nearer their rails at slow_cold, so R falls from 3.28 to 2.91 Ω and k from 1.32 to 1.01 ps/mA, for 1.2 dB. The switches' off current adds 0.9 µA to the sleep balance, and the drains' overshoot when waking from a long sleep grows by 0.04 V. Six times gains nothing further and adds another 0.5 µA.
* Everything together (``early-all1.5-sw4-z45``) reaches 24.8 dB with the smallest σΔt of the study, 7.0 ps, but 29.9% at 60 degrees and 36.8 mW.
* Less drain wiring capacitance was not tried. It would only buy back efficiency at 60 degrees, and no candidate redrew the pair's straps.

The trade ends here. With the best σΔt of the study (7.0 ps) a sample fails with at most 2.1% probability only if the systematic null is 33.8 dB or deeper, and with the adopted design's 10.1 ps it must be 47 dB. The deepest systematic null found is 28.3 dB, by the pair, the drivers and the switches two to four times wider at Zm 50 Ω. 34 of its 40 samples reach 25 dB, but it gives 24.4% at 60 degrees at fast_hot, below the specification's 30%, and 40.1 mW at typ. Within the study's bounds the deepest null is 23.0 dB, with a failure per sample of about 70%. So 38 of 40 is out of reach with this architecture. It would need a systematic null near 34 dB with drivers whose skew is not set by the length mismatch of minimum-length devices, and no candidate came within 5 dB of that at an acceptable efficiency.

The study holds each candidate to these bounds at their worst corner: Pout at 0 degrees at least 7 dBm, drain efficiency at least 45% at 0 degrees and 31.5% at 60 degrees, total supply power at typ at most 46 mW, sleep current at most 9 µA, wake-up at most 50 ns and back-off at 60 degrees within 5.2 to 6.8 dB, and every row that the design as built meets. The first adopted candidate, ``all1.25-sw4-z45``, met those the study printed then, but failed ``wake_after_sleep_high`` in its CI run (see the design failures), and with that margin in the table every 1.25-times and 1.5-times candidate is out. The adopted design is ``all1.15-z50``: every driver stage, the pair and the driver switches 1.15 times the first cut's, Zm = 50 Ω with the combiner solved for it and the wider pair's drain, and the stage-2 widths set for 1 ps. It keeps every bound, the drains' margin after sleep by 10 mV, and has the lowest failure per sample of the candidates that do (``all1.15-z45`` is the other one). P(38 of 40) is below 1e-18 for both, so they are ranked by the failure per sample. The design as built does not keep the study's back-off bound, with 5.15 dB at slow_hot. The adopted design's figures in sign-off are in the README.

The drawn core
--------------

``core`` is the one drawn cell so far. It holds both branches' drivers and output pairs with the four gate clamps, and everything else stays schematic at the level of ``placo``: the receivers, ``pd_ctl`` with the driver power switches and their decoupling, and the combiner. Each pair has its own supply and ground ports (VDDPA1, VSSPA1 and so on), joined to VDDPA and VSS at the top level through 20 mΩ of estimated strap, so a bench can read each pair's channel currents at the ports. The NMOS bodies stay on VSS with the substrate. In the first schematic the GP chains' NMOS had their bodies on the switched footer rail, which a p-substrate cannot do. LVS found it, and those bodies are on VSS now.

``layout/core.py`` draws the cell with gdstk. The kit's MOS, tap and rsil PCells are made one at a time by ``layout/pcells.py`` in the kit's KLayout Python and placed as they are, and the script adds the gate contacts, the straps and every wire. The device sizes are read from ``circuits/drv.sp``, ``circuits/pa_stage.sp`` and ``circuits/core.sp``, so a resize of the pair or the drivers redraws the layout with no change to the script. ``make layout`` builds ``build/layout/core.gds`` and the netlist that the benches simulate, and ``make plots`` redraws the picture below.

.. image:: core_layout.png
   :width: 600

Floorplan
   Branch 1 lies left of the centre line and branch 2 is its mirror image, renamed. Each output pair sits at its outer edge, PMOS rows above the middle and NMOS rows below. Each branch's GP and GN chains, stages 1 to 4, are columns beside the pair, the GP chain growing up from the middle and the GN chain down, with their inputs (IN, EN, PARK) on metal-4 tracks along the middle. The last stages of both branches sit on the centre line, above the GP chains and below the GN chains. Each is split into halves in four rows in the order A B B A (A the leading branch), every row placing its NMOS and PMOS half at the same x, so a gradient in x or y shifts both branches' last stages alike. Branch 1 connects to these rows on their left and branch 2 on their right.

Where the mirror symmetry breaks
   The A B B A rows are shared, so the strap that brings VSSP2 to the GP chains' last-stage rows runs across the centre line, and so does the one for VDDN1 below. The two branches' input and output collectors of these rows are mirror images. In the extracted netlist the two branches' nets differ by at most 4.5 fF (GN, 122 against 126 fF), from the collectors of those shared rows, and the two branches' dead times by under 1 ps at typical (``branch`` bench).

Output pair and its straps
   Each pair is four PMOS rows of 42 or 43 fingers and two NMOS rows of 44, with 4 µm fingers at 0.51 µm pitch and shared drains. In every row, source and drain stripes join on metal-2 bands, and metal-3 straps run across all rows at 1.2 µm pitch: drain straps of 0.8 µm and source straps of 0.6 µm. The drain straps meet a metal-4 plate between the PMOS and NMOS rows (port D1), and the source straps meet metal-4 plates above and below (VDDPA1, VSSPA1). At typical the PMOS delivers about 6.5 mA on average per branch (``ppa0_mw`` of ``outphase``), about 20 mA peak, so each drain strap carries about 1 mA rms, 1.2 mA/µm. The kit's current-density limits are in its process specification, which was not read here, so electromigration is not checked. Well taps run in strips above and below the PMOS rows, substrate taps in a strip below the NMOS rows, and the gate clamps sit beside those strips.

Drivers
   Every chain stage is one row, NMOS left and PMOS right of the column's centre, gates joined on metal 2 below the active and drains on metal 2 in its upper half. Metal-3 jumpers join each stage's drains to the next stage's gates, and the source bands run to metal-3 rails at the column's edges, with taps under the rails. The enable gates of stage 1 are single devices joined by metal-4 tracks. The GN chain's 127 Ω rsil stands upright beside its second stage.

Checks
   ``signoff run signoff/core.toml`` runs the kit's KLayout DRC, LVS against ``circuits/core.sp`` and the extraction. Its one row, ``branch_ron``, holds the leading pair's on-resistance at 10 mA with its own driver's gate levels at or under 5.5 Ω (the architecture's limit) at typ, slow_cold and fast_hot, from the ``branch`` bench on the extracted core. The planted layout fault (``tests/faults/strap_vias_short.patch``) stops the strap vias one row short, which leaves the top PMOS row's drains and sources unconnected, and LVS must fail on it.

Extraction and simulation time
   Magic extracts every gate finger as its own transistor, 1194 in all besides the two rsil resistors, with 366 coupling capacitors. One ``outphase`` run at typ on that flat netlist had not finished after 30 minutes of wall time (25.5 CPU-minutes, with the machine shared; ``signoff sim`` with the core's ``layout`` key set, 2026-12-20), against about 3.5 CPU-minutes on the schematic. ``layout/merge.py`` merges the fingers of each device back into one instance with the summed width and ``ng`` set, keeping every capacitor, which leaves 80 transistors. The netlist has no wiring resistance, so parallel fingers on the same nets are exactly one device. The merged netlist is what both configurations simulate (their ``extracted`` key), and signoff checks that it matches the schematic and holds Magic's capacitance. ``outphase`` at typ on it takes 7.1 CPU-minutes.

What the extraction adds
   The wiring adds 0.26 pF to each drain (``cd1_pf`` of the ``branch`` bench, 0.80 pF against 0.53 pF on the schematic), mostly between the drain and source stripes and straps of the pair itself, and 180 fF to GP, 122 fF to GN, 89 fF to the GP chain's stage-4 output and 70 fF to the GN chain's. The schematic's estimates were 55 fF on each drain and 40 fF on each gate. The combiner was tuned for 0.60 pF of drain capacitance and was not retuned, and the rows still hold (table below).

.. list-table:: Schematic against extracted core, ``outphase`` bench with the combiner (``signoff sim`` at each corner, 2026-12-20)
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - Pout at 0 degrees (dBm), schematic / extracted
     - 10.25 / 10.25
     - 8.64 / 8.59
     - 8.55 / 8.50
     - 10.68 / 10.67
   * - Drain efficiency at 0 degrees (%)
     - 67.4 / 66.0
     - 65.8 / 64.6
     - 64.8 / 63.6
     - 65.8 / 64.1
   * - Drain efficiency at 60 degrees (%)
     - 44.8 / 42.6
     - 49.3 / 47.1
     - 48.8 / 46.7
     - 40.5 / 38.2
   * - Back-off at 60 degrees (dB)
     - 5.60 / 5.60
     - 5.23 / 5.21
     - 5.17 / 5.15
     - 5.68 / 5.68
   * - Driver power, both branches (mW), extracted
     - 12.3
     - 7.9
     - 7.7
     - 16.1
   * - Dead time, drain rising / falling, branch 1 (ps), extracted
     - 9.6 / 6.9
     - 12.3 / 15.0
     - 14.2 / 22.5
     - 5.3 / 2.3

The schematic figures are from the first cut's full sign-off run (commit 2e911de, with estimated wire loads), and the extracted ones from ``signoff sim`` of the ``outphase`` bench with the core's ``layout`` and ``extracted`` keys set and the stage-2 sizes below. On the schematic the drivers took 10.9 mW at typ after the restructure.

Dead time on the extracted core
   The first extracted run gave −12.0 ps and +14.8 ps of dead time at typ (``branch`` bench), against +10.8 ps and +0.6 ps on the schematic, because the wiring slows the GN chain about 18 ps more than the GP chain. The GP chain's second stage was narrowed to move its two edges back (pull-up 2.95 to 2.4 µm, pull-down 3.0 to 2.5 µm), which gives 9.7 / 7.0 ps at typ, 10.4 / 13.9 ps at slow_cold and 5.6 / 2.4 ps at fast_hot on the ``branch`` bench.

Crossings
---------

Each block's shortest bench was run once at three crossings of the specification's ranges, with the configuration ``crossings/placo-crossings.toml`` (outside ``signoff/``, so CI does not run it). It includes ``signoff/placo.toml``, so the benches, the netlists (the extracted core) and the rows are those of sign-off, and adds three corners: slow_cold_bcs (ss, 1.0 V, −20 C, rsil and cmim at bcs), fast_hot_1v0 (ff, 1.0 V, 85 C, bcs) and fast_hot_wcs (ff, 1.32 V, 85 C, wcs). The run is ``make crossings`` (2026-12-21, figures in ``build/crossings/figures.txt``). Every row holds at every crossing. The thinnest margin is the back-off at slow_cold_bcs, 0.22 dB above its floor. The ``wake``, ``null``, ``pdentry`` and ``pdpulse`` benches were not run at the crossings.

.. list-table:: Crossings (``make crossings``, 2026-12-21), extracted core
   :header-rows: 1

   * - Row or figure
     - slow_cold_bcs
     - fast_hot_1v0
     - fast_hot_wcs
   * - pout_0deg (at least 6 dBm)
     - 7.81
     - 8.07
     - 11.6
   * - drain_eff_0deg (at least 40%)
     - 65.2
     - 64.0
     - 65.6
   * - drain_eff_60deg (at least 30%)
     - 47.8
     - 40.8
     - 41.4
   * - supply_power_0deg (at most 50 mW)
     - 17.2
     - 18.7
     - 38.1
   * - function, back-off at 60 degrees (5 to 7 dB)
     - 5.22
     - 5.50
     - 5.67
   * - pd_current (at most 10 µA)
     - 1.16
     - 5.37
     - 6.99
   * - rx_stability (at least 45 degrees)
     - 71.6
     - 65.7
     - 73.6
   * - rx_startup (at most 30 ns)
     - 3.15
     - 2.44
     - 2.42
   * - rx_in_sleep_high / rx_in_sleep_low (at least 0 V)
     - 0.201 / 0.132
     - 0.197 / 0.149
     - 0.213 / 0.155
   * - Dead time rising / falling, branch 1 and branch 2 (ps), ``branch``
     - 5.09 / 2.89, 3.19 / 5.16
     - 7.29 / −1.50, 6.54 / −0.43
     - 5.67 / 7.30, 5.29 / 7.78
   * - GN high / GP low, branch 1 (V)
     - 0.933 / 0.059
     - 0.937 / 0.064
     - 1.254 / 0.064

At fast_hot_1v0 the falling-edge dead time is slightly negative with no mismatch (−1.5 and −0.4 ps in the ``branch`` bench, −1.3 and −0.3 ps in ``outphase``). That edge's lead comes partly from the rsil in the GN chain's second stage, whose RC does not stretch at 1.0 V as the gate delays do. No row binds the dead time and the efficiency rows hold there with 10.8 points to spare, so the case is recorded here and the fix belongs with the dead-time spread below.

Receiver input in sleep
-----------------------

With PD high the receiver's footer is off and a small PMOS holds B at VDD, so OUT parks low. In the first cut A was tied to B through the 8 kΩ bias resistor, and phases that kept running in sleep coupled through the 400 fF Cc on top of it, up to 1.97 V at fast_hot on the gate of thin-oxide devices. Now the bias resistor reaches B through a small switch (NMOS 1 µm, PMOS 2 µm) that opens in sleep, and a minimum transmission gate across Cc closes, so A follows IN through a resistance in parallel with Cc and cannot overshoot it. The switches draw no static current. A 2 µm / 4 µm feedback switch cost 8 degrees of phase margin at slow_cold and 5 ps of delay, so the small one stays, at the price of a slow bias loop (unity gain at 15 MHz at slow_cold).

.. list-table:: Receiver before and after the mend (``signoff sim signoff/placo.toml rxstart rxloop --corner C``, 2026-12-20)
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Delay (ps)
     - Highest A in sleep (V)
     - Margins to the rails in sleep, high / low (V)
   * - typ
     - 66.9 → 63.8
     - 48.5 → 42.2
     - 1.787 → 1.082
     - 0.218 / 0.144
   * - slow_cold
     - 79.4 → 72.2
     - 89.7 → 75.1
     - 1.459 → 0.919
     - 0.181 / 0.127
   * - slow_hot
     - 68.9 → 67.8
     - 90.1 → 75.4
     - 1.471 → 0.923
     - 0.177 / 0.127
   * - fast_hot
     - 73.3 → 70.3
     - 35.8 → 31.7
     - 1.972 → 1.187
     - 0.233 / 0.161

The project rows ``rx_in_sleep_high`` and ``rx_in_sleep_low`` hold A within 0.1 V of the rails in ``rxstart`` at every corner, and ``rx_in_pd_high`` and ``rx_in_pd_low`` do the same for both receivers in the ``pd`` bench at fast_hot. Over 32 mismatch samples at slow_cold the margins stayed at 0.174 V and 0.122 V or more. The mend added 10 nA to the sleep current at fast_hot (6.988 to 6.998 µA on the schematic).

Sleep current
-------------

The ``pd`` bench runs to 400 ns and averages the supply current over 300 to 350 ns and over 350 to 400 ns. ``idd_ua`` is the larger of the two, which is the earlier window, because the current still falls: 6.94 µA on the extracted core in the CI run of 3af4ec7, with the sequencer in d_cosim. With the gate netlist and the clock stopped at the pin the two windows agree within 0.04 µA (see the sequencer section). The slow nodes are the drains. D1 carries about 20 pF and D2 about 33 pF through the combiner, with no DC path but the off output pair, and each settles at 1.19 V, where the pair's two off currents are equal (0.86 µA a stage), with time constants of about 12 and 20 µs. The switched ground VSSP drifts the same way, towards 1.18 V.

``make pd-settle`` (outside CI, about 55 CPU-minutes a run, schematic) runs ``benches/long/pd_settle.sp`` twice at fast_hot: once from the rail ramp as the ``pd`` bench does, and once with D1, D2 and the switched rails precharged to the voltages where their leakage balances. Those voltages come from the operating point of a lone branch in its sleep state, which the deck holds beside the amplifier. Precharged, the total stays at 4.22 µA from 0.4 to 3 µs, moving by less than 0.1 nA/µs, while the run from the ramp falls from 7.00 to 6.37 µA over the same time (2026-12-21). The settled sleep current at fast_hot is therefore 4.22 µA, and today's row figure is on the safe side. That run had the sequencer in d_cosim, before its clock was stopped at the pin. The deck now runs the gate netlist with a 50 ps step limit, as the ``pd`` bench does, and has not been run again.

.. list-table:: Sleep current at fast_hot over time (``make pd-settle``, 2026-12-21, schematic)
   :header-rows: 1

   * - End of 100 ns window
     - 0.4 µs
     - 1.0 µs
     - 1.5 µs
     - 2.0 µs
     - 3.0 µs
   * - From the ramp, total (µA)
     - 7.000
     - 6.828
     - 6.700
     - 6.584
     - 6.369
   * - From the ramp, D1 / D2 (V)
     - 0.065 / 0.039
     - 0.125 / 0.076
     - 0.172 / 0.105
     - 0.216 / 0.134
     - 0.297 / 0.187
   * - Precharged, total (µA)
     - 4.223
     - 4.223
     - 4.222
     - 4.220
     - 4.220

The drains now sleep lower, because the keeper described in the next section sinks part of the pairs' PMOS off current. At fast_hot each pair then carries about 1.7 µA of VDDPA current at its balance instead of 1.1 µA, so the settled sleep current is about 1.2 µA higher than the 4.22 µA above, about 5.7 µA with the larger sequencer. That is an estimate from the balance deck's supply current (``signoff sim signoff/placo.toml wakesleep --corner fast_hot``, commit 81955f8, 2026-12-22), because ``make pd-settle`` has not been run again. Its lone-branch fixture now has the keeper and the present switch sizes. The ``pd`` bench reads 6.73 µA at fast_hot in the CI run of a156d5e (1.75 µA from VDD, 4.98 µA from VDDPA), against 6.42 µA in the CI run of 14bfee9. The VDD part grew by the keeper's reference and the sequencer's four new flip-flops, and the VDDPA part hardly moved, since the drains are still near ground 300 to 400 ns after the ramp and the keeper does nothing there.

Drains in a long sleep
----------------------

In sleep both devices of each pair are off and the drain floats, with tens of picofarads of DC block behind it. The PMOS is almost twice the NMOS and leaks more at every corner, so a long sleep leaves the drains and their blocks near the supply: 0.80 V at typ, 0.74 V at slow_cold, 0.80 V at slow_hot and 1.16 V at fast_hot (balance deck on the extracted core of 2d97e59). Running, a drain averages VDD/2, so the first edges after the clamps release pull each block down by up to 0.5 V through the drain network's inductors, and at fast_hot the drains rang to 1.610 V, 9.7 mV under VDD + 0.3 V (CI run of 14bfee9). A scratch run of the ``wakesleep`` deck at fast_hot with the drains and blocks started at chosen voltages (copy of 2d97e59, not committed) shows that the start is all that matters:

.. list-table:: Drains' margins waking at fast_hot from a chosen sleep voltage (outphasing mode, extracted core)
   :header-rows: 1

   * - Drains and blocks at
     - 0.02 V
     - 0.30 V
     - 0.45 V
     - 0.65 V
     - 1.16 V (balance, CI run of 14bfee9)
   * - VDD + 0.3 V less the highest drain (V)
     - 0.252
     - 0.252
     - 0.252
     - 0.247
     - 0.0097
   * - Lowest drain plus 0.3 V (V)
     - 0.225
     - 0.255
     - 0.256
     - 0.256
     - 0.256

So the drains should sleep anywhere from ground to about VDD/2. A resistive divider cannot hold them there within the sleep budget, because one stiff enough (at most about 135 kΩ) feeds about 10 µA into the drains. A fixed current sink cannot either, because the pairs leak a hundred times less at the slow corners than at fast_hot (at VDD/2, 16 nA through the PMOS and 10 nA through the NMOS at typ, against 1.68 and 0.69 µA at fast_hot), so a sink sized for fast_hot drags the drains to ground elsewhere, and one sized for typ does nothing at fast_hot.

The keeper in ``pd_ctl`` therefore takes its current from the same leakage. A PMOS of 18.4 µm in the pair's 4.6 µm fingers, held off with its gate at VDD, feeds a diode-connected NMOS, and a 7 µm sink at each drain mirrors it. The mirror devices are 0.5 µm long, so the sink's higher drain voltage changes its current little. EN grounds the mirror's gate once the clamps release, so the keeper only acts while the pairs are clamped, and while running the sinks are off devices with a few femtofarads on each drain. The wiring to the drains is estimated at 15 fF each in ``placo``. The hand estimate, a third of the replica's current scaled to the pair's 782 µm of PMOS, gave 14 µm sinks, which held the drains at 0.04 to 0.28 V: the sink took about twice the hand estimate's current. The width was then set from the balance deck:

.. list-table:: Drains after a long sleep against the sink width (balance deck, extracted core)
   :header-rows: 1

   * - Sink
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - none (CI run of 14bfee9 and the 2d97e59 balance)
     - 0.80 V
     - 0.74 V
     - 0.80 V
     - 1.16 V
   * - 14 µm
     - 0.11 V
     - 0.04 V
     - 0.07 V
     - 0.28 V
   * - 10 µm
     - 0.26 V
     - 0.16 V
     - 0.21 V
     - 0.47 V
   * - 7 µm, as built
     - 0.41 V
     - 0.31 V
     - 0.36 V
     - 0.65 V

The 14 and 10 µm rows come from a scratch copy of the balance deck (not committed), and the 7 µm row from the ``wakesleep`` bench at commit 81955f8 (2026-12-22), where the outphasing mode's drains then stay at least 0.23 V under VDD + 0.3 V and 0.19 V above −0.3 V at every corner while waking from a long sleep, and the single-branch mode's by 0.24 V on both sides. The rows ``wake_after_sleep_high`` and ``wake_after_sleep_low`` now ask for 0.1 V of that margin at every corner, and the single-branch mode has the same two rows.

Single-branch mode
------------------

Most of a health patch's traffic is constant-envelope at a few dBm. The outphasing mode reaches that by angle, but at 60 degrees it still drives both branches: 2.40 mW out for 20.6 mW in all at typ (CI run of 14bfee9), because neither the drivers' power nor the switching loss falls with the angle. The single-branch mode parks one branch with its drain held at VSS, the state that PARK already makes for the sleep entry. A quarter-wave line shorted at its drain end is an open at OUT, so the other branch drives the 50 Ω load alone through its own line, which turns it into Z0²/RL = 100 Ω at that drain beside its compensation. Ideally that is (2·VDD/π)²/(2·100 Ω) = 2.9 mW at 1.2 V, 6 dB under the two branches in phase.

MODE is a CMOS input on VDD, buffered in ``pd_ctl`` like PD, and the sequencer takes it when a wake-up starts (see the sequencer section). The wake-up runs the same steps in both modes, except that the parked branch's receiver stays off and its PARK stays high after the clamps release. The parked branch's driver chains stay powered, because PARK needs them to hold the NMOS gate high. With their input held they draw only leakage. The sleep entry is unchanged: both branches park, then clamp. ``pd_ctl`` now has a PARK and an RXEN buffer for each branch, each with its last stage half the size of the shared buffer's, because it drives half the load, and ``core`` has a PARK input for each branch (the layout splits the PARK track on the centre line and moves nothing else).

Which branch runs
~~~~~~~~~~~~~~~~~

The plan expected branch 1 to run, because branch 2's drain inductor and line would otherwise stay in the running path at fast_hot. The ``single`` bench was run both ways on the extracted core. Branch 2 running is the committed design (commit 81955f8, 2026-12-22). Branch 1 running used a copy of that commit with the sequencer's branch outputs swapped at the top level (not committed).

.. list-table:: Single-branch mode with each branch running (``single`` bench, extracted core, commit 81955f8)
   :header-rows: 1

   * - Running
     - Corner
     - Output (dBm)
     - Drain efficiency (%)
     - Supply power (mW)
     - Lowest drain (V)
   * - branch 1
     - fast_hot
     - 3.96
     - 44.9
     - 14.73
     - −0.05
   * - branch 2
     - fast_hot
     - 3.94
     - 43.6
     - 14.85
     - −0.04
   * - branch 1
     - slow_hot
     - 2.22
     - 48.4
     - 7.89
     - −0.14
   * - branch 2
     - slow_hot
     - 2.16
     - 57.0
     - 7.31
     - −0.06
   * - branch 1
     - typ
     - 3.59
     - 47.8
     - 11.78
     - −0.16
   * - branch 2
     - typ
     - 3.57
     - 49.7
     - 11.55
     - −0.04
   * - branch 1
     - slow_cold
     - 2.29
     - 48.7
     - 7.98
     - −0.18
   * - branch 2
     - slow_cold
     - 2.22
     - 58.1
     - 7.36
     - −0.06

Branch 1 wins 1.3 points of drain efficiency at fast_hot, as the review expected, but loses 1.9 points at typ and 8.6 to 9.4 points at the slow corners. Alone, branch 1 sees 10 mS beside its 8.66 mS of capacitive compensation, so its load current leads the drain voltage by about 41 degrees. The current then drives the drain past the rails at every edge, so the pair switches hard, and the drain goes 0.14 to 0.18 V below ground every cycle. Branch 2's compensation is inductive, and its current carries the drain towards the next rail in the dead time. On the schematic core, branch 1 went to −0.32 V at typ and −0.45 V at slow_hot, which missed ``single_wake_low`` (see the design failures). Branch 2 runs, and branch 1 is parked.

Figures
~~~~~~~

The ``single`` command bench finds the long-sleep balance as ``wakesleep`` does, and then wakes the whole circuit in the mode from it (``benches/wakesleep/single.sp``): PD falls at 20 ns, the output is measured over the eight periods before MODE falls at 70 ns, MODE falling must leave every following period within 0.1 dB until PD rises at 85 ns, and the sleep entry runs to 110 ns. Both phases run at 0 degrees, so a branch 1 that is not parked shows at its drain and at OUT. The ``modes`` bench at typ runs the outphasing mode at 60 degrees, a sleep in which MODE rises, and the single-branch mode, in one transient, for the ratio of total efficiencies. ``placo.measure`` finds every event from PD and MODE in the waveforms.

.. list-table:: Single-branch mode against the plan's budget at typ (commit 81955f8, 2026-12-22)
   :header-rows: 1

   * -
     - Budget
     - ``single`` and ``modes`` benches
   * - Output power
     - about 2.3 mW (3.6 dBm)
     - 2.27 mW (3.57 dBm)
   * - Output stages (VDDPA)
     - about 4.8 mW, drain efficiency 48 to 52%
     - 4.57 mW, 49.7%
   * - Drivers, receivers, clamps (VDD)
     - about 7 mW
     - 6.98 mW
   * - Total
     - about 12 mW
     - 11.55 mW
   * - Total efficiency
     - about 19%
     - 19.7%
   * - Against the outphasing mode at 60 degrees
     - about 1.6 times
     - 1.70 times (19.74% against 11.64%, ``modes``)

The CI run of a156d5e gives the same figures at typ, and those of every corner are in the README and the datasheet. The mode's drain efficiency is lowest at fast_hot (43.6%) and its output lowest at slow_hot (2.16 dBm); its drains stay at least 0.24 V inside the rails' 0.3 V bounds while waking and 0.12 V through the sleep entry, and the parked drain within 27 mV of VSS.

Mismatch of the drivers
-----------------------

The ``branch`` bench runs both branches of the extracted core, each with its own switches, decoupling and a 40 Ω load behind a 5 pF block, and prints each branch's dead times, gate levels, Ron, Cd and overlap charge. Six stretch rows print the spread of the dead times and overlap charge over 40 fixed-seed samples at fast_hot and slow_cold (``signoff sim signoff/placo.toml branch --corner fast_hot,slow_cold --samples 40``, 2026-12-20).

.. list-table:: Dead times over 40 mismatch samples, extracted core (ps)
   :header-rows: 1

   * - Corner, figure
     - Nominal
     - Min
     - Max
     - Mean
     - Sigma
     - Negative
   * - fast_hot, branch 1 rising / falling
     - 5.6 / 2.4
     - −3.4 / −7.2
     - 12.6 / 11.8
     - 5.3 / 3.0
     - 3.9 / 4.6
     - 3 / 9
   * - fast_hot, branch 2 rising / falling
     - 5.2 / 2.9
     - −5.9 / −5.0
     - 14.1 / 9.7
     - 4.7 / 3.0
     - 4.6 / 4.1
     - 7 / 10
   * - slow_cold, branch 1 rising / falling
     - 10.4 / 13.9
     - −11.5 / −8.7
     - 32.1 / 37.5
     - 10.1 / 15.5
     - 9.5 / 11.2
     - 3 / 4
   * - slow_cold, branch 2 rising / falling
     - 8.5 / 16.1
     - −16.7 / −8.1
     - 37.0 / 33.6
     - 7.7 / 16.9
     - 10.4 / 8.6
     - 10 / 1

In 22 of the 40 samples at fast_hot and 17 at slow_cold at least one edge of one branch overlaps. The dead time is the difference between two separate five-stage chains of mostly small devices, 240 ps long at fast_hot and 725 ps at slow_cold, so a few percent of random delay in either chain is several picoseconds. A break-before-make guard, where each last stage waits until the other output gate has crossed, would make the dead time positive by construction, and sharing the chains' first stages would cut the spread. Either is a change to the drivers that this step does not make.

The overlap charge of this bench is the smaller positive part of the pair's two port currents. On the extracted core those ports also carry the displacement current of the drain's wiring capacitance to the pair's own supply and ground, and on both views the gate-source displacement current, so the figure reads 237 to 283 fC at the four corners where the channel currents (read from device probes in a scratch copy of the extracted deck) overlap by 1 to 161 fC. The printed overlap figures and their two mismatch rows are therefore not a measure of shoot-through. The ``outphase`` bench's ``qovl`` figures come from the same port currents at the top level and read high for the same reason. The model's branch deck reads the overlap charge from the supply's energy per cycle instead, with the drain charge and the load's energy taken out (see the model below).

Gate levels and the on-resistance they cost
   At slow_cold GN reaches 0.934 V and GP stays 0.058 V above ground (``branch`` bench), because each switched rail droops about 80 mV at every edge and recovers through the plateau. With the pair's gates held at those levels its on-resistance at 10 mA is 3.20 Ω for the NMOS and 5.33 Ω for the PMOS, 22% and 16% above the full-rail figures, so the mean is 4.26 Ω against 3.61 Ω. At slow_hot it is 4.66 Ω, under the 5.5 Ω of the architecture's budget, and the row ``branch_ron`` of ``signoff/core.toml`` holds the gate-level figure. The null budget was written for 3.6 Ω, so this adds to finding 19 of the design review.

The model
---------

``placo/model.py`` treats each branch as a square wave between ground and VDD behind its switch resistance, and solves the two drains against the combiner at the carrier. The fundamental of each switch is

.. math::

   V_{s,k} = a_k \frac{2 V_{DD}}{\pi} e^{j(\pm\theta + \varphi_k - \omega \tau_k(i_k))}

with S1 leading (+θ). The drain voltages follow from

.. math::

   (1 + R_k(|I_k|) (Y + j\omega C_d))\, V_d = V_s, \qquad I = (Y + j\omega C_d) V_d, \qquad V_{out} = h^T V_d

where Y is the combiner's admittance matrix at the two drains with the 50 Ω load in place, h its output voltage per drain volt, and C_d the pair's drain capacitance. The delay τ_k depends on i_k, the current drawn from the drain at its rising edge, which is the part of the combiner's current in quadrature with the switch's fundamental:

.. math::

   i_k = \mathrm{Im}\left[ \big((Y - j\omega C_{drain}) V_d\big)_k \, V_{s,k}^* / |V_{s,k}| \right]

C_drain is the capacitance that the combiner puts right at each drain (the spirals' substrate capacitance), which the edge charges itself, so neither it nor C_d counts as load current. The switch resistance is a line in the current, R(i) = R0 + R1·|i|, whose fundamental for a sine of peak I is R0 + 8/(3π)·R1·I. τ, R and i depend on each other, so ``operate`` iterates them to a fixed point, which takes a few steps. The supply power of each branch is Re(½·V_s·I*) plus its switching loss per cycle E_sw(i_k) times the carrier frequency, and the drain efficiency is the output power over the sum. The amplitude a_k and the phase φ_k are imbalance parameters, 1 and 0 unless a study sets them.

At 0 degrees the leading branch carries about +4 mA at its rising edge and the lagging branch about −11 mA, so the leading edge is late and hard-switched and the lagging edge is early and partly soft. As θ grows the two currents change, and the edges with them. That is the AM-PM that lifts the transistors' output above cos²θ, for example to 5.2 dB of back-off at 60 degrees at slow_cold instead of 6.0 dB.

Parameters
~~~~~~~~~~

Every parameter comes from the ``model`` command bench's own block runs at the corner (``placo/modelbench.py``), which include ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the core is its extraction. Nothing is cached, and the parameters are written to ``parameters.json`` in the run folder only so that the model reads them the way its tests do.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - How
   * - Y, h
     - ``benches/model/combiner.sp``
     - AC at 800 MHz, one drain driven and the other held at AC ground
   * - C_drain
     - ``benches/model/combiner.sp``
     - capacitance at each drain at 30 GHz, where the spirals block
   * - R0, R1
     - ``benches/model/branch.sp``
     - operating points at 10 and 25 mA, with the gates at the plateau levels of the switching run
   * - C_d
     - ``benches/model/branch.sp``
     - charge from a 0 to VDD ramp on the drain in sleep
   * - τ(i), E_sw(i)
     - ``benches/model/branch.sp``
     - three transients with a sine current of 0, +12 and −12 mA drawn from each drain, peaking at the drain fundamental's rising zero crossing
   * - R_park
     - ``benches/model/branch.sp``
     - operating points with the input low, the gate at VDD and ±10 mA into the drain, the parked state of the single-branch mode
   * - jitter
     - ``benches/model/driver.sp``
     - ``.noise`` of branch 1's chains biased at mid-swing (estimate, see below)

In the branch deck each drain carries C_drain as measured on the combiner at the same corner, and a sine current source stands for the combiner's spirals, whose current hardly changes while the drain swings. Each run gives the delay from the core's input to the drain (the mean of the rising and falling edges), the current at the rising edge, and the energy per cycle that the pair's supply gives less the energy that the load takes. Less the conduction loss of the sine current, that is E_sw. With no load current it is the drain charge and the overlap charge times the supply, so the overlap charge is E_sw(0)/VDD less (C_d + C_drain)·VDD, read without the displacement currents that spoil the branch bench's port-current figure.

The two tables below are of the first cut. The null study's design changes every figure in them, and its model rows and figures are in the README (CI run of 14bfee9).

.. list-table:: Branch parameters on the extracted core (CI run of commit 5b0f84f, 2026-12-21)
   :header-rows: 1

   * - Corner
     - R at 10 mA (Ω)
     - R1 (Ω/mA)
     - C_d (pF)
     - C_drain 1 / 2 (pF)
     - Edge shift (ps/mA)
     - E_sw at 0 mA, 1 / 2 (fJ)
     - Overlap, 1 / 2 (fC)
     - Skew (ps)
   * - typ
     - 2.55
     - 0.0064
     - 0.798
     - 0.41 / 0.50
     - 0.36
     - 2023 / 2148
     - 240 / 236
     - −1.04
   * - slow_cold
     - 4.12
     - 0.0557
     - 0.812
     - 0.41 / 0.50
     - 1.92
     - 1468 / 1504
     - 245 / 194
     - −2.45
   * - slow_hot
     - 4.52
     - 0.0588
     - 0.818
     - 0.41 / 0.50
     - 1.92
     - 1425 / 1564
     - 196 / 249
     - −2.36
   * - fast_hot
     - 2.16
     - 0.0029
     - 0.795
     - 0.40 / 0.50
     - 0.16
     - 2523 / 2678
     - 330 / 324
     - −0.74

The overlap charge is what a driver slip moves first. With the first cut's planted fault ``driver_stage2_pullup`` applied to a copy (the GP chain's stage-2 pull-up at 2.95 µm, so GP falls before GN at the rising edge) the model's overlap charge rises from 240 and 236 fC to 368 and 382 fC at typ and from 245 and 194 fC to 266 and 331 fC at slow_cold, and E_sw at zero current by up to 9% (without the fault from the ``model`` bench of the CI run of 5b0f84f, with it from ``signoff sim signoff/placo.toml modelnull --corner typ,slow_cold --samples 0`` in the patched copy after ``make layout``, 2026-12-21). The row that catches the fault is ``branch_dead_rise``.

Driver jitter
~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in transient, so the driver jitter is an estimate from ``.noise``. The deck holds branch 1's input where GP1 (then GN1) sits at mid-swing, with the switched rails held at their running averages, and integrates the output noise from 100 kHz to 10 GHz. Held at mid-swing the five stages have 118 to 133 dB of static gain, and the raw output noise integrates to tens of volts, which no edge sees. So at each frequency the deck takes the smaller of the output noise and the input-referred noise times the ratio of the gate's slope to the input's slope, and divides the result by the gate's slope at mid-swing. Later stages count only through the static gain in front of them, so their share is understated. The kit's rsil makes noise in ``.noise`` (within 1 ppm of √(4kTR) at each corner, checked in the deck as ``rsil_noise_ratio``), and the GN chain's rsil adds about 1 fs.

The estimate, root sum of the GP and GN chains, is 18.6 fs rms at typ, 32.8 fs at slow_cold, 42.2 fs at slow_hot and 14.5 fs at fast_hot (CI run of 5b0f84f). It is printed as ``jitter_estimate_fs`` and does not enter the output power.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same command bench then runs the whole circuit on transistors (``benches/model/whole.sp``, receivers, sequencer, extracted core and combiner) at 0, 30, 60 and 75 degrees in one 135 ns transient, with 8 settled periods measured in each. ``err30_db`` to ``err75_db`` are the magnitudes of the model's output power at each angle, normalised to 0 degrees, less the transistors'. The signed differences are printed as ``diff30_db`` to ``diff75_db``.

.. list-table:: Model against transistors (CI run of commit 5b0f84f, 2026-12-21)
   :header-rows: 1

   * - Corner
     - Back-off at 30 / 60 / 75 degrees, model (dB)
     - Back-off at 30 / 60 / 75 degrees, transistors (dB)
     - err30 / err60 / err75 (dB)
     - Pout at 0 degrees, model / transistors (dBm)
     - Drain efficiency at 0 / 60 degrees, model (%)
     - Drain efficiency at 0 / 60 degrees, transistors (%)
   * - typ
     - 1.11 / 5.62 / 10.76
     - 1.10 / 5.60 / 10.70
     - 0.01 / 0.02 / 0.07
     - 10.26 / 10.25
     - 63.8 / 40.0
     - 66.0 / 42.5
   * - slow_cold
     - 0.94 / 5.29 / 9.78
     - 0.92 / 5.20 / 9.48
     - 0.02 / 0.09 / 0.29
     - 8.65 / 8.59
     - 59.7 / 40.5
     - 64.6 / 47.2
   * - slow_hot
     - 0.92 / 5.22 / 9.66
     - 0.90 / 5.15 / 9.42
     - 0.02 / 0.07 / 0.24
     - 8.56 / 8.50
     - 59.0 / 40.2
     - 63.6 / 46.7
   * - fast_hot
     - 1.14 / 5.69 / 10.98
     - 1.13 / 5.68 / 10.96
     - 0.00 / 0.01 / 0.02
     - 10.67 / 10.67
     - 63.1 / 37.2
     - 64.1 / 38.3

The model meets the 0.5 dB of the three rows at every corner. It is worst at 75 degrees at the slow corners, where it puts out 0.2 to 0.3 dB too little against 0 degrees, so the transistors' AM-PM is somewhat stronger there than the sine-current bench shows.

The model's drain efficiency is 1 to 2.5 points low at typ and fast_hot, and 4.5 to 7 points low at slow_cold and slow_hot. Before the branch deck's energy windows were mended (see the design failures) it read 1.4 points higher at typ and 1.9 points higher at fast_hot at 0 degrees, because the windows then missed part of an edge's supply charge. At the slow corners E_sw rises steeply with the current at the edge (about 160 fJ/mA against 55 to 90 fJ/mA at typ and fast_hot), and the sine current of the bench is a poorer stand-in for the combiner there, where the edges are slow enough for the current to change during them. The efficiency figures of the model are printed for the datasheet and no row holds them.

The single-branch mode on the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the single-branch mode the model solves the same two-port with branch 2 switching as in the outphasing mode and branch 1 as a 0 V source behind R_park, its NMOS's resistance with the gate at VDD, which draws no supply power and has no edges. Leaving R_park out reads 0.11 to 0.21 dB high. The model bench's whole-circuit run gains a segment for it after the 75-degree window: PD rises at 135 ns, the clamps assert on the 145.5 ns clock edge, MODE rises at 146.5 ns and PD falls at 148.05 ns, which is as early as the sequencer allows a new wake-up, and the transistors' output is read over the eight periods before the run ends at 200 ns. The bench fails if the output moves by more than 0.05 dB across that window, so a slower wake-up cannot pass as a lower output. The row ``model_single`` holds the model within 0.5 dB of those transistors at every corner.

.. list-table:: Single-branch mode, model against the whole circuit (CI run of a156d5e)
   :header-rows: 1

   * - Corner
     - R_park (Ω)
     - Model (dBm)
     - Transistors (dBm)
     - Model less transistors (dB)
   * - typ
     - 1.54
     - 3.578
     - 3.568
     - +0.010
   * - slow_cold
     - 2.16
     - 2.273
     - 2.223
     - +0.050
   * - slow_hot
     - 2.47
     - 2.212
     - 2.160
     - +0.052
   * - fast_hot
     - 1.58
     - 3.936
     - 3.941
     - −0.005

The null on the model
~~~~~~~~~~~~~~~~~~~~~

With no mismatch the model's null at 90 degrees is 28.3 dB at typ and 20.5 dB at slow_cold, against 27.5 dB and 18.9 dB on the transistors (``null`` bench, both from the CI run of 5b0f84f). The resistive part alone, 20·log10(1/(R·Bc)), would be about 26 dB at slow_cold. The rest comes from the edge shift, because at 90 degrees the two branches carry opposite quadrature currents and their edges move apart.

The stretch row ``null_model_stretch`` runs ``modelnull``, the branch and combiner decks and the model alone, for each of the 40 mismatch samples at slow_cold. The model's null then lies between 18.0 and 24.6 dB, with the skew between the branches from −18.4 to +10.2 ps and the two switch resistances within 2.3% (CI run of 5b0f84f), against 17.2 to 25.1 dB on the transistors in the same run. No sample reaches the 30 dB of the stretch row. Its samples are not device for device the ``null`` bench's, because the decks differ and ngspice draws the mismatch per instance in netlist order.

Simulation time
---------------

A whole-circuit run spends its time evaluating the PSP models of its transistors at each time step, about 3 ms a step on the extracted core. Neither d_cosim nor the matrix solver matters (the same deck with the sequencer replaced by sources took as long, and KLU made the ``null`` bench no faster). So the time of a bench is its number of steps. ngspice takes the print step of ``.tran`` as the largest time step when no other is given, so the former decks, with print steps of 1 and 2 ps, stepped no further than that even where nothing moved. A 5 ps cap halved the ``null`` bench, which has no sequencer. In the whole-circuit benches, where the drains switch all the time, larger steps are rejected often enough that 5 ps cost more than 2 ps, and 3 ps was the fastest.

The windows now hold whole periods and start where their figures have settled. At 0 degrees the output amplitude is within 10⁻⁵ and the supply power within 0.02% of their final values 65 ns into the run, and at 60 degrees the supply power needs 20 ns after the phase step. In the ``null`` bench the 90-degree output needs 8.75 ns after the step, and 5 periods from there give the null within 0.005 dB of the former 8 periods. In the ``branch`` bench the dead times settle with a time constant of about 1.1 ns from the first edge, whatever the switched rails start at. Starting the rails and the DC blocks at their loaded voltages did not shorten it, because the rails relax before the first edge. So the measurements still start after 7 ns, where the dead times are within 0.1 ps of their final values, and now span two periods instead of four.

The table gives each change with its bench's run-minutes in the two CI runs (each run's duration, summed) and its figures in the two runs at one corner.

.. list-table:: Benches before and after (CI runs of commits 8101620 and 5b0f84f, 2026-12-21)
   :header-rows: 1

   * - Bench
     - Change
     - Run-minutes
     - Figures at one corner, before → after
   * - ``null``
     - 40 → 30 ns, windows of 5 periods instead of 8, step cap 5 ps
     - 72 → 15.6
     - slow_cold: null 18.93 → 18.92 dB, samples 17.2 to 25.2 → 17.2 to 25.1 dB (1 of 40 at 25 dB in both)
   * - ``branch``
     - 12.7 → 10.3 ns, step cap 1 → 3 ps, two whole periods measured instead of four, ``itl2`` 500
     - 58 → 11.7
     - slow_cold: dead time at the rising edge 10.38 → 10.41 ps, ``branch_dead_rise`` 8.478 → 8.495 ps, Ron 4.263 → 4.263 Ω, σ of branch 1's rising dead time 9.457 → 9.459 ps
   * - ``model``
     - whole circuit 165 → 135 ns with windows of 8 periods instead of 12, step cap 3 ps; branch deck 10.2 → 9.2 ns over two whole periods
     - 34 → 15.1
     - slow_cold: err30, err60 and err75 0.023, 0.079 and 0.273 → 0.025, 0.085 and 0.293 dB
   * - ``outphase``
     - 130 → 105 ns, windows of 8 periods instead of 16, step cap 3 ps
     - 33 → 8.8
     - typ: Pout 10.25 → 10.25 dBm, DE 66.00 → 65.98% and 42.57 → 42.56%, back-off 5.597 → 5.600 dB, dead time 9.628 → 9.611 ps
   * - ``wake``
     - 110 → 85 ns, step cap 3 ps
     - 25 → 6.4
     - typ: wake-up 32.5 → 32.5 ns, first edge 31.42 → 31.42 ns, current before it 0.966 → 0.964 mA
   * - ``pd``
     - 500 → 400 ns, two windows of 50 ns instead of 100 ns
     - 19 → 8.5
     - fast_hot: sleep current 5.826 → 5.836 µA, input margins 0.234 and 0.162 V in both
   * - ``modelnull``
     - branch deck as in ``model``
     - 17 → 11.2
     - slow_cold: model null over 40 samples 17.9 to 24.5 → 18.0 to 24.6 dB
   * - ``wakesleep``
     - wake-up deck 110 → 85 ns, step cap 3 ps
     - 10 → 2.6
     - slow_cold: wake-up 33.75 → 33.75 ns, drain margins 0.208 and 0.186 V in both
   * - ``pdentry``, ``pdpulse``
     - 110 → 95 ns, PD rises at 65 ns instead of 80 ns (12 carrier and 3 clock periods earlier), step cap 3 ps
     - not recorded → 1.4 each
     - fast_hot: drain extremes 1.403 → 1.402 V and −0.1401 → −0.1405 V

The sleep current moved up by 0.01 µA because its earlier window now ends at 350 ns, while the current still falls. The model's rows moved by up to 0.02 dB (err75 at slow_cold), from the branch deck's energy windows (see the design failures) and the shorter whole-circuit run together. The energy windows also raised the model's switching energy by 13% at typ and lowered its drain efficiency at 0 degrees from 65.2% to 63.8% there. No row holds the model's efficiency.

The CI run of commit 5b0f84f in a fresh clone took 12 minutes 55 s of wall time and 90 CPU-minutes (5340 s user and 72 s system) on 8 cores (``/usr/bin/time -v bash .ci/run`` with an empty HOME, 2026-12-21, nothing else running), against 39 minutes and 284 CPU-minutes for the CI run of 8101620. The sign-off of ``signoff/core.toml`` took under a minute, and that of ``signoff/placo.toml`` 650 s for its rows and 70 s for its three faults. Summed over each bench's runs, ``null`` took 15.6 run-minutes, ``model`` 15.1, ``branch`` 11.7, ``modelnull`` 11.2, ``outphase`` 8.8, ``pd`` 8.5, ``wake`` 6.4, ``wakesleep`` 2.6, ``rxstart`` 1.9, ``pdentry`` and ``pdpulse`` 1.4 each and the flow ``seqflow`` 1.1, and the rest under a minute. The ``pd`` run starts with the first benches and ends 8.7 minutes in, and the branch bench's mismatch samples run last, from 8.8 to 11.1 minutes.

Measured one run at a time on this machine, the new decks take about half the CPU time of the former ones (``null`` 19.5 against 40.6 s at slow_cold, ``branch`` 9.8 against 19.5 s, ``outphase`` 148 against about 210 s at typ). In the former CI run the runs took about 1.8 times as long as alone, and in the new one within 15% of their time alone. Eight whole-circuit runs side by side took about 1.15 times as long as one, so contention explains only part of the former figure, and the rest was not found.

On two cores, ``make check`` in a fresh clone of 5b0f84f, pinned with ``taskset -c 0,1``, took 45 minutes 46 s of wall time and 90 CPU-minutes (5312 s user and 69 s system, 2026-12-21), with the same verdicts. It holds everything that ``.ci/run`` does but the package install, so CI on a 2-core machine lands in well under its 120 minutes.

The CI run of commit 14bfee9, with the null study's design, took 16 minutes 27 s of wall time and 117 CPU-minutes (6923 s user and 88 s system) on 8 cores, the same way. That is 30% more than the first cut's run, but the run of f473b2b, the first adopted candidate with wider devices still, took 13 minutes 16 s and 94 CPU-minutes, so the device sizes alone do not explain the rise. Which benches took longer was not analysed.

Design failures
---------------

Sequencer bridges at half the rail
   The bridges drove every sequencer output to 0.6 V, so the receivers stayed off. The digital nodes were named like the analog nodes they fed (``rxen_d`` and ``RXEN_D``), and SPICE names ignore case, so each bridge drove itself. The digital nodes now have their own names (``seq_rx_en``).

Combiner sized for the planned drain capacitance
   The first whole-circuit run gave a back-off of 5.46 dB at 60 degrees at typical with a combiner sized for Cd = 1.5 pF. The output pair has 0.55 pF, so the leading branch lacked capacitive compensation and the lagging inductor over-tuned its drain. The drain networks were recomputed for Cd = 0.60 pF.

Leading compensation network reversed
   A series spiral then cmim from the leading drain cannot give the capacitive shortfall once the spiral's own substrate capacitance is modelled, because its drain-end capacitance alone exceeds the shortfall. The cmim now sits at the drain and the spiral at VSS, in both drain networks.

Spiral capacitance at the drains
   The first T inductor puts 0.22 pF of substrate capacitance on each drain, which is switched hard. It is absorbed into the drain tuning and counted in the budget, so the rule of no capacitance beyond the device's own holds except for this part.

Inductor model not seen by the cell reader
   signoff reported that the combiner's schematic had no ``lq15`` subcircuit, because the ``[spice] include`` is not read when the cell's own file is parsed. ``circuits/combiner.sp`` now includes ``lq15.sp`` as well, and ngspice warns that the second definition is ignored.

Receiver delay spread
   A 4 µm / 2 µm first stage gave a 12.7 ps 3σ delay spread between two receivers at slow_cold, with a 194 ps delay and the duty off by 2.3%, because the weak stage slews slowly at 1.0 V. At 16 µm / 8 µm with a 16 µm footer the spread is 3.1 ps (32 mismatch samples, seed 7, from a deck outside sign-off), and the delay is 92 ps.

Receiver first stage at longer length
   At L = 0.26 µm the first stage's rising edge was 25 to 40 ps slower than its falling edge (duty about 53%), because the PMOS loads its own drain. It is back at minimum length with more width.

Driver dead time negative
   The first driver gave −26 ps and +34 ps of dead time at typ, with 240 to 290 fC of shoot-through, because the GN chain had half the taper of the GP chain and a weak stacked pull-up in its first gate. Both chains now have the same taper, the first gate's pull-up is 5 µm, and the last stages were skewed (GP pull-down 40 µm, GN pull-up 36 µm), which gives 71 fC at typ.

Switch leakage
   Minimum-length switches of 100 µm and 50 µm leaked 0.32 µA at fast_hot. The header is now at L = 0.2 µm.

Rail decoupling against dead time
   40 pF on each switched rail raised the dead time at slow_cold from 8 ps to 16 ps, because the rail's ripple lasts longer and slows the GN chain. The rails keep 20 pF, and the drivers were tuned with it in place.

Drain edges set by the load current
   The first drivers made their dead time with weak turn-on stages, so the output gates rose over about 200 ps at slow_cold. The turning-on device then overcame the load current at a moment that depended on that current, and at 90 degrees the leading drain's falling edge came about 100 ps late. The systematic null was 15.6 dB at slow_cold. The last stages are now strong both ways and the dead time comes from stage-2 timing (19.7 dB).

GN first gate with the enable device at the output
   With the enable PMOS next to the output in the GN chain's first gate, the node between the stacked PMOS drifted low, and n1 rose 30 to 45 ps late. The enable device now sits at the rail side.

Dead time from transistor skew alone
   Skewing transistors alone made the dead time scale about 3.5 times from slow_cold to fast_hot, so it could not stay within 5 to 12 ps. The falling-edge dead time now comes from an rsil in the GN chain's second-stage pull-down.

Drain duty cycle
   Skewing whole chains to balance the dead time left 138 ps between the IN-rise and IN-fall delays (39% drain duty). Stage 3 is now balanced 1:1 and the IN-rise devices are stronger, which brings the two delays within 10 ps.

Wide last stages
   Making the last stages bigger barely sped the gates, because of their own drain capacitance, the pre-driver slope and the rail bounce on the switched rails. The fan-out from stage 4 into stage 5 is now about 2.5.

GP chain bodies on the footer rail
   The first schematic gave the GP chains' NMOS their bodies on the switched footer rail, which a p-substrate cannot do. LVS of the drawn core reported nine NMOS bodies missing from VSSP1 and VSSP2. Those bodies are on VSS now; with the footer on, the source sits a few millivolts above it.

Dead time inverted by the wiring
   The first extracted core gave −12.0 ps and +14.8 ps of dead time at typ, with shoot-through at every rising drain edge, because the wiring slows the GN chain about 18 ps more than the GP chain. The GP chain's second stage was narrowed (pull-up 2.95 to 2.4 µm, pull-down 3.0 to 2.5 µm), and the dead times are positive at the four corners without mismatch.

Flat extraction too slow to simulate
   One ``outphase`` run on Magic's netlist of 1194 transistors did not finish in 30 minutes. Each device's fingers are now merged back into one instance, which changes no node of a netlist without wiring resistance, and the run takes 7 CPU-minutes.

Buried layer of the well taps
   The kit's well-tap PCell draws its own buried-layer square, and the rule deck joins it with the buried layer that it derives from every large well, which left notches under NBL.a. The script drops the tap's square.

Cuts off the grid
   Vias placed at half-grid offsets were snapped edge by edge, so some came out 0.185 or 0.195 µm wide (V1.a, V2.a) or too close (V1.b, V2.b). Cuts now keep their exact size and only their corner goes to the grid, and the band edges are on the grid.

Small gate bars and pads
   Single-finger gate bars and the pads of 0.5 µm devices were under the metal-1 and metal-2 minimum areas. Gate bars are taller and short pads wider.

Wide metal-2 bands too close
   In every device of two or more fingers, the metal-2 source and drain bands were 0.21 µm apart and the gate bar 0.22 µm below the source band, over runs of 1.2 to 22 µm. The bands of fingers over 1 µm and these 0.5 µm tall gate bars are wider than 0.39 µm, so they need 0.24 µm (M2.e): 94 places. The sign-off DRC, which runs the kit's deck, reports none of them: the deck compares each line with the wide part of every line, and the wide line's own edge, which lies on that part's edge, shields the pair. Bands wider than 0.39 µm are now 0.24 µm apart, and the gate bars sit 0.24 µm below the active.

Receiver input above VDD in sleep
   B held at VDD, A tied to B through 8 kΩ and the running phase coupled through 400 fF put A at 1.97 V at fast_hot. The feedback now opens in sleep and a gate across Cc ties A to IN.

Feedback switch too large
   A 2 µm / 4 µm switch cost 8 degrees of phase margin at slow_cold and 5 ps of delay. It is 1 µm / 2 µm.

Sleep current still falling
   The drains charge through leakage for tens of microseconds after the ramp. The pd bench averages a second window, and a long deck started from the balanced node voltages gives the settled figure. A first version precharged only the drains, and VSSP then drifted at −8 mV/µs, so the deck now precharges the switched rails too.

Dead time on the schematic
   The stage-2 sizes were set on the extracted core, so the schematic alone now gives −8.1 ps of falling-edge dead time at typ in ``outphase``. The schematic figures are no longer the design's.

Extraction reading its own output
   With the ``extracted`` key set, ``signoff extract`` first checks the existing merged netlist against the schematic, so a resize could not be re-extracted. The extraction now runs from ``layout/extract.toml``, which has no such key.

Switching loss read from the supply alone
   The first model branch deck took the switching charge as the pair's supply charge per cycle with the sine load current on. The load current's edge shift moves the drain's fundamental away from quadrature with it, so the current source gave or took real power, and the figure swung from −170 to 2020 fC at slow_cold. The deck now subtracts the energy that the load takes, and the model the conduction loss of the sine.

Load current peaking at the rising edge
   The sine current was first set to peak at the drain's rising edge. The falling edge is a few picoseconds off half a period, so the fundamental sits half of that away and the current was not in quadrature with it. The peak now sits on the mean of the two edges, and the current at the edge is read from the fundamentals of the drain voltage and the load current.

Drain capacitances counted as load current
   The first model took the current at the edge from all the current that leaves the switch, including that of C_d and of the spirals' capacitance at the drain, which the edge charges itself. The edge current now comes from the combiner's admittance less its drain capacitance, which raised the model's drain efficiency by about 3 points at slow_cold and changed the back-off by less than 0.02 dB.

Switch resistance at one current
   With R at 10 mA alone the model put out 0.13 dB too much at 0 degrees at slow_cold, where each switch carries about 18 mA peak. R is now a line through 10 and 25 mA (4.2 and 5.0 Ω at slow_cold), which took 0.05 dB off the error at 30 and 60 degrees.

Load current range of the branch deck
   The lagging branch carries −10.5 to −12.6 mA at its edge at 0 degrees, beyond the ±8 mA of the first branch deck, so the model extrapolated. The deck now draws ±12 mA.

Driver noise at full static gain
   Held at mid-swing, the driver chain's output noise integrated to 49 to 104 V, because its five stages have about 10^6 of static gain. The estimate now caps the gain at the ratio of the output and input slopes. The DC sweep for the bias point was also bistable through the driver switches, because the crowbar current moves the switched rails, so the sweep holds those rails at their running averages, and the bias point is trimmed in three steps because ``meas`` keeps seven digits.

Stale PD synchroniser
   The synchroniser was reset only by por_n and clocked only while the gate was open. A PD pulse low for one or two edges in sleep left a 0 in it when the gate closed again, and the next wake-up started one or two edges after PD fell. It is now preset while PD is high.

Clock gate's own clock pin in sleep
   With the gate netlist in the ``pd`` bench the sleep current was 12.4 µA at fast_hot. The flip-flops' clock was gated, but the kit's gate and its buffer toggled at 200 MHz. The sequencer now requests the clock, and ``pd_ctl`` stops it at the pin in sleep (5.83 µA).

pd bench too slow with the gate netlist
   At a 10 ps step limit the ``pd`` bench did not finish in 30 minutes once the sequencer's 596 transistors were added. The limit is 50 ps.

Cosimulation lost on reset
   A single ``wakesleep`` deck that read the balance at its operating point and took it into its initial conditions with ``alterparam`` and ``reset`` lost the sequencer, because d_cosim cannot start its Icarus process a second time. The balance and the wake-up are now two decks in a command bench.

Sequencer core too small for the power grid
   A first core of 25 µm was too small for the sequencer's 880 µm² of cells, and at 45 µm the platform's power grid stopped with PDN-0185. The core is 60 µm square.

Second transient in the long-sleep deck
   With ``.meas`` lines beside its control block, the ``wakesleep`` wake-up deck ran its transient a second time in ngspice's batch mode, and d_cosim could not start Icarus again. At fast_hot the second run failed its measures after the first had printed them, and at slow_cold it hung, in a sign-off run of 0686b4c that was then stopped. The measurements are now in the control block, and the deck runs one transient.

Energy windows clamped at the end of the run
   The model's branch deck averaged the supply and load power over four periods from a drain edge, but its runs ended 1.4 ns before the fourth period did, and ngspice's ``meas`` quietly clamps a window at the end of the run. The window then held 2.9 periods but only 2.5 edges' worth of supply charge, so E_sw at zero current read 13% low at typ (1792 against 2023 fJ on the same deck). The runs now measure two whole periods, and each deck stops with an error when a window reaches past the end of its run. The ``branch`` bench had the same slip, worth 0.7% of its supply power.

Sleep operating point through the transient fallback
   In the ``branch`` bench at slow_cold, 10 of the 40 mismatch samples reached the sleep operating point only through ngspice's transient fallback, after gmin and source stepping had failed, and that fallback left the leakage 3 to 4% high. Only the off devices hold the drains and the switched rails in sleep. A nodeset at the leakage balance did not help, nor did one at the converged voltage of every node, nor a DC path for the two rsil body nets that the extraction holds through 1e15 Ω. Each gmin step needed more Newton iterations than ngspice's default, and with ``itl2`` at 500 every sample converges as an operating point, to the same leakage in every case tried. The model's branch deck met the same at one on-resistance point of one sample at slow_cold, where the fallback gave the same resistance within 0.01%, and it now sets the same limit. In the CI run of 5b0f84f no run of either deck fell back, and signoff printed no note of it.

Drains above the rail when waking from a long sleep
   The null study's first adopted candidate (drivers and pair 1.25 times, switches four times, Zm 45 Ω) passed every bound of the study, but its CI run (commit f473b2b) missed ``wake_after_sleep_high`` at fast_hot. Drain 2 rose to 1.70 V, 0.08 V above VDD + 0.3 V, in the first period after the clamps released, against 1.49 V before. The drains sleep at 1.14 V with their blocks charged, and the wider pair and stronger switches damp the first edges of the drain networks less. The study had printed only the wake-up time, so the drains' margin was added to its table, where every candidate from 1.25 to 1.5 times misses it by 0.03 to 0.10 V and the two-times candidate keeps it by 2 mV.

Stage-2 resistor drawn at its old length
   After the GN chain's stage-2 rsil was shortened, LVS found its far head on a net of its own. The PCell GDS files were made only when missing, so the rsil kept its first length while the script placed its contact at the new one. Each PCell now keeps its parameters beside its GDS and is made again when they change.

Two layouts at once
   Two study candidates drawn at the same time failed in the kit's PCell library, which writes its preprocessed modules under fixed names in the temporary folder, so one process deleted what the other read. The PCells are now made with a temporary folder of their own.

Latch-up reach and via enclosure in the wider last stages
   Last stages widened by adding fingers put their far PMOS fingers more than 20 µm from the well ties (LU.a). They grow in finger width instead, and the taller drain bands then reached beyond the output collector's metal 3 (M3.c1), which now runs to the top of the band.

Branch 1 running alone below ground
   The first run of the single-branch mode, with branch 1 running as the plan had it, on the schematic core at typ (with an earlier 10 µm keeper, which only moves the start) and at slow_hot and fast_hot, drove drain 1 to −0.32 V at typ and −0.45 V at slow_hot in every period, and ``single_wake_low`` missed at both (−0.02 and −0.15 V against 0.1 V). Alone, branch 1's load is 10 mS beside its 8.66 mS of capacitive compensation, so the load current leads the drain by about 41 degrees and pushes the drain past the rails at each edge. Branch 2, whose compensation is inductive, runs instead, and branch 1 is parked. The run of both ways on the extracted core is in the single-branch mode section.

Drain keeper twice as strong as its estimate
   With 14 µm sinks, a third of the replica's current scaled to the pair by hand, the keeper held the drains at 0.04 to 0.28 V in a long sleep instead of near VDD/2, because the sink took about twice the current of the estimate. The width was set to 7 µm from the balance deck, which holds fast_hot at VDD/2 and the other corners at 0.31 to 0.41 V.
