# Placo

Placo is an 800 MHz Chireix outphasing transmit amplifier macro on IHP SG13G2, for the radio of a wearable health patch. Two constant-envelope square waves, S1 and S2, each drive a voltage-mode class-D branch, and a lumped quarter-wave Chireix combiner sums the two branches into 50 Ω. S1 leads S2 by twice the output angle θ, so the output power follows cos²θ: full at 0 degrees, 6 dB down at 60 degrees and nulled at 90 degrees. The macro runs from one 1.0 to 1.32 V rail over −20 to 85 C, sleeps between bursts with the rail connected, and wakes on a fixed sequence.

```
                    ┌────────────── core (drawn cell) ──────────────┐
 S1 ─50Ω─┤rx├─ IN1 ─┤ drv ─ GP1/GN1 ─ pa_stage ─────────────────────├─ D1 ─┐
                    │ gate clamps on GP1, GN1, GP2, GN2              │      ├─┤combiner├─ OUT ── 50 Ω
 S2 ─50Ω─┤rx├─ IN2 ─┤ drv ─ GP2/GN2 ─ pa_stage ─────────────────────├─ D2 ─┘
                    └── EN, PARK1, PARK2, CLAMPP, VDDN1/2, VSSP1/2 ──┘
                                          │
 PD, CLK, MODE ─┤pd_ctl├─ wake_seq (RTL in d_cosim, or its gate netlist) ─┤pd_ctl├
          pd_ctl: power-on reset, clock input gated by the sequencer's request, sequencer buffers
          for each branch, driver power switches and their decoupling, the drains' sleep keeper
```

The amplifier has two modes, chosen by MODE when a wake-up starts. In the outphasing mode (MODE low) both branches run and the output angle sets the power. In the single-branch mode (MODE high) branch 1 stays parked with its drain held at VSS, which makes its quarter-wave line an open at OUT, and branch 2 drives the load alone from S2, about 6 dB below full power for a little over half the supply power. That mode serves constant-envelope traffic at a few dBm, where the outphasing mode at 60 degrees would still run both branches' drivers.

| Pin | Type | Function |
|---|---|---|
| S1, S2 | input | 800 MHz square-wave phases from a 50 Ω source; S1 leads S2 by twice the output angle; the single-branch mode uses S2 alone |
| PD | input | power-down, high to sleep, asynchronous to CLK |
| CLK | input | 200 MHz sequencer clock; must run for four cycles after PD rises |
| MODE | input | high for the single-branch mode; taken when a wake-up starts and held until the next sleep |
| OUT | output | RF output into 50 Ω, no DC path |
| VDD | supply | receivers, drivers, sequencer and power-down control, 1.0 to 1.32 V |
| VDDPA | supply | both output pairs, at the VDD level |
| VSS | ground | |

