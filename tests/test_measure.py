import json
import math

import numpy as np
import pytest

from placo import measure

F0 = 800e6


def sine(time, amplitude, phase=0.0, frequency=F0):
    return amplitude * np.cos(2 * math.pi * frequency * time + phase)


def write_wrdata(path, time, columns):
    data = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, data)


def uneven_time(stop, steps=20000, seed=3):
    """A simulator-like time axis with unequal steps."""
    widths = np.random.default_rng(seed).uniform(0.5, 1.5, steps)
    return np.concatenate(([0.0], np.cumsum(widths))) * stop / widths.sum()


# Fundamental and power

def test_fundamental_amplitude_and_phase():
    time = uneven_time(40e-9)
    value = sine(time, 0.8, phase=0.3) + 0.25 + 0.3 * np.cos(2 * 2 * math.pi * F0 * time)
    amplitude = measure.fundamental(time, value, F0, 5e-9, 35e-9)
    assert abs(amplitude) == pytest.approx(0.8, rel=2e-3)
    assert np.angle(amplitude) == pytest.approx(0.3, abs=5e-3)


def test_load_power_of_one_volt_peak_is_ten_milliwatts():
    time = uneven_time(20e-9)
    watts = measure.load_power(time, sine(time, 1.0), F0, 0.0, 20e-9)
    assert watts == pytest.approx(10e-3, rel=2e-3)
    assert measure.dbm(watts) == pytest.approx(10.0, abs=0.01)


def test_window_is_cut_to_whole_periods():
    start, stop = measure.whole_periods(0.3e-9, 10.2e-9, F0)
    assert stop == 10.2e-9
    assert (stop - start) * F0 == pytest.approx(7.0)
    with pytest.raises(measure.MeasureError):
        measure.whole_periods(0.0, 1e-9, F0)


def test_supply_power_sign_follows_ngspice_source_current():
    time = uneven_time(10e-9)
    volts = np.full_like(time, 1.2)
    delivered = measure.supply_power(time, volts, np.full_like(time, -0.01), F0, 0.0, 10e-9)
    absorbed = measure.supply_power(time, volts, np.full_like(time, 0.01), F0, 0.0, 10e-9)
    assert delivered == pytest.approx(12e-3, rel=1e-6)
    assert absorbed == pytest.approx(-12e-3, rel=1e-6)


def test_window_outside_run_fails():
    time = uneven_time(10e-9)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(time, sine(time, 1.0), F0, 5e-9, 15e-9)


def test_power_of_zero_has_no_level():
    with pytest.raises(measure.MeasureError):
        measure.dbm(0.0)


# Edges and settling

def test_crossing_tells_rising_from_falling():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(time < 3e-9, 0.0, 1.2) - np.where(time < 7e-9, 0.0, 1.2)
    value = np.interp(time, time[::10], value[::10])
    assert measure.crossing(time, value, 0.6, rising=True) == pytest.approx(3e-9, abs=0.1e-9)
    assert measure.crossing(time, value, 0.6, rising=False) == pytest.approx(7e-9, abs=0.1e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, value, 0.6, rising=False, after=8e-9)


def test_settling_of_exponential_envelope():
    tau = 10e-9
    time = uneven_time(200e-9, steps=80000)
    value = sine(time, 1.0 - np.exp(-time / tau))
    ends, amplitudes = measure.envelope(time, value, F0, 0.0, 200e-9)
    settled = measure.settling_time(ends, amplitudes, 1.0)
    # 1 - exp(-t/tau) reaches 10**(-1/20) at t = tau * ln(1 / (1 - 10**(-1/20)))
    expected = tau * math.log(1.0 / (1.0 - 10 ** (-1 / 20)))
    assert settled == pytest.approx(expected, abs=1.5 / F0)


