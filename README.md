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
| `placo` | `circuits/placo.sp` | the top level, with estimated wiring between the blocks and the sequencer |
| `wake_seq` | `rtl/wake_seq.sv`, `flow/` | wake-up and sleep-entry sequencer with the kit's clock gate, a clock request that stops the clock at the pin in sleep, and a power-on reset input; MODE passes its own synchroniser and sets each branch's PARK and RXEN for the wake-up; its stock OpenROAD flow |
| model | `placo/model.py`, `placo/modelbench.py` | the two branches as switched sources behind their resistance into the combiner's two-port, with AM-PM from the current at the edge and switching loss; parameters from block runs at the same corner |

## Results

The core is drawn (`layout/core.py`, picture in `doc/core_layout.png`) and passes the kit's DRC, LVS and extraction in `signoff run signoff/core.toml`, which ends SIGNOFF PASS. Every bench that holds the core simulates its extracted netlist; the receivers, `pd_ctl` and the combiner are schematics. The sequencer runs as RTL in d_cosim, except in the `pd` bench, which runs its gate netlist on the kit's cell SPICE. The figures below were made by the CI run of commit 14bfee9 in a fresh clone (`bash .ci/run`, 2026-12-21, 16 minutes and 117 CPU-minutes on 8 cores), and the tables were written from that run's `build/signoff/*/spec` folders by `python3 scripts/results_table.py`. The datasheet, `doc/datasheet.rst`, was generated from the same run by `build/venv/bin/python3 scripts/datasheet.py`. The one row that is not met is listed with its reason in `signoff/pending`.

Each figure names its view. The model (`placo/model.py`) takes its parameters from block runs on the extracted core at the same corner, and its rows compare its output power at 30, 60 and 75 degrees, normalised to 0 degrees, with the whole circuit's in the same command bench; `err` is the magnitude of the difference and `diff` below gives its sign. The model's jitter figure is an estimate from `.noise` at mid-swing, because ngspice has no periodic noise analysis. The logic rows come from the sequencer's testbench and reset test in Icarus, on the RTL and on the gate netlist, and from its routed block in the stock OpenROAD flow, timed at the slow (1.08 V) and fast (1.32 V) Liberty corners with a 5% derate; the 1.0 V end of the supply is covered by the cosimulation alone.

