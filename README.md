# Placo

Placo is an 800 MHz Chireix outphasing transmit amplifier macro on IHP SG13G2, for the radio of a wearable health patch. Two constant-envelope square waves, S1 and S2, each drive a voltage-mode class-D branch, and a lumped quarter-wave Chireix combiner sums the two branches into 50 Ω. S1 leads S2 by twice the output angle θ, so the output power follows cos²θ: full at 0 degrees, 6 dB down at 60 degrees and nulled at 90 degrees. The macro runs from one 1.0 to 1.32 V rail over −20 to 85 C, sleeps between bursts with the rail connected, and wakes on a fixed sequence.

```
                    ┌────────────── core (drawn cell) ──────────────┐
 S1 ─50Ω─┤rx├─ IN1 ─┤ drv ─ GP1/GN1 ─ pa_stage ─────────────────────├─ D1 ─┐
                    │ gate clamps on GP1, GN1, GP2, GN2              │      ├─┤combiner├─ OUT ── 50 Ω
 S2 ─50Ω─┤rx├─ IN2 ─┤ drv ─ GP2/GN2 ─ pa_stage ─────────────────────├─ D2 ─┘
                    └──── EN, PARK, CLAMPP, VDDN1/2, VSSP1/2 ───────┘
                                          │
 PD, CLK ─┤pd_ctl├─ wake_seq (RTL in d_cosim, or its gate netlist) ─┤pd_ctl├
          pd_ctl: power-on reset, clock input gated by the sequencer's request, sequencer buffers,
          driver power switches and their decoupling
```

| Block | File | Contents |
|---|---|---|
| `rx` | `circuits/rx.sp` | cmim-coupled inverter self-biased by an rsil resistor, restoring inverter, footer for sleep, with the bias opened and the coupling capacitor bypassed in sleep so its input stays within the rails |
| `drv` | `circuits/drv.sp` | two tapered chains per branch with strong last stages, dead time from second-stage timing, EN and PARK gating |
| `pa_stage` | `circuits/pa_stage.sp` | class-D inverter pair in sg13_lv at minimum length, shared-drain fingers |
| `pd_ctl` | `circuits/pd_ctl.sp` | power-on reset, clock input NAND with the sequencer's clock request, sequencer buffers, driver header and footer with their decoupling |
| `combiner` | `circuits/combiner.sp`, `placo/combiner_design.py` | two T-section quarter-wave lines, drain tuning with the Chireix compensation, a DC block in each branch; the netlist is written by the module for Zm = 50 Ω and the pair's drain capacitance |
| inductor model | `circuits/lq15.sp` | Q = 15 at 800 MHz with the substrate capacitance of a TopMetal2 spiral |
| `core` | `circuits/core.sp`, `layout/core.py` | the drawn cell: both branches' `drv` and `pa_stage` with the four gate clamps, each pair on its own supply and ground ports |
| `placo` | `circuits/placo.sp` | the top level, with estimated wiring between the blocks and the sequencer |
| `wake_seq` | `rtl/wake_seq.sv`, `flow/` | wake-up and sleep-entry sequencer with the kit's clock gate, a clock request that stops the clock at the pin in sleep, and a power-on reset input; its stock OpenROAD flow |
| model | `placo/model.py`, `placo/modelbench.py` | the two branches as switched sources behind their resistance into the combiner's two-port, with AM-PM from the current at the edge and switching loss; parameters from block runs at the same corner |

## Results

The core is drawn (`layout/core.py`, picture in `doc/core_layout.png`) and passes the kit's DRC, LVS and extraction in `signoff run signoff/core.toml`, which ends SIGNOFF PASS. Every bench that holds the core simulates its extracted netlist; the receivers, `pd_ctl` and the combiner are schematics. The sequencer runs as RTL in d_cosim, except in the `pd` bench, which runs its gate netlist on the kit's cell SPICE. The figures below were made by the CI run of commit 5b0f84f in a fresh clone (`bash .ci/run`, 2026-12-21, 13 minutes and 90 CPU-minutes on 8 cores), and the tables were written from that run's `build/signoff/*/spec` folders by `python3 scripts/results_table.py`. The datasheet, `doc/datasheet.rst`, was generated from the same run by `build/venv/bin/python3 scripts/datasheet.py`. The one row that is not met is listed with its reason in `signoff/pending`.