| Block | File | Contents |
|---|---|---|
| `rx` | `circuits/rx.sp` | cmim-coupled inverter self-biased by an rsil resistor, restoring inverter, footer for sleep, with the bias opened and the coupling capacitor bypassed in sleep so its input stays within the rails |
| `drv` | `circuits/drv.sp` | two tapered chains per branch with strong last stages, dead time from second-stage timing, EN and PARK gating |
| `pa_stage` | `circuits/pa_stage.sp` | class-D inverter pair in sg13_lv at minimum length, shared-drain fingers |
| `pd_ctl` | `circuits/pd_ctl.sp` | power-on reset, clock input NAND with the sequencer's clock request, PD and MODE inputs, a PARK and an RXEN buffer for each branch, driver header and footer with their decoupling, and the drains' sleep keeper (a PMOS replica's off current mirrored into a sink at each drain while the clamps are on) |
| `combiner` | `circuits/combiner.sp`, `placo/combiner_design.py` | two T-section quarter-wave lines, drain tuning with the Chireix compensation, a DC block in each branch; the netlist is written by the module for Zm = 50 Ω and the pair's drain capacitance |
| inductor model | `circuits/lq15.sp` | Q = 15 at 800 MHz with the substrate capacitance of a TopMetal2 spiral |
| `core` | `circuits/core.sp`, `layout/core.py` | the drawn cell: both branches' `drv` and `pa_stage` with the four gate clamps, each pair on its own supply and ground ports, and a PARK input for each branch |
| `pa_decap` | `circuits/pa_decap.sp`, `layout/pa_decap.py` | the drawn decoupling of the pairs' supply: 187 pF of MIM from the pairs' rail to VSS and 62 pF more behind 2.5 Ω of rsil, with the rail fed from the VDDPA pin through 0.5 Ω of rsil (port PIN), which together damp the resonance with the bond wires |
| `vdd_decap` | `circuits/vdd_decap.sp` | the decoupling of VDD: 140 pF of thick-oxide NMOS to VSS and 47 pF more behind 3 Ω of rsil, a schematic |
| `placo` | `circuits/placo.sp` | the top level, with estimated wiring between the blocks and the sequencer |
| package | `benches/package.sp` | 1 nH and 0.1 Ω in series with each of VDD, VDDPA and VSS, included by every whole-circuit bench |
| `wake_seq` | `rtl/wake_seq.sv`, `flow/` | wake-up and sleep-entry sequencer with the kit's clock gate, a clock request that stops the clock at the pin in sleep, and a power-on reset input; MODE passes its own synchroniser and sets each branch's PARK and RXEN for the wake-up; its stock OpenROAD flow |
| model | `placo/model.py`, `placo/modelbench.py` | the two branches as switched sources behind their resistance into the combiner's two-port, with AM-PM from the current at the edge and switching loss; parameters from block runs at the same corner |

## Results

The core is drawn (`layout/core.py`, picture in `doc/core_layout.png`) and passes the kit's DRC, LVS and extraction in `signoff run signoff/core.toml`, which ends SIGNOFF PASS. Every bench that holds the core simulates its extracted netlist; the receivers, `pd_ctl` and the combiner are schematics. The sequencer runs as RTL in d_cosim, except in the `pd` bench, which runs its gate netlist on the kit's cell SPICE. The figures below were made by the CI run of commit a156d5e in a fresh clone (`bash .ci/run` with `../shared` read-only beside it and an empty HOME, 2026-12-22, 20 minutes 28 seconds and 129 CPU-minutes on 8 cores), and the tables were written from that run's `build/signoff/*/spec` folders by `python3 scripts/results_table.py`. The datasheet, `doc/datasheet.rst`, was generated by `build/venv/bin/python3 scripts/datasheet.py` from a later CI run, of commit e806871 (2026-12-24, 33 minutes 41 seconds and 198.5 CPU-minutes on 8 cores), whose design adds the package model, the decoupling and the power-on reset, and whose core keeps 0.24 µm beside its wide metal-2 bands (M2.e); the tables below were not rewritten from that run. The one row that is not met is listed with its reason in `signoff/pending`.

Each figure names its view. The model (`placo/model.py`) takes its parameters from block runs on the extracted core at the same corner, and its rows compare its output power at 30, 60 and 75 degrees, normalised to 0 degrees, and its output power in the single-branch mode with the whole circuit's in the same command bench; `err` is the magnitude of the difference and `diff` below gives its sign. The model's jitter figure is an estimate from `.noise` at mid-swing, because ngspice has no periodic noise analysis. The logic rows come from the sequencer's testbench and reset test in Icarus, on the RTL and on the gate netlist, and from its routed block in the stock OpenROAD flow, timed at the slow (1.08 V) and fast (1.32 V) Liberty corners with a 5% derate; the 1.0 V end of the supply is covered by the cosimulation alone.

Row of the drawn core alone (`signoff/core.toml`, `branch` bench on the extracted core, leading pair's on-resistance at 10 mA with its gates at the levels its own driver sets, at most 5.5 Ω):

| Row | Corner | Value | Unit | View |
|---|---|---|---|---|
| branch_ron | typ | 2.23 | ohm | extracted core |
| branch_ron | slow_cold | 3.657 | ohm | extracted core |
| branch_ron | fast_hot | 1.882 | ohm | extracted core |

Rows of the specification and of the project (`signoff/placo.toml`), worst value at each corner (a mismatch row gives its statistic, or the range of its samples):

| Row | Corner | Value | Unit | View |
|---|---|---|---|---|
| pout_0deg | typ | 9.541 | dBm | extracted core, other blocks schematic |
| pout_0deg | slow_cold | 8.099 | dBm | extracted core, other blocks schematic |
| pout_0deg | slow_hot | 8.032 | dBm | extracted core, other blocks schematic |
| pout_0deg | fast_hot | 9.948 | dBm | extracted core, other blocks schematic |
| drain_eff_0deg | typ | 63.24 | % | extracted core, other blocks schematic |
| drain_eff_0deg | slow_cold | 64.91 | % | extracted core, other blocks schematic |
| drain_eff_0deg | slow_hot | 64.13 | % | extracted core, other blocks schematic |
| drain_eff_0deg | fast_hot | 60.01 | % | extracted core, other blocks schematic |
| drain_eff_60deg | typ | 36.21 | % | extracted core, other blocks schematic |
| drain_eff_60deg | slow_cold | 40.73 | % | extracted core, other blocks schematic |
| drain_eff_60deg | slow_hot | 40.54 | % | extracted core, other blocks schematic |
| drain_eff_60deg | fast_hot | 31.72 | % | extracted core, other blocks schematic |
| supply_power_0deg | typ | 28.19 | mW | extracted core, other blocks schematic |
| function_typ | typ | 5.732 | dB | extracted core, other blocks schematic |
| function | typ | 5.732 | dB | extracted core, other blocks schematic |
| function | slow_cold | 5.517 | dB | extracted core, other blocks schematic |
| function | slow_hot | 5.472 | dB | extracted core, other blocks schematic |
| function | fast_hot | 5.782 | dB | extracted core, other blocks schematic |
| pd_current | fast_hot | 6.726 | uA | extracted core, sequencer's gate netlist, other blocks schematic |
| wake_time | typ | 32.5 | ns | extracted core, other blocks schematic |
| wake_time | slow_cold | 33.75 | ns | extracted core, other blocks schematic |
| wake_time | slow_hot | 33.75 | ns | extracted core, other blocks schematic |
| wake_time | fast_hot | 32.5 | ns | extracted core, other blocks schematic |
| null_90deg | slow_cold, mean of 40 samples | 0.25 | share | extracted core, other blocks schematic |
| rx_stability | typ | 63.8 | deg | schematic |
| rx_stability | slow_cold | 72.15 | deg | schematic |
| rx_stability | slow_hot | 67.8 | deg | schematic |
| rx_stability | fast_hot | 70.33 | deg | schematic |
| rx_startup | typ | 2.431 | ns | schematic |
| rx_startup | slow_cold | 3.705 | ns | schematic |
| rx_startup | slow_hot | 4.432 | ns | schematic |
| rx_startup | fast_hot | 2.424 | ns | schematic |
| model_30deg | typ | 0.008848 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_30deg | slow_cold | 0.02081 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_30deg | slow_hot | 0.02046 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_30deg | fast_hot | 0.005352 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_60deg | typ | 0.02323 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_60deg | slow_cold | 0.07107 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_60deg | slow_hot | 0.06675 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_60deg | fast_hot | 0.01393 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_75deg | typ | 0.06386 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_75deg | slow_cold | 0.2158 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_75deg | slow_hot | 0.1902 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_75deg | fast_hot | 0.02647 | dB | model against the whole circuit (extracted core), parameters from block runs |
| seq_bench | typ | 0 | count | logic: RTL and gate netlist |
| seq_reset | typ | 0 | count | logic: RTL and gate netlist |
| seq_setup_slack | typ | 1.397 | ns | logic: routed block |
| seq_hold_slack | typ | 0.087 | ns | logic: routed block |
| seq_route | typ | 0 | count | logic: routed block |
| drain_eff_0deg_stretch | typ | 63.24 | % | extracted core, other blocks schematic |
| null_model_stretch | slow_cold, 40 samples | 19.92 to 31.3 | dB | model, parameters from block runs on the extracted core |
| pd_entry_high | fast_hot | 1.385 | V | extracted core, other blocks schematic |
| pd_entry_low | fast_hot | -0.1181 | V | extracted core, other blocks schematic |
| pd_pulse_high | fast_hot | 1.385 | V | extracted core, other blocks schematic |
| pd_pulse_low | fast_hot | -0.1181 | V | extracted core, other blocks schematic |
| rx_in_sleep_high | typ | 0.2176 | V | schematic |
| rx_in_sleep_high | slow_cold | 0.1808 | V | schematic |
| rx_in_sleep_high | slow_hot | 0.1774 | V | schematic |
| rx_in_sleep_high | fast_hot | 0.2334 | V | schematic |
| rx_in_sleep_low | typ | 0.144 | V | schematic |
| rx_in_sleep_low | slow_cold | 0.1266 | V | schematic |
| rx_in_sleep_low | slow_hot | 0.1275 | V | schematic |
| rx_in_sleep_low | fast_hot | 0.1612 | V | schematic |
| rx_in_pd_high | fast_hot | 0.2341 | V | extracted core, sequencer's gate netlist, other blocks schematic |
| rx_in_pd_low | fast_hot | 0.1616 | V | extracted core, sequencer's gate netlist, other blocks schematic |
| wake_after_sleep | typ | 32.5 | ns | extracted core, other blocks schematic |
| wake_after_sleep | slow_cold | 33.75 | ns | extracted core, other blocks schematic |
| wake_after_sleep | slow_hot | 33.75 | ns | extracted core, other blocks schematic |
| wake_after_sleep | fast_hot | 32.5 | ns | extracted core, other blocks schematic |
| wake_after_sleep_high | typ | 0.23 | V | extracted core, other blocks schematic |
| wake_after_sleep_high | slow_cold | 0.24 | V | extracted core, other blocks schematic |
| wake_after_sleep_high | slow_hot | 0.2458 | V | extracted core, other blocks schematic |
| wake_after_sleep_high | fast_hot | 0.2471 | V | extracted core, other blocks schematic |
| wake_after_sleep_low | typ | 0.1946 | V | extracted core, other blocks schematic |
| wake_after_sleep_low | slow_cold | 0.1985 | V | extracted core, other blocks schematic |
| wake_after_sleep_low | slow_hot | 0.224 | V | extracted core, other blocks schematic |
| wake_after_sleep_low | fast_hot | 0.2564 | V | extracted core, other blocks schematic |
| single_pout | typ | 3.569 | dBm | extracted core, other blocks schematic |
| single_pout | slow_cold | 2.224 | dBm | extracted core, other blocks schematic |
| single_pout | slow_hot | 2.161 | dBm | extracted core, other blocks schematic |
| single_pout | fast_hot | 3.941 | dBm | extracted core, other blocks schematic |
| single_drain_eff | typ | 49.74 | % | extracted core, other blocks schematic |
| single_drain_eff | slow_cold | 58.14 | % | extracted core, other blocks schematic |
| single_drain_eff | slow_hot | 57.03 | % | extracted core, other blocks schematic |
| single_drain_eff | fast_hot | 43.57 | % | extracted core, other blocks schematic |
| single_wake | typ | 32.5 | ns | extracted core, other blocks schematic |
| single_wake | slow_cold | 33.75 | ns | extracted core, other blocks schematic |
| single_wake | slow_hot | 33.75 | ns | extracted core, other blocks schematic |
| single_wake | fast_hot | 32.5 | ns | extracted core, other blocks schematic |
| single_wake_high | typ | 0.2549 | V | extracted core, other blocks schematic |
| single_wake_high | slow_cold | 0.2434 | V | extracted core, other blocks schematic |
| single_wake_high | slow_hot | 0.2405 | V | extracted core, other blocks schematic |
| single_wake_high | fast_hot | 0.262 | V | extracted core, other blocks schematic |
| single_wake_low | typ | 0.2628 | V | extracted core, other blocks schematic |
| single_wake_low | slow_cold | 0.2411 | V | extracted core, other blocks schematic |
| single_wake_low | slow_hot | 0.2416 | V | extracted core, other blocks schematic |
| single_wake_low | fast_hot | 0.2634 | V | extracted core, other blocks schematic |
| single_entry_high | typ | 0.2684 | V | extracted core, other blocks schematic |
| single_entry_high | slow_cold | 0.2699 | V | extracted core, other blocks schematic |
| single_entry_high | slow_hot | 0.2686 | V | extracted core, other blocks schematic |
| single_entry_high | fast_hot | 0.2705 | V | extracted core, other blocks schematic |
| single_entry_low | typ | 0.123 | V | extracted core, other blocks schematic |
| single_entry_low | slow_cold | 0.1612 | V | extracted core, other blocks schematic |
| single_entry_low | slow_hot | 0.1687 | V | extracted core, other blocks schematic |
| single_entry_low | fast_hot | 0.1292 | V | extracted core, other blocks schematic |
| single_parked | typ | 0.01677 | V | extracted core, other blocks schematic |
| single_parked | slow_cold | 0.02374 | V | extracted core, other blocks schematic |
| single_parked | slow_hot | 0.02711 | V | extracted core, other blocks schematic |
| single_parked | fast_hot | 0.02629 | V | extracted core, other blocks schematic |
| single_toggle | typ | 0.001869 | dB | extracted core, other blocks schematic |
| single_toggle | slow_cold | 0.001051 | dB | extracted core, other blocks schematic |
| single_toggle | slow_hot | 0.001412 | dB | extracted core, other blocks schematic |
| single_toggle | fast_hot | 0.001877 | dB | extracted core, other blocks schematic |
| single_supply_power | typ | 11.52 | mW | extracted core, other blocks schematic |
| single_efficiency_ratio | typ | 1.695 | ratio | extracted core, other blocks schematic |
| branch_dead_rise | typ | 5.426 | ps | extracted core |
| branch_dead_rise | slow_cold | 0.857 | ps | extracted core |
| branch_dead_rise | slow_hot | 4.485 | ps | extracted core |
| branch_dead_rise | fast_hot | 3.054 | ps | extracted core |
| branch_dead_fall | typ | 4.041 | ps | extracted core |
| branch_dead_fall | slow_cold | 2.308 | ps | extracted core |
| branch_dead_fall | slow_hot | 11.04 | ps | extracted core |
| branch_dead_fall | fast_hot | 0.851 | ps | extracted core |
| model_single | typ | 0.009709 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_single | slow_cold | 0.05013 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_single | slow_hot | 0.05233 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_single | fast_hot | 0.004965 | dB | model against the whole circuit (extracted core), parameters from block runs |
| null_systematic | typ | 30.96 | dB | extracted core, other blocks schematic |
| null_systematic | slow_cold | 22.93 | dB | extracted core, other blocks schematic |
| combiner_backoff | typ | 6.021 | dB | schematic |
| combiner_backoff | slow_cold | 6.021 | dB | schematic |
| combiner_backoff | slow_hot | 6.021 | dB | schematic |
| combiner_backoff | fast_hot | 6.021 | dB | schematic |
| branch_dead_time | typ | 5.948 | ps | extracted core |
| branch_dead_time | slow_cold | 2.578 | ps | extracted core |
| branch_dead_time | slow_hot | 6.12 | ps | extracted core |
| branch_dead_time | fast_hot | 3.405 | ps | extracted core |
| branch1_dead_rise_mismatch | fast_hot, sigma of 40 samples | 4.532 | ps | extracted core |
| branch1_dead_rise_mismatch | slow_cold, sigma of 40 samples | 10.54 | ps | extracted core |
| branch1_dead_fall_mismatch | fast_hot, sigma of 40 samples | 3.864 | ps | extracted core |
| branch1_dead_fall_mismatch | slow_cold, sigma of 40 samples | 8.319 | ps | extracted core |
| branch1_overlap_mismatch | fast_hot, sigma of 40 samples | 55.06 | fC | extracted core |
| branch1_overlap_mismatch | slow_cold, sigma of 40 samples | 31.97 | fC | extracted core |
| branch2_dead_rise_mismatch | fast_hot, sigma of 40 samples | 4.099 | ps | extracted core |
| branch2_dead_rise_mismatch | slow_cold, sigma of 40 samples | 9.361 | ps | extracted core |
| branch2_dead_fall_mismatch | fast_hot, sigma of 40 samples | 4.473 | ps | extracted core |
| branch2_dead_fall_mismatch | slow_cold, sigma of 40 samples | 10.91 | ps | extracted core |
| branch2_overlap_mismatch | fast_hot, sigma of 40 samples | 41.13 | fC | extracted core |
| branch2_overlap_mismatch | slow_cold, sigma of 40 samples | 37.65 | fC | extracted core |

Figures the design review asks for, from the same run. The dead times are the delay between the mid-swing crossings of a pair's two gates over the 0-degree window. A positive value means that the gates switch in the right order, not that the pair never conducts at once, because a device conducts from about a threshold voltage past its off level and not from mid-swing. The datasheet gives each branch's overlap charge and its share of the output stage's supply power. The overlap charge `qovl` of `outphase` is read from the pairs' supply and ground currents, which also carry displacement currents, so it reads far above the channels' true overlap; the model's `qovl1_fc` is the supply energy per cycle at zero load current less the drain charge, with the load's energy taken out (see the design notes). The combiner admittances are each branch's input admittance with ideal drives; the ideal Chireix values at Zm = 50 Ω are 5 mS and 0 at 60 degrees, and 0 and ±8.66 mS at 90 degrees, and the bench prints them from the same design values that write the combiner's netlist. `wakesleep` gives the drain and switched-ground voltages of a long sleep and the drains' extremes while waking from them. `single` gives the single-branch mode's supplies and its drains' extremes while waking and through the sleep entry, and `modes` the two modes at typ in one run.

| Bench | Figure | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| outphase | dead1_rise_ps | 5.805 | 4.554 | 7.956 | 3.114 |
| outphase | dead1_fall_ps | 3.931 | 2.113 | 11 | 0.7833 |
| outphase | dead2_rise_ps | 5.525 | 3.143 | 6.908 | 2.857 |
| outphase | dead2_fall_ps | 4.613 | 3.768 | 13.2 | 1.253 |
| outphase | qovl1_fc | 992 | 805.9 | 764.7 | 1075 |
| outphase | qovl2_fc | 726.5 | 547.4 | 512.6 | 785.9 |
| outphase | ptot0_mw | 28.19 | 18.91 | 18.74 | 34.8 |
| null | null_db | 30.96 | 22.93 |  |  |
| wake | ipa_peak_ma | 1.191 | 2.981 | 2.502 | 1.732 |
| wake | first_edge_ns | 31.41 | 32.96 | 32.94 | 31.25 |
| wakesleep | sleep_d1_v | 0.4089 | 0.3087 | 0.3643 | 0.6455 |
| wakesleep | sleep_vssp1_v | 1.008 | 0.8867 | 0.8963 | 1.189 |
| wakesleep | wake_dmax_v | 1.27 | 1.06 | 1.054 | 1.373 |
| wakesleep | wake_dmin_v | -0.1054 | -0.1015 | -0.07601 | -0.04361 |
| pd | idd_vdd_ua |  |  |  | 1.75 |
| pd | idd_vddpa_ua |  |  |  | 4.976 |
| pdentry | dmax_v |  |  |  | 1.385 |
| pdentry | dmin_v |  |  |  | -0.1181 |
| combiner | g1_60_ms | 5.935 | 5.834 | 5.833 | 5.846 |
| combiner | b1_60_ms | 0.8263 | 1.22 | 1.221 | 0.3787 |
| combiner | g2_60_ms | 6.749 | 8.478 | 8.486 | 5.442 |
| combiner | b2_60_ms | -0.5663 | 1.633 | 1.643 | -2.722 |
| combiner | g1_90_ms | 1.24 | 1.459 | 1.46 | 1.082 |
| combiner | b1_90_ms | 8.674 | 10.7 | 10.71 | 6.861 |
| combiner | g2_90_ms | 2.301 | 2.455 | 2.456 | 2.211 |
| combiner | b2_90_ms | -8.557 | -6.896 | -6.889 | -10.09 |
| branch | dead1_rise_ps | 5.948 | 2.578 | 6.12 | 3.405 |
| branch | dead1_fall_ps | 4.041 | 2.308 | 11.04 | 0.851 |
| branch | dead2_rise_ps | 5.426 | 0.857 | 4.485 | 3.054 |
| branch | dead2_fall_ps | 4.704 | 4.346 | 12.99 | 1.335 |
| branch | cd1_pf | 0.9086 | 0.9253 | 0.9315 | 0.9067 |
| branch | ron1_ohm | 2.087 | 3.101 | 3.423 | 1.793 |
| branch | ron1_level_ohm | 2.23 | 3.657 | 4.003 | 1.882 |
| branch | gp1_low_v | 0.05352 | 0.05966 | 0.06718 | 0.0633 |
| branch | gn1_high_v | 1.136 | 0.9336 | 0.9246 | 1.254 |
| seqflow | setup_slack_slow_ns | 1.397 |  |  |  |
| seqflow | setup_slack_fast_ns | 1.98 |  |  |  |
| seqflow | hold_slack_slow_ns | 0.345 |  |  |  |
| seqflow | hold_slack_fast_ns | 0.087 |  |  |  |
| seqflow | antenna_violations | 0 |  |  |  |
| seqflow | clock_gate_cells | 1 |  |  |  |
| model | model_pout0_dbm | 9.55 | 8.139 | 8.074 | 9.943 |
| model | model_de0_pct | 61.86 | 60.91 | 60.35 | 59.73 |
| model | model_de60_pct | 34.76 | 36.31 | 36.35 | 31.51 |
| model | model_backoff60_db | 5.753 | 5.587 | 5.537 | 5.795 |
| model | model_backoff75_db | 11.08 | 10.48 | 10.38 | 11.22 |
| model | diff30_db | -0.008848 | -0.02081 | -0.02046 | -0.005352 |
| model | diff60_db | -0.02323 | -0.07107 | -0.06675 | -0.01393 |
| model | diff75_db | -0.06386 | -0.2158 | -0.1902 | -0.02647 |
| model | model_null_db | 31.8 | 24.35 | 23.84 | 34.56 |
| model | shift1_ps_per_ma | 0.2874 | 1.463 | 1.483 | 0.131 |
| model | qovl1_fc | 268.3 | 234.4 | 212.9 | 412.2 |
| model | skew_ps | -0.969 | -2.22 | -2.123 | -0.7025 |
| model | jitter_estimate_fs | 18.27 | 31.76 | 41.16 | 14.45 |
| model | rpark1_ohm | 1.544 | 2.159 | 2.472 | 1.582 |
| model | model_single_dbm | 3.578 | 2.273 | 2.212 | 3.936 |
| model | diff_single_db | 0.009709 | 0.05013 | 0.05233 | -0.004965 |
| single | ppa_mw | 4.573 | 2.87 | 2.884 | 5.687 |
| single | pdd_mw | 6.979 | 4.493 | 4.423 | 9.162 |
| single | ptot_mw | 11.55 | 7.363 | 7.307 | 14.85 |
| single | te_pct | 19.69 | 22.66 | 22.51 | 16.69 |
| single | wake_dmax_v | 1.245 | 1.057 | 1.059 | 1.358 |
| single | wake_dmin_v | -0.03715 | -0.05893 | -0.05838 | -0.03657 |
| single | entry_dmax_v | 1.232 | 1.03 | 1.031 | 1.35 |
| single | entry_dmin_v | -0.177 | -0.1388 | -0.1313 | -0.1708 |
| modes | outphase_pout_dbm | 3.806 |  |  |  |
| modes | outphase_ptot_mw | 20.63 |  |  |  |
| modes | outphase_te_pct | 11.64 |  |  |  |
| modes | single_te_pct | 19.74 |  |  |  |

The row `null_90deg` is not met and is out of reach with this architecture. On the extracted core 10 of the 40 samples at slow_cold reach 25 dB; they lie between 20.1 and 30.9 dB (median 23.9 dB), and the systematic null is 22.9 dB there, against the 25 dB that 38 of 40 samples must reach. The CI run of 14bfee9 had 5 of 40 with a systematic null of 23.0 dB. The systematic null hardly moved, so the difference is most likely the fixed-seed draw, which shifts when devices are added to the netlist (here the keeper and the split buffers); that was not checked further. The model puts the systematic null at 24.3 dB and its 40 samples between 19.9 and 31.3 dB. The design notes give the analysis, the four attempts and the null study (`make null-study`), whose best candidate within every other row is the design above: the drivers, the output pair and the driver switches 1.15 times the first cut's, and the combiner solved for Zm = 50 Ω.

Five faults are planted, each a patch applied to a copy. In `signoff/placo.toml`: `driver_stage2_pullup` (the GP chain's stage-2 pull-up at the first schematic's width scaled with the chains, as if the stage-2 widths had not been set on the extracted core, caught by `branch_dead_rise`), `rx_feedback_node` (the receiver's feedback switch with EN on both gates, caught by `rx_startup` at slow_cold), and the logic faults `seq_clamp_early` (the clamps and the drivers' data path released one edge after drv_en instead of two, caught by `seq_bench`) and `seq_mode_ignored` (MODE's synchroniser never loads, so every wake-up is in the outphasing mode, caught by `single_parked`). In `signoff/core.toml`: `strap_vias_short`, caught by LVS. All five are caught in the CI run of a156d5e; `seq_mode_ignored` leaves the parked drain at 1.05 to 1.37 V.

## Using it

The sign-off tool `signoff` is needed; it comes with the machine image and is not part of this repository. Only a final line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`, which CI prints.

Other tools: ngspice 45 with d_cosim, Icarus Verilog 13 or later (the kit's cell models need it), Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` and KLayout for the sequencer's flow, GNU make, Python 3 with its venv module, and the kit's KLayout Python as `$PYTHON_EXE`, which makes the kit's device PCells. The IHP SG13G2 kit must be under `$PDK_ROOT`.

The first `make` creates the project's Python environment in `build/venv` from `requirements.txt` (gdstk draws the core, matplotlib draws the datasheet's plots) and puts it first on the path, so every Python step runs in it, the benches' own `python3` commands included. Where Python has no venv module, it stops and names the package to install (python3-venv). On a machine with the tools above, the two commands below are all the set-up.

Main job, the whole amplifier at typical with its figures and rows:

    make typ

Tests, the measurement code's pytest suite and then the whole sign-off, first of the drawn core (`signoff/core.toml`) and the drawn decoupling (`signoff/pa_decap.toml`), and then of the amplifier (`signoff/placo.toml`):

    make check

How long they take from a fresh clone, the Python environment included (CPU time is user plus system time of every process):

| Command | Cores | Wall time | CPU time | Run |
|---|---|---|---|---|
| `make typ` | 8 | 2 min 49 s | 2.9 min | commit 5b0f84f, nothing else running, 2026-12-21 |
| `make typ` | 2 | 2 min 27 s | 2.4 min | commit 5b0f84f under `taskset -c 2,3`, beside the 2-core `make check`, 2026-12-21 |
| `bash .ci/run` (`make all` and `make check`) | 8 | 12 min 55 s | 90 min | CI run of commit 5b0f84f, nothing else running, 2026-12-21 |
| `bash .ci/run` (`make all` and `make check`) | 8 | 16 min 27 s | 117 min | CI run of commit 14bfee9 (the null study's design), nothing else running, 2026-12-21 |
| `bash .ci/run` (`make all` and `make check`) | 8 | 20 min 28 s | 129 min | CI run of commit a156d5e (the single-branch mode and the drains' keeper), nothing else running, 2026-12-22 |
| `bash .ci/run` (`make all` and `make check`) | 8 | 18 min 41 s | 119 min | CI run of commit df02ed1 (the same design, documents and testbench tidied), nothing else running, 2026-12-22 |
| `bash .ci/run` (`make all` and `make check`) | 8 | 20 min 59 s | 129 min | CI run of commit ac23791 (the package model, the decoupling and the power-on reset), nothing else running, 2026-12-22 |
| `bash .ci/run` (`make all` and `make check`) | 8 | 34 min 41 s | 203 min | CI run of commit 5b57590 (the same design as ac23791), nothing else running, 2026-12-24 |
| `bash .ci/run` (`make all` and `make check`) | 8 | 33 min 41 s | 198.5 min | CI run of commit e806871 (the core's wide metal-2 bands 0.24 µm apart), nothing else running, 2026-12-24 |
| `make check` | 2 | 45 min 46 s | 90 min | commit 5b0f84f under `taskset -c 0,1`, with the 2-core `make typ` beside it in its first minutes, 2026-12-21 |

The runs of 5b0f84f are of the first cut. The null study's design took 30% more CPU time in CI, for reasons not analysed yet. The single-branch mode added about 12 CPU-minutes more: its `single` bench at every corner, the `modes` bench at typ, the model bench's longer whole-circuit run, the long-sleep wake-up at every corner, and the planted fault that reruns `single`. `make typ` and the 2-core `make check` were not timed again on either design. At the CI run's ratio the 2-core `make check` would take about an hour and a quarter. CI may take 120 CPU-minutes on the machine of these runs; the CI run of ac23791 took 129.5 (7689.5 s user and 77.7 s system) and is over that budget, and no cut has been made yet. On 2026-12-24 the same machine ran the CI of 5b57590, whose benches are those of ac23791, in 203.0 CPU-minutes (12082.2 s user and 96.1 s system), and that of e806871 in 198.5 (11821.0 s user and 89.7 s system); the `pd` bench at fast_hot alone took 1010 CPU-seconds on the core of 5b57590 and 942 on that of e806871, run side by side with `signoff sim` that day.

`make` alone builds the sequencer for d_cosim, its gate netlist from the flow's synthesis and that netlist's SPICE on the kit's cells (`make seq`, for the `pd` bench), the phase sources from the signal component separator (`placo/scs.py`), the core's layout (`build/layout/core.gds`) and its extracted netlist with each device's fingers merged (`build/layout/core.spice`), which every bench simulates, and the same two for the pairs' decoupling (`build/layout/pa_decap.gds` and `build/layout/pa_decap.spice`, its MIM units and resistors merged into one instance for each bank). `make crossings` runs the block benches at the crossings of the specification's ranges, outside CI. `make null-study` redraws, extracts and runs each candidate of `study/null_candidates.toml` in its own copy of the project, also outside CI, and writes its table into the design notes. Each copy takes the scaled devices and the combiner from the study's base commit and everything else from the working tree; it has not been run again since the single-branch mode and the drains' keeper were added, and only its preparation step was checked on the adopted candidate. `build/venv/bin/python3 scripts/datasheet.py PROJECT` writes `doc/datasheet.rst` and its plots from the sign-off run in the checkout PROJECT, and `make seq` and `bash flow/seqflow.sh` build and route the sequencer on their own. `.ci/run` installs what CI needs and runs `make all` and `make check`.

## Documents

- `doc/datasheet.rst`: the datasheet, written by `scripts/datasheet.py` from one sign-off run, with its plots.
- `doc/design_notes.rst`: sizing, the device tables, the measured k and the recomputed budget, the drawn core and what its extraction changes, the crossings, the model with its parameters and its agreement with the transistors, the sequencer with its testbench, reset test, flow and sleep current, and the design failures met with their fixes.
- `doc/design_review.rst`: the review findings on the architecture and on the first cut, with their fixes and the runs that cover them.