Row of the drawn core alone (`signoff/core.toml`, `branch` bench on the extracted core, leading pair's on-resistance at 10 mA with its gates at the levels its own driver sets, at most 5.5 Ω):

| Row | Corner | Value | Unit | View |
|---|---|---|---|---|
| branch_ron | typ | 2.23 | ohm | extracted core |
| branch_ron | slow_cold | 3.657 | ohm | extracted core |
| branch_ron | fast_hot | 1.882 | ohm | extracted core |

Rows of the specification and of the project (`signoff/placo.toml`), worst value at each corner (a mismatch row gives its statistic, or the range of its samples):

| Row | Corner | Value | Unit | View |
|---|---|---|---|---|
| pout_0deg | typ | 9.542 | dBm | extracted core, other blocks schematic |
| pout_0deg | slow_cold | 8.1 | dBm | extracted core, other blocks schematic |
| pout_0deg | slow_hot | 8.033 | dBm | extracted core, other blocks schematic |
| pout_0deg | fast_hot | 9.948 | dBm | extracted core, other blocks schematic |
| drain_eff_0deg | typ | 63.44 | % | extracted core, other blocks schematic |
| drain_eff_0deg | slow_cold | 65.07 | % | extracted core, other blocks schematic |
| drain_eff_0deg | slow_hot | 64.29 | % | extracted core, other blocks schematic |
| drain_eff_0deg | fast_hot | 60.19 | % | extracted core, other blocks schematic |
| drain_eff_60deg | typ | 36.44 | % | extracted core, other blocks schematic |
| drain_eff_60deg | slow_cold | 40.96 | % | extracted core, other blocks schematic |
| drain_eff_60deg | slow_hot | 40.77 | % | extracted core, other blocks schematic |
| drain_eff_60deg | fast_hot | 31.92 | % | extracted core, other blocks schematic |
| supply_power_0deg | typ | 28.15 | mW | extracted core, other blocks schematic |
| function_typ | typ | 5.733 | dB | extracted core, other blocks schematic |
| function | typ | 5.733 | dB | extracted core, other blocks schematic |
| function | slow_cold | 5.523 | dB | extracted core, other blocks schematic |
| function | slow_hot | 5.477 | dB | extracted core, other blocks schematic |
| function | fast_hot | 5.783 | dB | extracted core, other blocks schematic |
| pd_current | fast_hot | 6.419 | uA | extracted core, sequencer's gate netlist, other blocks schematic |
| wake_time | typ | 32.5 | ns | extracted core, other blocks schematic |
| wake_time | slow_cold | 33.75 | ns | extracted core, other blocks schematic |
| wake_time | slow_hot | 33.75 | ns | extracted core, other blocks schematic |
| wake_time | fast_hot | 32.5 | ns | extracted core, other blocks schematic |
| null_90deg | slow_cold, mean of 40 samples | 0.125 | share | extracted core, other blocks schematic |
| rx_stability | typ | 63.8 | deg | schematic |
| rx_stability | slow_cold | 72.15 | deg | schematic |
| rx_stability | slow_hot | 67.8 | deg | schematic |
| rx_stability | fast_hot | 70.33 | deg | schematic |
| rx_startup | typ | 2.431 | ns | schematic |
| rx_startup | slow_cold | 3.705 | ns | schematic |
| rx_startup | slow_hot | 4.432 | ns | schematic |
| rx_startup | fast_hot | 2.424 | ns | schematic |
| model_30deg | typ | 0.008592 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_30deg | slow_cold | 0.01843 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_30deg | slow_hot | 0.01857 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_30deg | fast_hot | 0.00529 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_60deg | typ | 0.02234 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_60deg | slow_cold | 0.06568 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_60deg | slow_hot | 0.0616 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_60deg | fast_hot | 0.01363 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_75deg | typ | 0.05837 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_75deg | slow_cold | 0.191 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_75deg | slow_hot | 0.1647 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_75deg | fast_hot | 0.02358 | dB | model against the whole circuit (extracted core), parameters from block runs |
| seq_bench | typ | 0 | count | logic: RTL and gate netlist |
| seq_reset | typ | 0 | count | logic: RTL and gate netlist |
| seq_setup_slack | typ | 1.336 | ns | logic: routed block |
| seq_hold_slack | typ | 0.095 | ns | logic: routed block |
| seq_route | typ | 0 | count | logic: routed block |
| drain_eff_0deg_stretch | typ | 63.44 | % | extracted core, other blocks schematic |
| null_model_stretch | slow_cold, 40 samples | 19.92 to 31.3 | dB | model, parameters from block runs on the extracted core |
| pd_entry_high | fast_hot | 1.389 | V | extracted core, other blocks schematic |
| pd_entry_low | fast_hot | -0.1174 | V | extracted core, other blocks schematic |
| pd_pulse_high | fast_hot | 1.389 | V | extracted core, other blocks schematic |
| pd_pulse_low | fast_hot | -0.1174 | V | extracted core, other blocks schematic |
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
| wake_after_sleep | slow_cold | 33.75 | ns | extracted core, other blocks schematic |
| wake_after_sleep | fast_hot | 32.5 | ns | extracted core, other blocks schematic |
| wake_after_sleep_high | slow_cold | 0.2288 | V | extracted core, other blocks schematic |
| wake_after_sleep_high | fast_hot | 0.009723 | V | extracted core, other blocks schematic |
| wake_after_sleep_low | slow_cold | 0.2223 | V | extracted core, other blocks schematic |
| wake_after_sleep_low | fast_hot | 0.2557 | V | extracted core, other blocks schematic |
| branch_dead_rise | typ | 5.426 | ps | extracted core |
| branch_dead_rise | slow_cold | 0.857 | ps | extracted core |
| branch_dead_rise | slow_hot | 4.485 | ps | extracted core |
| branch_dead_rise | fast_hot | 3.054 | ps | extracted core |
| branch_dead_fall | typ | 4.041 | ps | extracted core |
| branch_dead_fall | slow_cold | 2.308 | ps | extracted core |
| branch_dead_fall | slow_hot | 11.04 | ps | extracted core |
| branch_dead_fall | fast_hot | 0.851 | ps | extracted core |
| null_systematic | typ | 30.97 | dB | extracted core, other blocks schematic |
| null_systematic | slow_cold | 22.96 | dB | extracted core, other blocks schematic |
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

Figures the design review asks for, from the same run. Dead times are at mid-swing over the 0-degree window (positive means no overlap). The overlap charge `qovl` of `outphase` is read from the pairs' supply and ground currents, which also carry displacement currents, so it reads far above the channels' true overlap; the model's `qovl1_fc` is the supply energy per cycle at zero load current less the drain charge, with the load's energy taken out (see the design notes). The combiner admittances are each branch's input admittance with ideal drives; the ideal Chireix values are 6.25 mS and 0 at 60 degrees, and 0 and ±10.83 mS at 90 degrees. `wakesleep` gives the drain and switched-ground voltages of a long sleep and the drains' extremes while waking from them.

| Bench | Figure | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| outphase | dead1_rise_ps | 5.811 | 4.565 | 7.968 | 3.116 |
| outphase | dead1_fall_ps | 3.934 | 2.119 | 11 | 0.7838 |
| outphase | dead2_rise_ps | 5.535 | 3.162 | 6.939 | 2.859 |
| outphase | dead2_fall_ps | 4.615 | 3.768 | 13.21 | 1.254 |
| outphase | qovl1_fc | 992.5 | 807.3 | 765.9 | 1076 |
| outphase | qovl2_fc | 726.2 | 546.7 | 511 | 787.1 |
| outphase | ptot0_mw | 28.15 | 18.89 | 18.72 | 34.75 |
| null | null_db | 30.97 | 22.96 |  |  |
| wake | ipa_peak_ma | 1.19 | 3.048 | 2.569 | 1.732 |
| wake | first_edge_ns | 31.41 | 32.96 | 32.94 | 31.09 |
| wakesleep | sleep_d1_v |  | 0.7436 |  | 1.162 |
| wakesleep | sleep_vssp1_v |  | 0.8868 |  | 1.189 |
| wakesleep | wake_dmax_v |  | 1.071 |  | 1.61 |
| wakesleep | wake_dmin_v |  | -0.07773 |  | -0.0443 |
| pd | idd_vdd_ua |  |  |  | 1.484 |
| pd | idd_vddpa_ua |  |  |  | 4.935 |
| pdentry | dmax_v |  |  |  | 1.389 |
| pdentry | dmin_v |  |  |  | -0.1174 |
| combiner | g1_60_ms | 5.935 | 5.834 | 5.833 | 5.846 |
| combiner | b1_60_ms | 0.4116 | 0.805 | 0.8066 | -0.03594 |
| combiner | g2_60_ms | 6.749 | 8.478 | 8.486 | 5.442 |
| combiner | b2_60_ms | -0.981 | 1.219 | 1.228 | -3.136 |
| combiner | g1_90_ms | 1.24 | 1.459 | 1.46 | 1.082 |
| combiner | b1_90_ms | 8.259 | 10.29 | 10.29 | 6.446 |
| combiner | g2_90_ms | 2.301 | 2.455 | 2.456 | 2.211 |
| combiner | b2_90_ms | -8.971 | -7.311 | -7.303 | -10.5 |
| branch | dead1_rise_ps | 5.948 | 2.578 | 6.12 | 3.405 |
| branch | dead1_fall_ps | 4.041 | 2.308 | 11.04 | 0.851 |
| branch | dead2_rise_ps | 5.426 | 0.857 | 4.485 | 3.054 |
| branch | dead2_fall_ps | 4.704 | 4.346 | 12.99 | 1.335 |
| branch | cd1_pf | 0.9086 | 0.9253 | 0.9315 | 0.9067 |
| branch | ron1_ohm | 2.087 | 3.101 | 3.423 | 1.793 |
| branch | ron1_level_ohm | 2.23 | 3.657 | 4.003 | 1.882 |
| branch | gp1_low_v | 0.05352 | 0.05966 | 0.06718 | 0.0633 |
| branch | gn1_high_v | 1.136 | 0.9336 | 0.9246 | 1.254 |
| seqflow | setup_slack_slow_ns | 1.336 |  |  |  |
| seqflow | setup_slack_fast_ns | 1.957 |  |  |  |
| seqflow | hold_slack_slow_ns | 0.367 |  |  |  |
| seqflow | hold_slack_fast_ns | 0.095 |  |  |  |
| seqflow | antenna_violations | 0 |  |  |  |
| seqflow | clock_gate_cells | 1 |  |  |  |
| model | model_pout0_dbm | 9.55 | 8.139 | 8.074 | 9.943 |
| model | model_de0_pct | 61.86 | 60.91 | 60.35 | 59.73 |
| model | model_de60_pct | 34.76 | 36.31 | 36.35 | 31.51 |
| model | model_backoff60_db | 5.753 | 5.587 | 5.537 | 5.795 |
| model | model_backoff75_db | 11.08 | 10.48 | 10.38 | 11.22 |
| model | diff30_db | -0.008592 | -0.01843 | -0.01857 | -0.00529 |
| model | diff60_db | -0.02234 | -0.06568 | -0.0616 | -0.01363 |
| model | diff75_db | -0.05837 | -0.191 | -0.1647 | -0.02358 |
| model | model_null_db | 31.8 | 24.35 | 23.84 | 34.56 |
| model | shift1_ps_per_ma | 0.2874 | 1.463 | 1.483 | 0.131 |
| model | qovl1_fc | 268.3 | 234.4 | 212.9 | 412.2 |
| model | skew_ps | -0.969 | -2.22 | -2.123 | -0.7025 |
| model | jitter_estimate_fs | 18.27 | 31.76 | 41.16 | 14.45 |

The row `null_90deg` is not met and is out of reach with this architecture. On the extracted core 5 of the 40 samples at slow_cold reach 25 dB; they lie between 19.6 and 31.7 dB (median 22.8 dB), and the systematic null is 23.0 dB there, against the 25 dB that 38 of 40 samples must reach. The model puts the systematic null at 24.3 dB and its 40 samples between 19.9 and 31.3 dB. The design notes give the analysis, the four attempts and the null study (`make null-study`), whose best candidate within every other row is the design above: the drivers, the output pair and the driver switches 1.15 times the first cut's, and the combiner solved for Zm = 50 Ω.

Four faults are planted, each a patch applied to a copy, and all four are caught. In `signoff/placo.toml`: `driver_stage2_pullup` (the GP chain's stage-2 pull-up at the first schematic's width scaled with the chains, as if the stage-2 widths had not been set on the extracted core, caught by `branch_dead_rise`), `rx_feedback_node` (the receiver's feedback switch with EN on both gates, caught by `rx_startup` at slow_cold) and the logic fault `seq_clamp_early` (the clamps and the drivers' data path released one edge after drv_en instead of two, caught by `seq_bench`). In `signoff/core.toml`: `strap_vias_short`, caught by LVS.

## Using it

The sign-off tool `signoff` is needed; it comes with the machine image and is not part of this repository. Only a final line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`, which CI prints.

Other tools: ngspice 45 with d_cosim, Icarus Verilog 13 or later (the kit's cell models need it), Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` and KLayout for the sequencer's flow, GNU make, Python 3 with its venv module, and the kit's KLayout Python as `$PYTHON_EXE`, which makes the kit's device PCells. The IHP SG13G2 kit must be under `$PDK_ROOT`.

The first `make` creates the project's Python environment in `build/venv` from `requirements.txt` (gdstk draws the core, matplotlib draws the datasheet's plots) and puts it first on the path, so every Python step runs in it, the benches' own `python3` commands included. Where Python has no venv module, it stops and names the package to install (python3-venv). On a machine with the tools above, the two commands below are all the set-up.

