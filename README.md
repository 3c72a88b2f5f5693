# Placo

Placo is an 800 MHz Chireix outphasing transmit amplifier macro on IHP SG13G2, for the radio of a wearable health patch. Two constant-envelope square waves, S1 and S2, each drive a voltage-mode class-D branch, and a lumped quarter-wave Chireix combiner sums the two branches into 50 Ω. S1 leads S2 by twice the output angle θ, so the output power follows cos²θ: full at 0 degrees, 6 dB down at 60 degrees and nulled at 90 degrees. The macro runs from one 1.0 to 1.32 V rail over −20 to 85 C, sleeps between bursts with the rail connected, and wakes on a fixed sequence.

```
                    ┌────────────── core (drawn cell) ──────────────┐
 S1 ─50Ω─┤rx├─ IN1 ─┤ drv ─ GP1/GN1 ─ pa_stage ─────────────────────├─ D1 ─┐
                    │ gate clamps on GP1, GN1, GP2, GN2              │      ├─┤combiner├─ OUT ── 50 Ω
 S2 ─50Ω─┤rx├─ IN2 ─┤ drv ─ GP2/GN2 ─ pa_stage ─────────────────────├─ D2 ─┘
                    └──── EN, PARK, CLAMPP, VDDN1/2, VSSP1/2 ───────┘
                                          │
 PD, CLK ─┤pd_ctl├─ bridges ─ wake_seq (SystemVerilog in d_cosim) ─ bridges ─┤pd_ctl├
          pd_ctl: power-on reset, sequencer buffers, driver power switches and their decoupling
```

| Block | File | Contents |
|---|---|---|
| `rx` | `circuits/rx.sp` | cmim-coupled inverter self-biased by an rsil resistor, restoring inverter, footer for sleep |
| `drv` | `circuits/drv.sp` | two tapered chains per branch with strong last stages, dead time from second-stage timing, EN and PARK gating |
| `pa_stage` | `circuits/pa_stage.sp` | class-D inverter pair in sg13_lv at minimum length, shared-drain fingers |
| `pd_ctl` | `circuits/pd_ctl.sp` | power-on reset, sequencer buffers, driver header and footer with their decoupling |
| `combiner` | `circuits/combiner.sp` | two T-section quarter-wave lines, drain tuning with the Chireix compensation, a DC block in each branch |
| inductor model | `circuits/lq15.sp` | Q = 15 at 800 MHz with the substrate capacitance of a TopMetal2 spiral |
| `core` | `circuits/core.sp`, `layout/core.py` | the drawn cell: both branches' `drv` and `pa_stage` with the four gate clamps, each pair on its own supply and ground ports |
| `placo` | `circuits/placo.sp` | the top level, with estimated wiring between the blocks and the sequencer |
| `wake_seq` | `rtl/wake_seq.sv` | wake-up and sleep-entry sequencer with its own clock gate and power-on reset input |

## Results

Every figure below is from the schematic (nothing is drawn or extracted yet) and was made by one run of `signoff run signoff/placo.toml` on 2026-12-20, with the sequencer in d_cosim. The two tables were written from that run's `build/signoff/placo/spec` folder by `python3 scripts/results_table.py`. The rows that are not met, and the parts not built yet, are listed with their reasons in `signoff/pending`.

Rows of the specification and of the project, worst value at each corner (a mismatch row gives its statistic):

| Row | Corner | Value | Unit | View |
|---|---|---|---|---|
| pout_0deg | typ | 10.25 | dBm | schematic |
| pout_0deg | slow_cold | 8.639 | dBm | schematic |
| pout_0deg | slow_hot | 8.546 | dBm | schematic |
| pout_0deg | fast_hot | 10.68 | dBm | schematic |
| drain_eff_0deg | typ | 67.38 | % | schematic |
| drain_eff_0deg | slow_cold | 65.84 | % | schematic |
| drain_eff_0deg | slow_hot | 64.82 | % | schematic |
| drain_eff_0deg | fast_hot | 65.84 | % | schematic |
| drain_eff_60deg | typ | 44.78 | % | schematic |
| drain_eff_60deg | slow_cold | 49.34 | % | schematic |
| drain_eff_60deg | slow_hot | 48.84 | % | schematic |
| drain_eff_60deg | fast_hot | 40.5 | % | schematic |
| supply_power_0deg | typ | 26.86 | mW | schematic |
| function_typ | typ | 5.597 | dB | schematic |
| function | typ | 5.597 | dB | schematic |
| function | slow_cold | 5.229 | dB | schematic |
| function | slow_hot | 5.174 | dB | schematic |
| function | fast_hot | 5.678 | dB | schematic |
| pd_current | fast_hot | 6.994 | uA | schematic |
| wake_time | typ | 32.5 | ns | schematic |
| wake_time | slow_cold | 32.5 | ns | schematic |
| wake_time | slow_hot | 32.5 | ns | schematic |
| wake_time | fast_hot | 32.5 | ns | schematic |
| null_90deg | slow_cold, mean of 40 samples | 0 | share | schematic |
| rx_stability | typ | 66.89 | deg | schematic |
| rx_stability | slow_cold | 79.39 | deg | schematic |
| rx_stability | slow_hot | 68.85 | deg | schematic |
| rx_stability | fast_hot | 73.25 | deg | schematic |
| rx_startup | typ | 2.433 | ns | schematic |
| rx_startup | slow_cold | 3.72 | ns | schematic |
| rx_startup | slow_hot | 4.445 | ns | schematic |
| rx_startup | fast_hot | 2.425 | ns | schematic |
| drain_eff_0deg_stretch | typ | 67.38 | % | schematic |
| pd_entry_high | fast_hot | 1.369 | V | schematic |
| pd_entry_low | fast_hot | -0.1554 | V | schematic |
| pd_pulse_high | fast_hot | 1.369 | V | schematic |
| pd_pulse_low | fast_hot | -0.1554 | V | schematic |
| null_systematic | typ | 27.89 | dB | schematic |
| null_systematic | slow_cold | 19.7 | dB | schematic |
| combiner_backoff | typ | 6.021 | dB | schematic |
| combiner_backoff | slow_cold | 6.021 | dB | schematic |
| combiner_backoff | slow_hot | 6.021 | dB | schematic |
| combiner_backoff | fast_hot | 6.021 | dB | schematic |
| branch_dead_time | typ | 9.58 | ps | schematic |
| branch_dead_time | slow_cold | 7.12 | ps | schematic |
| branch_dead_time | slow_hot | 10.65 | ps | schematic |
| branch_dead_time | fast_hot | 7.212 | ps | schematic |