Each figure names its view. The model (`placo/model.py`) takes its parameters from block runs on the extracted core at the same corner, and its rows compare its output power at 30, 60 and 75 degrees, normalised to 0 degrees, with the whole circuit's in the same command bench; `err` is the magnitude of the difference and `diff` below gives its sign. The model's jitter figure is an estimate from `.noise` at mid-swing, because ngspice has no periodic noise analysis. The logic rows come from the sequencer's testbench and reset test in Icarus, on the RTL and on the gate netlist, and from its routed block in the stock OpenROAD flow, timed at the slow (1.08 V) and fast (1.32 V) Liberty corners with a 5% derate; the 1.0 V end of the supply is covered by the cosimulation alone.

Row of the drawn core alone (`signoff/core.toml`, `branch` bench on the extracted core, leading pair's on-resistance at 10 mA with its gates at the levels its own driver sets, at most 5.5 Ω):

| Row | Corner | Value | Unit | View |
|---|---|---|---|---|
| branch_ron | typ | 2.577 | ohm | extracted core |
| branch_ron | slow_cold | 4.263 | ohm | extracted core |
| branch_ron | fast_hot | 2.17 | ohm | extracted core |

Rows of the specification and of the project (`signoff/placo.toml`), worst value at each corner (a mismatch row gives its statistic, or the range of its samples):

| Row | Corner | Value | Unit | View |
|---|---|---|---|---|
| pout_0deg | typ | 10.25 | dBm | extracted core, other blocks schematic |
| pout_0deg | slow_cold | 8.589 | dBm | extracted core, other blocks schematic |
| pout_0deg | slow_hot | 8.501 | dBm | extracted core, other blocks schematic |
| pout_0deg | fast_hot | 10.67 | dBm | extracted core, other blocks schematic |
| drain_eff_0deg | typ | 65.98 | % | extracted core, other blocks schematic |
| drain_eff_0deg | slow_cold | 64.58 | % | extracted core, other blocks schematic |
| drain_eff_0deg | slow_hot | 63.57 | % | extracted core, other blocks schematic |
| drain_eff_0deg | fast_hot | 64.14 | % | extracted core, other blocks schematic |
| drain_eff_60deg | typ | 42.56 | % | extracted core, other blocks schematic |
| drain_eff_60deg | slow_cold | 47.12 | % | extracted core, other blocks schematic |
| drain_eff_60deg | slow_hot | 46.7 | % | extracted core, other blocks schematic |
| drain_eff_60deg | fast_hot | 38.22 | % | extracted core, other blocks schematic |
| supply_power_0deg | typ | 28.31 | mW | extracted core, other blocks schematic |
| function_typ | typ | 5.6 | dB | extracted core, other blocks schematic |
| function | typ | 5.6 | dB | extracted core, other blocks schematic |
| function | slow_cold | 5.204 | dB | extracted core, other blocks schematic |
| function | slow_hot | 5.147 | dB | extracted core, other blocks schematic |
| function | fast_hot | 5.68 | dB | extracted core, other blocks schematic |
| pd_current | fast_hot | 5.836 | uA | extracted core, sequencer's gate netlist, other blocks schematic |
| wake_time | typ | 32.5 | ns | extracted core, other blocks schematic |
| wake_time | slow_cold | 33.75 | ns | extracted core, other blocks schematic |
| wake_time | slow_hot | 33.75 | ns | extracted core, other blocks schematic |
| wake_time | fast_hot | 32.5 | ns | extracted core, other blocks schematic |
| null_90deg | slow_cold, mean of 40 samples | 0.025 | share | extracted core, other blocks schematic |
| rx_stability | typ | 63.8 | deg | schematic |
| rx_stability | slow_cold | 72.15 | deg | schematic |
| rx_stability | slow_hot | 67.8 | deg | schematic |
| rx_stability | fast_hot | 70.33 | deg | schematic |
| rx_startup | typ | 2.431 | ns | schematic |
| rx_startup | slow_cold | 3.705 | ns | schematic |
| rx_startup | slow_hot | 4.432 | ns | schematic |
| rx_startup | fast_hot | 2.424 | ns | schematic |
| model_30deg | typ | 0.007806 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_30deg | slow_cold | 0.0248 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_30deg | slow_hot | 0.02257 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_30deg | fast_hot | 0.004282 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_60deg | typ | 0.01906 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_60deg | slow_cold | 0.08516 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_60deg | slow_hot | 0.07385 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_60deg | fast_hot | 0.01034 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_75deg | typ | 0.06732 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_75deg | slow_cold | 0.2931 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_75deg | slow_hot | 0.2393 | dB | model against the whole circuit (extracted core), parameters from block runs |
| model_75deg | fast_hot | 0.01868 | dB | model against the whole circuit (extracted core), parameters from block runs |
| seq_bench | typ | 0 | count | logic: RTL and gate netlist |
| seq_reset | typ | 0 | count | logic: RTL and gate netlist |
| seq_setup_slack | typ | 1.336 | ns | logic: routed block |
| seq_hold_slack | typ | 0.095 | ns | logic: routed block |
| seq_route | typ | 0 | count | logic: routed block |
| drain_eff_0deg_stretch | typ | 65.98 | % | extracted core, other blocks schematic |
| null_model_stretch | slow_cold, 40 samples | 18 to 24.64 | dB | model, parameters from block runs on the extracted core |
| pd_entry_high | fast_hot | 1.402 | V | extracted core, other blocks schematic |
| pd_entry_low | fast_hot | -0.1405 | V | extracted core, other blocks schematic |
| pd_pulse_high | fast_hot | 1.402 | V | extracted core, other blocks schematic |
| pd_pulse_low | fast_hot | -0.1405 | V | extracted core, other blocks schematic |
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
| wake_after_sleep_high | slow_cold | 0.2081 | V | extracted core, other blocks schematic |
| wake_after_sleep_high | fast_hot | 0.1315 | V | extracted core, other blocks schematic |
| wake_after_sleep_low | slow_cold | 0.1865 | V | extracted core, other blocks schematic |
| wake_after_sleep_low | fast_hot | 0.2379 | V | extracted core, other blocks schematic |
| branch_dead_rise | typ | 9.149 | ps | extracted core |
| branch_dead_rise | slow_cold | 8.495 | ps | extracted core |
| branch_dead_rise | slow_hot | 10.7 | ps | extracted core |
| branch_dead_rise | fast_hot | 5.202 | ps | extracted core |
| branch_dead_fall | typ | 6.983 | ps | extracted core |
| branch_dead_fall | slow_cold | 13.88 | ps | extracted core |
| branch_dead_fall | slow_hot | 21.31 | ps | extracted core |
| branch_dead_fall | fast_hot | 2.396 | ps | extracted core |
| null_systematic | typ | 27.46 | dB | extracted core, other blocks schematic |
| null_systematic | slow_cold | 18.92 | dB | extracted core, other blocks schematic |
| combiner_backoff | typ | 6.021 | dB | schematic |
| combiner_backoff | slow_cold | 6.021 | dB | schematic |
| combiner_backoff | slow_hot | 6.021 | dB | schematic |
| combiner_backoff | fast_hot | 6.021 | dB | schematic |
| branch_dead_time | typ | 9.718 | ps | extracted core |
| branch_dead_time | slow_cold | 10.41 | ps | extracted core |
| branch_dead_time | slow_hot | 12.46 | ps | extracted core |
| branch_dead_time | fast_hot | 5.58 | ps | extracted core |
| branch1_dead_rise_mismatch | fast_hot, sigma of 40 samples | 3.836 | ps | extracted core |
| branch1_dead_rise_mismatch | slow_cold, sigma of 40 samples | 9.459 | ps | extracted core |
| branch1_dead_fall_mismatch | fast_hot, sigma of 40 samples | 4.632 | ps | extracted core |
| branch1_dead_fall_mismatch | slow_cold, sigma of 40 samples | 11.2 | ps | extracted core |
| branch1_overlap_mismatch | fast_hot, sigma of 40 samples | 32.69 | fC | extracted core |
| branch1_overlap_mismatch | slow_cold, sigma of 40 samples | 36.06 | fC | extracted core |
| branch2_dead_rise_mismatch | fast_hot, sigma of 40 samples | 4.626 | ps | extracted core |
| branch2_dead_rise_mismatch | slow_cold, sigma of 40 samples | 10.37 | ps | extracted core |
| branch2_dead_fall_mismatch | fast_hot, sigma of 40 samples | 4.054 | ps | extracted core |
| branch2_dead_fall_mismatch | slow_cold, sigma of 40 samples | 8.582 | ps | extracted core |
| branch2_overlap_mismatch | fast_hot, sigma of 40 samples | 29.61 | fC | extracted core |
| branch2_overlap_mismatch | slow_cold, sigma of 40 samples | 23.94 | fC | extracted core |

Figures the design review asks for, from the same run. Dead times are at mid-swing over the 0-degree window (positive means no overlap). The overlap charge `qovl` of `outphase` is read from the pairs' supply and ground currents, which also carry displacement currents, so it reads far above the channels' true overlap; the model's `qovl1_fc` is the supply energy per cycle at zero load current less the drain charge, with the load's energy taken out (see the design notes). The combiner admittances are each branch's input admittance with ideal drives; the ideal Chireix values are 6.25 mS and 0 at 60 degrees, and 0 and ±10.83 mS at 90 degrees. `wakesleep` gives the drain and switched-ground voltages of a long sleep and the drains' extremes while waking from them.

| Bench | Figure | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| outphase | dead1_rise_ps | 9.611 | 12.29 | 14.27 | 5.304 |
| outphase | dead1_fall_ps | 6.855 | 14.99 | 22.48 | 2.298 |
| outphase | dead2_rise_ps | 9.65 | 11.88 | 14.27 | 5.127 |
| outphase | dead2_fall_ps | 7.794 | 17.58 | 25.88 | 2.827 |
| outphase | qovl1_fc | 863.3 | 735 | 695.2 | 946.4 |
| outphase | qovl2_fc | 592.9 | 397.4 | 371.7 | 649.4 |
| outphase | ptot0_mw | 28.31 | 19.05 | 18.88 | 34.32 |
| null | null_db | 27.46 | 18.92 |  |  |
| wake | ipa_peak_ma | 0.9644 | 2.552 | 2.141 | 1.467 |
| wake | first_edge_ns | 31.42 | 32.99 | 32.96 | 31.25 |
| wakesleep | sleep_d1_v |  | 0.7589 |  | 1.192 |
| wakesleep | sleep_vssp1_v |  | 0.882 |  | 1.183 |
| wakesleep | wake_dmax_v |  | 1.092 |  | 1.488 |
| wakesleep | wake_dmin_v |  | -0.1135 |  | -0.06214 |
| pd | idd_vdd_ua |  |  |  | 1.443 |
| pd | idd_vddpa_ua |  |  |  | 4.393 |
| pdentry | dmax_v |  |  |  | 1.402 |
| pdentry | dmin_v |  |  |  | -0.1405 |
| combiner | g1_60_ms | 7.272 | 6.961 | 6.958 | 7.24 |
| combiner | b1_60_ms | 1.105 | 1.634 | 1.637 | 0.5335 |
| combiner | g2_60_ms | 8.116 | 10.51 | 10.52 | 6.315 |
| combiner | b2_60_ms | -0.855 | 1.698 | 1.709 | -3.443 |
| combiner | g1_90_ms | 1.493 | 1.789 | 1.79 | 1.281 |
| combiner | b1_90_ms | 10.82 | 13.54 | 13.55 | 8.392 |
| combiner | g2_90_ms | 2.596 | 2.785 | 2.786 | 2.489 |
| combiner | b2_90_ms | -10.71 | -8.734 | -8.726 | -12.53 |
| branch | dead1_rise_ps | 9.718 | 10.41 | 12.46 | 5.58 |
| branch | dead1_fall_ps | 6.983 | 13.88 | 21.31 | 2.396 |
| branch | dead2_rise_ps | 9.149 | 8.495 | 10.7 | 5.202 |
| branch | dead2_fall_ps | 7.701 | 16.15 | 23.51 | 2.903 |
| branch | cd1_pf | 0.7979 | 0.8125 | 0.8178 | 0.795 |
| branch | ron1_ohm | 2.41 | 3.608 | 3.977 | 2.067 |
| branch | ron1_level_ohm | 2.577 | 4.263 | 4.661 | 2.17 |
| branch | gp1_low_v | 0.05332 | 0.05792 | 0.06545 | 0.06383 |
| branch | gn1_high_v | 1.136 | 0.9335 | 0.9245 | 1.253 |
| seqflow | setup_slack_slow_ns | 1.336 |  |  |  |
| seqflow | setup_slack_fast_ns | 1.957 |  |  |  |
| seqflow | hold_slack_slow_ns | 0.367 |  |  |  |
| seqflow | hold_slack_fast_ns | 0.095 |  |  |  |
| seqflow | antenna_violations | 0 |  |  |  |
| seqflow | clock_gate_cells | 1 |  |  |  |
| model | model_pout0_dbm | 10.26 | 8.65 | 8.557 | 10.67 |
| model | model_de0_pct | 63.82 | 59.66 | 58.98 | 63.14 |
| model | model_de60_pct | 39.97 | 40.48 | 40.16 | 37.23 |
| model | model_backoff60_db | 5.618 | 5.288 | 5.219 | 5.689 |
| model | model_backoff75_db | 10.76 | 9.775 | 9.657 | 10.98 |
| model | diff30_db | -0.007806 | -0.0248 | -0.02257 | -0.004282 |
| model | diff60_db | -0.01906 | -0.08516 | -0.07385 | -0.01034 |
| model | diff75_db | -0.06732 | -0.2931 | -0.2393 | -0.01868 |
| model | model_null_db | 28.27 | 20.48 | 20.11 | 31.24 |
| model | shift1_ps_per_ma | 0.3571 | 1.921 | 1.915 | 0.1583 |
| model | qovl1_fc | 239.8 | 245.3 | 196.4 | 329.6 |
| model | skew_ps | -1.043 | -2.446 | -2.357 | -0.7405 |
| model | jitter_estimate_fs | 18.55 | 32.84 | 42.16 | 14.54 |

The row `null_90deg` is not met. On the extracted core 1 of the 40 samples at slow_cold reaches 25 dB; they lie between 17.2 and 25.1 dB (median 19.3 dB), and the systematic null is 18.9 dB there, against the 25 dB that 38 of 40 samples must reach. The model puts the systematic null at 20.5 dB and its 40 samples between 18.0 and 24.6 dB. The design notes give the analysis and the three attempts so far.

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
| `make check` | 2 | 45 min 46 s | 90 min | commit 5b0f84f under `taskset -c 0,1`, with the 2-core `make typ` beside it in its first minutes, 2026-12-21 |

`make` alone builds the sequencer for d_cosim, its gate netlist from the flow's synthesis and that netlist's SPICE on the kit's cells (`make seq`, for the `pd` bench), the phase sources from the signal component separator (`placo/scs.py`), the core's layout (`build/layout/core.gds`) and its extracted netlist with each device's fingers merged (`build/layout/core.spice`), which every bench simulates. `make crossings` runs the block benches at the crossings of the specification's ranges, outside CI. `make null-study` redraws, extracts and runs each candidate of `study/null_candidates.toml` in its own copy of the project, also outside CI, and writes its table into the design notes. `build/venv/bin/python3 scripts/datasheet.py PROJECT` writes `doc/datasheet.rst` and its plots from the sign-off run in the checkout PROJECT, and `make seq` and `bash flow/seqflow.sh` build and route the sequencer on their own. `.ci/run` installs what CI needs and runs `make all` and `make check`.

## Documents

- `doc/datasheet.rst`: the datasheet, written by `scripts/datasheet.py` from one sign-off run, with its plots.
- `doc/design_notes.rst`: sizing, the device tables, the measured k and the recomputed budget, the drawn core and what its extraction changes, the crossings, the model with its parameters and its agreement with the transistors, the sequencer with its testbench, reset test, flow and sleep current, and the design failures met with their fixes.
- `doc/design_review.rst`: the review findings on the architecture and on the first cut, with their fixes and the runs that cover them.