def test_settling_takes_the_last_excursion():
    ends = np.arange(1, 11) * 1e-9
    late_dip = np.array([0.1, 0.5, 1.0, 1.0, 1.0, 1.0, 0.5, 1.0, 1.0, 1.0])
    early_dip = np.array([0.1, 0.5, 1.0, 1.0, 0.5, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert measure.settling_time(ends, late_dip, 1.0) == pytest.approx(7e-9)
    assert measure.settling_time(ends, early_dip, 1.0) == pytest.approx(5e-9)


def test_never_settling_fails():
    ends = np.arange(1, 6) * 1e-9
    with pytest.raises(measure.MeasureError):
        measure.settling_time(ends, np.array([1.0, 1.0, 1.0, 1.0, 0.2]), 1.0)


# Dead time and overlap

def gate_pair(time, rise_dead, fall_dead, vdd=1.2):
    """Output gates of one branch whose drain rises at each period start and falls half a period later."""
    period = 1 / F0
    phase = np.mod(time, period)
    gn = np.where(phase < period / 2, 0.0, vdd)
    gp = np.where((phase >= rise_dead) & (phase < period / 2 - fall_dead), 0.0, vdd)
    return gp, gn


def test_dead_time_sign_and_order():
    time = np.linspace(0, 20e-9, 200001)
    gp, gn = gate_pair(time, 10e-12, -25e-12)
    rise, fall = measure.dead_times(time, gp, gn, 1.2, 2e-9, 18e-9)
    assert rise == pytest.approx(10e-12, abs=1e-12)
    # GP rises 25 ps after GN does, so both devices conduct at the falling edge
    assert fall == pytest.approx(-25e-12, abs=1e-12)
    # swapped gates give swapped signs
    rise, fall = measure.dead_times(time, gn, gp, 1.2, 2e-9, 18e-9)
    assert rise == pytest.approx(-10e-12, abs=1e-12)
    assert fall == pytest.approx(25e-12, abs=1e-12)


def test_overlap_charge_counts_the_smaller_current():
    time = np.linspace(0, 10e-9, 100001)
    period = 1 / F0
    phase = np.mod(time, period)
    i_n = np.where(phase < 100e-12, 0.01, 0.0)
    i_p = -np.where((phase > 50e-12) & (phase < 300e-12), 0.03, 0.0)
    charge = measure.overlap_charge(time, i_n, i_p, F0, 0.0, 10e-9)
    assert charge == pytest.approx(0.01 * 50e-12, rel=0.01)
    assert measure.overlap_charge(time, i_p, i_n, F0, 0.0, 10e-9) == pytest.approx(charge)


# Post steps on files

def stimulus_file(root, name, segments, stop, windows):
    folder = root / "build" / "stimuli"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps({"frequency": F0, "stop": stop, "segments": segments, "windows": windows}))


def test_outphase_back_off_efficiency_and_supply(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    stimulus_file(tmp_path, "outphase", [[0, 0], [20e-9, 60]], 40e-9, [[5e-9, 20e-9], [25e-9, 40e-9]])
    time = uneven_time(40e-9, steps=40000)
    # PD falls at 1 ns and the output starts whole at 3.5 ns, the end of the wake-up's second period
    amplitude = np.where(time < 3.5e-9, 0.0, np.where(time < 20e-9, 1.0, 0.5))
    out = sine(time, amplitude)
    vddpa = np.full_like(time, 1.2)
    ipa = np.where(time < 20e-9, -20e-3, -10e-3)
    # the pin still rings at 30 mA from the ramp, while the pairs draw a 2 mA bump before their first edge
    ipa = np.where(time < 3.5e-9, -30e-3 * np.cos(2 * math.pi * 200e6 * time), ipa)
    strap = np.where(time < 3.5e-9, np.where(np.abs(time - 2e-9) < 0.05e-9, 1e-3, 1e-6), 0.0)
    pd = np.where(time < 1e-9, 1.2, 0.0)
    drain = np.where(time < 3.5e-9, 0.0, 0.6 + 0.6 * sine(time, 1.0))
    vdd = np.full_like(time, 1.2)
    idd = np.full_like(time, -15e-3)
    gp, gn = gate_pair(time, 10e-12, 15e-12)
    branch = [gp, gn, np.zeros_like(time), strap]
    # 40 mV on branch 1's rail at 0 degrees, 60 mV on branch 2's at 60, and a spike before both windows
    rail1 = 1.2 + np.where(time < 20e-9, 0.02, 0.005) * sine(time, 1.0)
    rail1 = np.where(np.abs(time - 2e-9) < 0.1e-9, 1.7, rail1)
    rail2 = 1.2 + np.where(time < 20e-9, 0.01, 0.03) * sine(time, 1.0, 0.3)
    vdd_die = 1.2 + 0.05 * sine(time, 1.0, 1.0)
    write_wrdata(tmp_path / "outphase.txt", time, [out, vddpa, ipa, vdd, idd] + branch + branch + [rail1, rail2, vdd_die, pd, drain, drain])
    figures = measure.outphase(tmp_path)
    assert figures["wake_ns"] == pytest.approx(2.5, abs=0.01)
    assert figures["first_edge_ns"] == pytest.approx(2.5, abs=0.01)
    assert figures["ipa_peak_ma"] == pytest.approx(2.0, rel=1e-3)
    assert figures["ripple_mv"] == pytest.approx(60.0, abs=0.5)
    assert figures["vdd_ripple_mv"] == pytest.approx(100.0, abs=0.5)
    assert figures["dead1_rise_ps"] == pytest.approx(10.0, abs=1.0)
    assert figures["dead2_fall_ps"] == pytest.approx(15.0, abs=1.0)
    assert figures["pout0_dbm"] == pytest.approx(10.0, abs=0.02)
    assert figures["backoff60_db"] == pytest.approx(6.02, abs=0.03)
    assert figures["de0_pct"] == pytest.approx(100 * 10e-3 / 24e-3, rel=5e-3)
    assert figures["de60_pct"] == pytest.approx(100 * 2.5e-3 / 12e-3, rel=5e-3)
    assert figures["ptot0_mw"] == pytest.approx(24 + 18, rel=1e-3)


def test_peak_to_peak_counts_only_its_window():
    time = np.linspace(0.0, 10e-9, 10001)
    value = np.where(time < 5e-9, 0.1, 0.0) * sine(time, 1.0)
    assert measure.peak_to_peak(time, value, 5e-9, 10e-9) == pytest.approx(0.0)
    assert measure.peak_to_peak(time, value, 0.0, 4e-9) == pytest.approx(0.2, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(time, value, 5e-9, 11e-9)
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(time, value, 6e-9, 5e-9)


def test_null_depth(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    stimulus_file(tmp_path, "null", [[0, 0], [20e-9, 90]], 40e-9, [[5e-9, 20e-9], [25e-9, 40e-9]])
    time = uneven_time(40e-9, steps=40000)
    # drain 2 trails drain 1 by 3 ps and receiver 2 leads receiver 1 by 1 ps
    def node(delay):
        return 0.6 + 0.6 * np.sin(2 * math.pi * F0 * (time - delay))
    for deep, expected_pass in ((0.01, 1.0), (0.1, 0.0)):
        out = sine(time, np.where(time < 20e-9, 1.0, deep))
        write_wrdata(tmp_path / "null.txt", time, [out, node(0.0), node(3e-12), node(1e-12), node(0.0)])
        figures = measure.null(tmp_path)
        assert figures["null_db"] == pytest.approx(-20 * math.log10(deep), abs=0.05)
        assert figures["null_pass"] == expected_pass
        assert figures["skew_ps"] == pytest.approx(3.0, abs=0.05)
        assert figures["rx_skew_ps"] == pytest.approx(-1.0, abs=0.05)


def test_wake_time_and_current_before_first_edge(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    stimulus_file(tmp_path, "wake", [[0, 0]], 120e-9, [[100e-9, 120e-9]])
    time = uneven_time(120e-9, steps=60000)
    pd = np.interp(time, [0, 10e-9, 10.05e-9, 120e-9], [1.2, 1.2, 0.0, 0.0])
    out = sine(time, np.where(time < 50e-9, 0.0, 1.0))
    drain = np.where(time < 45e-9, 0.0, 0.6 + 0.6 * np.sign(np.sin(2 * math.pi * F0 * time)))
    late_drain = np.where(time < 47e-9, 0.0, drain)
    # a 5 mA spike before the first edge, a 40 mA one just before it, and a larger one before PD falls
    ipa = -np.interp(time, [0, 5e-9, 5.1e-9, 5.2e-9, 30e-9, 30.1e-9, 30.2e-9, 60e-9, 60.1e-9, 60.2e-9, 120e-9],
                     [0, 0, 0.09, 0, 0, 0.005, 0, 0, 0.04, 0, 0])
    ipa = ipa - np.interp(time, [0, 44.9e-9, 44.95e-9, 45e-9, 120e-9], [0, 0, 0.04, 0, 0])
    write_wrdata(tmp_path / "wake.txt", time, [out, pd, np.full_like(time, 1.2), ipa, drain, late_drain])
    figures = measure.wake(tmp_path)
    assert figures["wake_ns"] == pytest.approx(40.0, abs=1.5)
    assert figures["first_edge_ns"] == pytest.approx(35.0, abs=1.0)
    assert figures["ipa_peak_ma"] == pytest.approx(5.0, rel=0.05)
    # the earlier drain is taken whichever branch it is
    write_wrdata(tmp_path / "wake.txt", time, [out, pd, np.full_like(time, 1.2), ipa, late_drain, drain])
    assert measure.wake(tmp_path)["first_edge_ns"] == pytest.approx(35.0, abs=1.0)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    stimulus_file(tmp_path, "null", [[0, 0], [20e-9, 90]], 40e-9, [[5e-9, 20e-9], [25e-9, 40e-9]])
    with pytest.raises(measure.MeasureError):
        measure.null(tmp_path)


def test_garbled_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    stimulus_file(tmp_path, "null", [[0, 0], [20e-9, 90]], 40e-9, [[5e-9, 20e-9], [25e-9, 40e-9]])
    (tmp_path / "null.txt").write_text("0 1\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.null(tmp_path)
    (tmp_path / "null.txt").write_text("0 1 2\n1e-9 1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.null(tmp_path)


def test_missing_stimulus_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(measure.MeasureError):
        measure.outphase(tmp_path)


def test_command_line_fails_on_error(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        measure.main(["null"])
    assert "Error" in str(stop.value)
    with pytest.raises(SystemExit):
        measure.main(["nosuchbench"])


# Single-branch mode

def steps(time, points):
    """A piecewise-constant waveform from (time, value) pairs, each value holding until the next time."""
    value = np.full_like(time, points[0][1])
    for when, level in points[1:]:
        value = np.where(time >= when, level, value)
    return value


def test_single_mode_figures(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    stimulus_file(tmp_path, "single", [[0, 0]], 110e-9, [[100e-9, 110e-9]])
    time = uneven_time(110e-9, steps=80000)
    pd = steps(time, [(0, 1.2), (20e-9, 0.0), (85e-9, 1.2)])
    mode = steps(time, [(0, 1.2), (70e-9, 0.0)])
    # running from 45 ns, 0.2 dB up after the toggle, asleep again from 90 ns
    toggled = 0.5 * 10 ** (0.2 / 20)
    out = sine(time, steps(time, [(0, 0.0), (45e-9, 0.5), (70e-9, toggled), (90e-9, 0.0)]))
    running = (time >= 45e-9) & (time < 90e-9)
    vddpa, ipa = np.full_like(time, 1.2), np.where(running, -5e-3, 0.0)
    vdd, idd = np.full_like(time, 1.2), np.where(running, -4e-3, 0.0)
    square = 0.6 + 0.6 * np.sign(np.sin(2 * math.pi * F0 * time))
    # branch 2 runs, with a 0.15 V dip below ground on a low half-period at 47.1 ns and a
    # spike to 1.45 V in the entry
    d2 = np.where(running, square, 0.6)
    d2 = d2 - np.interp(time, [0, 47.1e-9, 47.15e-9, 47.2e-9, 110e-9], [0, 0, 0.15, 0, 0])
    d2 = d2 + np.interp(time, [0, 95e-9, 95.1e-9, 95.2e-9, 110e-9], [0, 0, 0.85, 0, 0])
    # the parked drain sleeps at 0.6 V, then sits at 30 mV with a 70 mV blip and a -80 mV one
    d1 = np.where(time < 45e-9, 0.6, 0.03)
    d1 = d1 + np.interp(time, [0, 60e-9, 60.02e-9, 60.04e-9, 110e-9], [0, 0, 0.04, 0, 0])
    d1 = d1 - np.interp(time, [0, 65e-9, 65.02e-9, 65.04e-9, 110e-9], [0, 0, 0.11, 0, 0])
    write_wrdata(tmp_path / "single.txt", time, [out, pd, mode, vdd, idd, vddpa, ipa, d1, d2])
    figures = measure.single(tmp_path)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(2.5), abs=0.02)
    assert figures["de_pct"] == pytest.approx(100 * 2.5 / 6.0, rel=5e-3)
    assert figures["ptot_mw"] == pytest.approx(10.8, rel=2e-3)
    assert figures["te_pct"] == pytest.approx(100 * 2.5 / 10.8, rel=5e-3)
    assert figures["wake_ns"] == pytest.approx(25.0, abs=1.5)
    assert figures["toggle_db"] == pytest.approx(0.2, abs=0.02)
    assert figures["parked_v"] == pytest.approx(0.08, abs=0.003)
    assert figures["wake_low_margin_v"] == pytest.approx(0.15, abs=0.01)
    assert figures["wake_high_margin_v"] == pytest.approx(0.3, abs=0.01)
    assert figures["entry_high_margin_v"] == pytest.approx(0.05, abs=0.01)
    assert figures["entry_low_margin_v"] == pytest.approx(0.3, abs=0.01)


def test_single_mode_needs_the_toggle(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    stimulus_file(tmp_path, "single", [[0, 0]], 110e-9, [[100e-9, 110e-9]])
    time = uneven_time(110e-9, steps=20000)
    pd = steps(time, [(0, 1.2), (20e-9, 0.0), (85e-9, 1.2)])
    flat = np.full_like(time, 1.2)
    columns = [sine(time, 0.5), pd, flat, flat, -flat * 1e-3, flat, -flat * 1e-3, flat, flat]
    write_wrdata(tmp_path / "single.txt", time, columns)
    with pytest.raises(measure.MeasureError):
        measure.single(tmp_path)


def test_modes_efficiency_ratio(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    stimulus_file(tmp_path, "modes", [[0, 60]], 140e-9, [[130e-9, 140e-9]])
    time = uneven_time(140e-9, steps=80000)
    pd = steps(time, [(0, 1.2), (15e-9, 0.0), (65e-9, 1.2), (90e-9, 0.0)])
    mode = steps(time, [(0, 0.0), (75e-9, 1.2)])
    out = sine(time, steps(time, [(0, 0.0), (40e-9, 0.4), (65e-9, 0.0), (115e-9, 0.45)]))
    ipa = steps(time, [(0, 0.0), (40e-9, -8e-3), (65e-9, 0.0), (115e-9, -4.5e-3)])
    idd = steps(time, [(0, 0.0), (40e-9, -14e-3), (65e-9, 0.0), (115e-9, -6e-3)])
    flat = np.full_like(time, 1.2)
    write_wrdata(tmp_path / "modes.txt", time, [out, pd, mode, flat, idd, flat, ipa, flat * 0.5, flat * 0.5])
    figures = measure.modes(tmp_path)
    outphase_te = 1.6 / (1.2 * 22e-3 * 1e3)
    single_te = 2.025 / (1.2 * 10.5e-3 * 1e3)
    assert figures["outphase_pout_dbm"] == pytest.approx(10 * math.log10(1.6), abs=0.02)
    assert figures["single_ptot_mw"] == pytest.approx(12.6, rel=2e-3)
    assert figures["te_ratio"] == pytest.approx(single_te / outphase_te, rel=5e-3)
    # the ratio is the single mode's over the outphasing mode's, not the other way
    assert figures["te_ratio"] > 1.0


# PD pulse

def pulse_run(time, pd_points, amplitude_points):
    """PD, out and the other wake columns of a PD pulse run, from (time, value) steps."""
    pd = steps(time, pd_points)
    out = sine(time, steps(time, amplitude_points))
    flat = np.full_like(time, 1.2)
    return [out, pd, flat, -flat * 1e-3, flat * 0.5, flat * 0.5]


def test_pd_pulse_restart(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    stimulus_file(tmp_path, "pdentry", [[0, 0]], 120e-9, [[100e-9, 120e-9]])
    time = uneven_time(120e-9, steps=60000)
    # running at 0.5 V from 30 ns, a pulse from 50 to 62 ns, back at 0.45 V from 95 ns
    columns = pulse_run(time, [(0, 1.2), (10e-9, 0.0), (50e-9, 1.2), (62e-9, 0.0)],
                        [(0, 0.0), (30e-9, 0.5), (50e-9, 0.0), (95e-9, 0.45)])
    write_wrdata(tmp_path / "pdpulse.txt", time, columns)
    figures = measure.pdpulse(tmp_path)
    # settled at the end of the first whole period at the new level
    assert 33.0 <= figures["restart_ns"] <= 33.0 + 1.25
    assert figures["restart_dbm"] == pytest.approx(10 * math.log10(0.45 ** 2 / 0.1), abs=0.02)
    assert figures["restart_level_db"] == pytest.approx(20 * math.log10(0.9), abs=0.02)


def test_pd_pulse_needs_pd_low_at_the_end(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    stimulus_file(tmp_path, "pdentry", [[0, 0]], 120e-9, [[100e-9, 120e-9]])
    time = uneven_time(120e-9, steps=20000)
    running = [(0, 0.0), (30e-9, 0.5), (50e-9, 0.0), (95e-9, 0.5)]
    # the pulse's edges swapped: PD ends high, so nothing restarts
    swapped = pulse_run(time, [(0, 0.0), (10e-9, 1.2), (50e-9, 0.0), (62e-9, 1.2)], running)
    write_wrdata(tmp_path / "pdpulse.txt", time, swapped)
    with pytest.raises(measure.MeasureError, match="ends asleep"):
        measure.pdpulse(tmp_path)
    # a plain wake-up with no pulse before it
    plain = pulse_run(time, [(0, 1.2), (10e-9, 0.0)], running)
    write_wrdata(tmp_path / "pdpulse.txt", time, plain)
    with pytest.raises(measure.MeasureError, match="no pulse"):
        measure.pdpulse(tmp_path)


def test_pd_pulse_missing_or_garbled_input_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    stimulus_file(tmp_path, "pdentry", [[0, 0]], 120e-9, [[100e-9, 120e-9]])
    with pytest.raises(measure.MeasureError):
        measure.pdpulse(tmp_path)
    time = uneven_time(120e-9, steps=2000)
    columns = pulse_run(time, [(0, 1.2), (10e-9, 0.0), (50e-9, 1.2), (62e-9, 0.0)], [(0, 0.5)])
    write_wrdata(tmp_path / "pdpulse.txt", time, columns[:4])
    with pytest.raises(measure.MeasureError):
        measure.pdpulse(tmp_path)
    (tmp_path / "pdpulse.txt").write_text("0 1.2\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.pdpulse(tmp_path)
    (tmp_path / "build" / "stimuli" / "pdentry.json").unlink()
    write_wrdata(tmp_path / "pdpulse.txt", time, columns)
    with pytest.raises(measure.MeasureError):
        measure.pdpulse(tmp_path)