Figures the design review asks for, from the same run. Dead times are at mid-swing over the 0-degree window (positive means no overlap), and the overlap charge is that carried by both output devices at once in one cycle. The combiner admittances are each branch's input admittance with ideal drives; the ideal Chireix values are 6.25 mS and 0 at 60 degrees, and 0 and ±10.83 mS at 90 degrees.

| Bench | Figure | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| outphase | dead1_rise_ps | 9.937 | 9.469 | 13.07 | 7.132 |
| outphase | dead1_fall_ps | 1.811 | 8.623 | 12.9 | 0.333 |
| outphase | dead2_rise_ps | 10.64 | 11.54 | 15.32 | 7.432 |
| outphase | dead2_fall_ps | 1.686 | 9.384 | 13.98 | 0.28 |
| outphase | qovl1_fc | 49.31 | 2.685 | 10.08 | 157.6 |
| outphase | qovl2_fc | 28.56 | 0.4729 | 4.455 | 127.2 |
| outphase | ptot0_mw | 26.86 | 18.26 | 18.07 | 32.42 |
| null | null_db | 27.89 | 19.7 |  |  |
| wake | ipa_peak_ma | 0.9439 | 0.4303 | 0.367 | 1.365 |
| wake | first_edge_ns | 31.3 | 31.64 | 31.61 | 31.21 |
| pd | idd_vdd_ua |  |  |  | 2.481 |
| pd | idd_vddpa_ua |  |  |  | 4.513 |
| pdentry | dmax_v |  |  |  | 1.369 |
| pdentry | dmin_v |  |  |  | -0.1554 |
| combiner | g1_60_ms | 7.272 | 6.961 | 6.958 | 7.24 |
| combiner | b1_60_ms | 1.105 | 1.634 | 1.637 | 0.5335 |
| combiner | g2_60_ms | 8.116 | 10.51 | 10.52 | 6.315 |
| combiner | b2_60_ms | -0.855 | 1.698 | 1.709 | -3.443 |
| combiner | g1_90_ms | 1.493 | 1.789 | 1.79 | 1.281 |
| combiner | b1_90_ms | 10.82 | 13.54 | 13.55 | 8.392 |
| combiner | g2_90_ms | 2.596 | 2.785 | 2.786 | 2.489 |
| combiner | b2_90_ms | -10.71 | -8.734 | -8.726 | -12.53 |
| branch | dead_rise_ps | 9.58 | 7.12 | 10.65 | 7.212 |
| branch | dead_fall_ps | 2.289 | 8.611 | 12.88 | 0.674 |
| branch | cd_pf | 0.5327 | 0.5475 | 0.5526 | 0.5234 |
| branch | ron_ohm | 2.41 | 3.608 | 3.977 | 2.067 |

The row `null_90deg` is not met. Its systematic floor at 1.0 V, slow, cold is 19.7 dB against the 25 dB that 38 of 40 samples must reach, and the design notes give the analysis and the three attempts so far.

## Using it

The sign-off tool `signoff` is needed; it comes with the machine image and is not part of this repository. Only a final line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`, which CI prints.

Other tools: ngspice 45 with d_cosim, Icarus Verilog, GNU make, Python 3 with the packages in `requirements.txt` (gdstk draws the core), and the kit's KLayout Python as `$PYTHON_EXE`, which makes the kit's device PCells. The IHP SG13G2 kit must be under `$PDK_ROOT`.

Main job, the whole amplifier at typical with its figures and rows:

    make typ

Tests, the measurement code's pytest suite and then the whole sign-off, first of the drawn core (`signoff/core.toml`) and then of the amplifier (`signoff/placo.toml`):

    make check

`make` alone builds the sequencer for d_cosim, the phase sources from the signal component separator (`placo/scs.py`), the core's layout (`build/layout/core.gds`) and its extracted netlist with each device's fingers merged (`build/layout/core.spice`), which every bench simulates. `make crossings` runs the block benches at the crossings of the specification's ranges, outside CI. `.ci/run` installs what CI needs and runs `make check`.

## Documents

- `doc/design_notes.rst`: sizing, the device tables, the measured k and the recomputed budget, the drawn core and what its extraction changes, the crossings, and the design failures met with their fixes.
- `doc/design_review.rst`: the review findings on the architecture and on the first cut, with their fixes and the runs that cover them.