Main job, the whole amplifier at typical with its figures and rows:

    make typ

Tests, the measurement code's pytest suite and then the whole sign-off, first of the drawn core (`signoff/core.toml`) and then of the amplifier (`signoff/placo.toml`):

    make check

How long they take from a fresh clone, the Python environment included (CPU time is user plus system time of every process):

| Command | Cores | Wall time | CPU time | Run |
|---|---|---|---|---|
| `make typ` | 8 | 2 min 49 s | 2.9 min | commit 5b0f84f, nothing else running, 2026-12-21 |
| `make typ` | 2 | 2 min 27 s | 2.4 min | commit 5b0f84f under `taskset -c 2,3`, beside the 2-core `make check`, 2026-12-21 |
| `bash .ci/run` (`make all` and `make check`) | 8 | 12 min 55 s | 90 min | CI run of commit 5b0f84f, nothing else running, 2026-12-21 |
| `bash .ci/run` (`make all` and `make check`) | 8 | 16 min 27 s | 117 min | CI run of commit 14bfee9 (the null study's design), nothing else running, 2026-12-21 |
| `make check` | 2 | 45 min 46 s | 90 min | commit 5b0f84f under `taskset -c 0,1`, with the 2-core `make typ` beside it in its first minutes, 2026-12-21 |

The runs of 5b0f84f are of the first cut. The null study's design took 30% more CPU time in CI, for reasons not analysed yet, and `make typ` and the 2-core `make check` were not timed again on it. At that ratio the 2-core `make check` would take about an hour.

`make` alone builds the sequencer for d_cosim, its gate netlist from the flow's synthesis and that netlist's SPICE on the kit's cells (`make seq`, for the `pd` bench), the phase sources from the signal component separator (`placo/scs.py`), the core's layout (`build/layout/core.gds`) and its extracted netlist with each device's fingers merged (`build/layout/core.spice`), which every bench simulates. `make crossings` runs the block benches at the crossings of the specification's ranges, outside CI. `make null-study` redraws, extracts and runs each candidate of `study/null_candidates.toml` in its own copy of the project, also outside CI, and writes its table into the design notes. `build/venv/bin/python3 scripts/datasheet.py PROJECT` writes `doc/datasheet.rst` and its plots from the sign-off run in the checkout PROJECT, and `make seq` and `bash flow/seqflow.sh` build and route the sequencer on their own. `.ci/run` installs what CI needs and runs `make all` and `make check`.

## Documents

- `doc/datasheet.rst`: the datasheet, written by `scripts/datasheet.py` from one sign-off run, with its plots.
- `doc/design_notes.rst`: sizing, the device tables, the measured k and the recomputed budget, the drawn core and what its extraction changes, the crossings, the model with its parameters and its agreement with the transistors, the sequencer with its testbench, reset test, flow and sleep current, and the design failures met with their fixes.
- `doc/design_review.rst`: the review findings on the architecture and on the first cut, with their fixes and the runs that cover them.
