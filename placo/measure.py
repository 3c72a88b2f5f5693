"""Output power, efficiency, back-off, envelope settling and null from the benches' waveforms."""

import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LOAD_OHMS = 50.0


class MeasureError(Exception):
    pass


# Waveform files

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, which holds a time and a value column for each vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable waveform file ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns of {names}, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def whole_periods(start, stop, frequency):
    """The window [start, stop) cut back to a whole number of periods, from its end."""
    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1:
        raise MeasureError(f"window {start:g} to {stop:g} s holds no whole period")
    return stop - periods / frequency, stop


def _uniform(time, value, start, stop, frequency, per_period=256):
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    count = int(round((stop - start) * frequency)) * per_period
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    return grid, np.interp(grid, time, value)


def fundamental(time, value, frequency, start, stop):
    """Complex amplitude of the component at frequency over whole periods of the window (peak volts)."""
    start, stop = whole_periods(start, stop, frequency)
    grid, samples = _uniform(time, value, start, stop, frequency)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def average(time, value, start, stop):
    """Time average over the window, trapezoidal on the simulator's own steps."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return np.trapezoid(values, points) / (stop - start)


def peak_to_peak(time, value, start, stop):
    """Largest less smallest sample of the window, taken at the simulator's own time points."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = value[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise MeasureError(f"window {start:g} to {stop:g} s holds fewer than two points")
    return float(np.max(inside) - np.min(inside))


def load_power(time, out, frequency, start, stop, load=LOAD_OHMS):
    """Power of the fundamental into the load (W)."""
    return abs(fundamental(time, out, frequency, start, stop)) ** 2 / (2.0 * load)


def supply_power(time, volts, amps, frequency, start, stop):
    """Power delivered by a supply over whole periods (W). ngspice gives a source's current into its + node, so it is negated."""
    start, stop = whole_periods(start, stop, frequency)
    return -average(time, volts * amps, start, stop)


def dbm(watts):
    if watts <= 0:
        raise MeasureError(f"power {watts:g} W has no level in dBm")
    return 10.0 * math.log10(watts / 1e-3)


def envelope(time, out, frequency, start, stop):
    """Fundamental amplitude over each whole period from start to stop, with the time of each period's end."""
    periods = math.floor((stop - start) * frequency + 1e-6)
    ends = start + (np.arange(periods) + 1) / frequency
    amplitudes = np.array([abs(fundamental(time, out, frequency, end - 1 / frequency, end)) for end in ends])
    return ends, amplitudes


def settling_time(ends, amplitudes, final, tolerance_db=1.0):
    """First period end after which the envelope stays within tolerance of final (dB)."""
    if final <= 0:
        raise MeasureError("the final envelope is zero, so nothing settles")
    with np.errstate(divide="ignore"):
        error_db = np.abs(20.0 * np.log10(np.maximum(amplitudes, 1e-30) / final))
    outside = np.nonzero(error_db > tolerance_db)[0]
    if len(outside) == 0:
        return ends[0] - (ends[1] - ends[0] if len(ends) > 1 else 0.0)
    if outside[-1] == len(ends) - 1:
        raise MeasureError("the envelope never settles within the run")
    return ends[outside[-1]]


def crossings(time, value, level, rising, start, stop):
    """Every crossing of level in the given direction inside the window, interpolated between steps."""
    above = value > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        if bool(above[index + 1]) != rising:
            continue
        fraction = (level - value[index]) / (value[index + 1] - value[index])
        when = time[index] + fraction * (time[index + 1] - time[index])
        if start <= when < stop:
            found.append(when)
    return np.array(found)


def crossing(time, value, level, rising, after=0.0):
    """First time after 'after' where the value crosses level in the given direction."""
    found = crossings(time, value, level, rising, after, math.inf)
    found = found[found > after]
    if len(found) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    return found[0]


def dead_times(time, gp, gn, vdd, start, stop):
    """Mean dead time at mid-swing for the drain's rising and falling edges (s).

    Rising drain: GN falls and then GP falls. Falling drain: GP rises and then GN rises.
    A negative value means that both devices conduct at mid-swing.
    """
    result = []
    for first, second, rising in ((gn, gp, False), (gp, gn, True)):
        leads = crossings(time, first, vdd / 2, rising, start, stop)
        follows = crossings(time, second, vdd / 2, rising, start - 0.5e-9, stop + 0.5e-9)
        if len(leads) == 0 or len(follows) == 0:
            raise MeasureError("the gates do not switch in the window")
        nearest = follows[np.abs(follows[None, :] - leads[:, None]).argmin(axis=1)]
        result.append(float(np.mean(nearest - leads)))
    return tuple(result)


def overlap_charge(time, i_n, i_p, frequency, start, stop):
    """Charge per period carried by both output devices at once (C), from the smaller channel current."""
    start, stop = whole_periods(start, stop, frequency)
    return average(time, np.minimum(np.abs(i_n), np.abs(i_p)), start, stop) / frequency


def ratio_db(high, low):
    """How far the power 'low' lies below 'high' (dB)."""
    return dbm(high) - dbm(low)


# Bench post steps

def _stimulus(name):
    path = Path("build") / "stimuli" / f"{name}.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no stimulus description (run make)")
    return json.loads(path.read_text())


OUTPHASE_COLUMNS = (["out", "vddpa", "ipa", "vdd", "idd"] + [f"{part}{branch}" for branch in "12" for part in ("gp", "gn", "in", "ip")]
                    + ["rail1", "rail2", "vddrail", "pd", "d1", "d2"])


def outphase(folder):
    stimulus = _stimulus("outphase")
    frequency = stimulus["frequency"]
    branches = ("1", "2")
    time, waves = read_wrdata(folder / "outphase.txt", OUTPHASE_COLUMNS)
    figures = {}
    ripple = vdd_ripple = 0.0
    for (start, stop), (_, theta) in zip(stimulus["windows"], stimulus["segments"]):
        label = f"{theta:g}"
        span = whole_periods(start, stop, frequency)
        for branch in branches:
            ripple = max(ripple, peak_to_peak(time, waves[f"rail{branch}"], *span))
        vdd_ripple = max(vdd_ripple, peak_to_peak(time, waves["vddrail"], *span))
        pout = load_power(time, waves["out"], frequency, start, stop)
        ppa = supply_power(time, waves["vddpa"], waves["ipa"], frequency, start, stop)
        pdd = supply_power(time, waves["vdd"], waves["idd"], frequency, start, stop)
        figures[f"pout{label}_dbm"] = dbm(pout)
        figures[f"de{label}_pct"] = 100.0 * pout / ppa
        figures[f"ptot{label}_mw"] = 1e3 * (ppa + pdd)
        figures[f"ppa{label}_mw"] = 1e3 * ppa
        figures[f"pdd{label}_mw"] = 1e3 * pdd
    figures["backoff60_db"] = figures["pout0_dbm"] - figures["pout60_dbm"]
    # each pair's own supply less its own ground, through its straps
    figures["ripple_mv"] = 1e3 * ripple
    figures["vdd_ripple_mv"] = 1e3 * vdd_ripple

    # The pin's current still rings from the ramp's charging of the decoupling through the bond
    # wires, so the pairs' own supply straps give the current before the first edge.
    woken = _ramp_wake(stimulus, time, waves)
    figures.update(_wake_figures(woken.time, woken.waves, woken.frequency, woken.vdd, woken.released,
                                 woken.ends, woken.amplitudes, woken.final, waves["ip1"] + waves["ip2"]))

    # dead time and overlap in the 0-degree window
    start, stop = stimulus["windows"][0]
    vdd = float(np.median(waves["vdd"][-100:]))
    for branch in branches:
        rise, fall = dead_times(time, waves[f"gp{branch}"], waves[f"gn{branch}"], vdd, start, stop)
        figures[f"dead{branch}_rise_ps"] = 1e12 * rise
        figures[f"dead{branch}_fall_ps"] = 1e12 * fall
        charge = overlap_charge(time, waves[f"in{branch}"], waves[f"ip{branch}"], frequency, start, stop)
        figures[f"qovl{branch}_fc"] = 1e15 * charge
    return figures


def _ramp_wake(stimulus, time, waves):
    """The outphase run's wake-up from the rail ramp, settled to the 0-degree window's level."""
    frequency = stimulus["frequency"]
    start, stop = stimulus["windows"][0]
    vdd = float(np.median(waves["vdd"][-100:]))
    released = crossing(time, waves["pd"], vdd / 2, rising=False)
    ends, amplitudes = envelope(time, waves["out"], frequency, released, stop)
    final = abs(fundamental(time, waves["out"], frequency, start, stop))
    return WakeUp(frequency, time, waves, vdd, released, ends, amplitudes, final)


def read_ramp_wake(folder):
    stimulus = _stimulus("outphase")
    time, waves = read_wrdata(folder / "outphase.txt", OUTPHASE_COLUMNS)
    return _ramp_wake(stimulus, time, waves)


@dataclass
class WakeUp:
    """A wake-up waveform with PD's fall and the output's fundamental over each period after it."""

    frequency: float
    time: np.ndarray
    waves: dict
    vdd: float
    released: float
    ends: np.ndarray
    amplitudes: np.ndarray
    final: float


def read_wake(folder, name="wake", stimulus="wake"):
    """The wake-up after PD's last fall, up to the end of the phase sources. A run that ends
    with PD high fails."""
    stimulus = _stimulus(stimulus)
    frequency = stimulus["frequency"]
    time, waves = read_wrdata(folder / f"{name}.txt", ["out", "pd", "vdd", "ipa", "d1", "d2"])
    vdd = float(np.median(waves["vdd"][-100:]))
    falls = crossings(time, waves["pd"], vdd / 2, False, time[0], time[-1])
    rises = crossings(time, waves["pd"], vdd / 2, True, time[0], time[-1])
    if len(falls) == 0:
        raise MeasureError("PD never falls, so nothing wakes")
    if len(rises) and rises[-1] > falls[-1]:
        raise MeasureError(f"PD rises at {rises[-1]:g} s after its last fall, so the run ends asleep")
    released = falls[-1]
    ends, amplitudes = envelope(time, waves["out"], frequency, released, stimulus["stop"])
    final = float(np.mean(amplitudes[-8:]))
    return WakeUp(frequency, time, waves, vdd, released, ends, amplitudes, final)


def _wake_figures(time, waves, frequency, vdd, released, ends, amplitudes, final, drawn):
    """Wake-up time to within 1 dB of final, and the output stages' current (drawn, positive when
    they take current from their supply) before the first edge."""
    settled = settling_time(ends, amplitudes, final)
    # The first edge is where either drain leaves ground. The current until a quarter period
    # before it must stay at leakage level, so no driver fights a clamp.
    first_edge = min(crossing(time, waves[drain], 0.1 * vdd, rising=True, after=released) for drain in ("d1", "d2"))
    before = (time >= released) & (time <= first_edge - 0.25 / frequency)
    if not np.any(before):
        raise MeasureError("no time step between PD's fall and a quarter period before the first edge")
    return {"wake_ns": 1e9 * (settled - released), "final_dbm": dbm(final ** 2 / (2 * LOAD_OHMS)),
            "first_edge_ns": 1e9 * (first_edge - released), "ipa_peak_ma": 1e3 * float(np.max(drawn[before]))}


def wake(folder):
    woken = read_wake(folder)
    return _wake_figures(woken.time, woken.waves, woken.frequency, woken.vdd, woken.released,
                         woken.ends, woken.amplitudes, woken.final, -woken.waves["ipa"])


def pdpulse(folder):
    """Restart after a PD pulse at full output: PD's last fall to the output within 1 dB of its
    final level, and that level against the one before the pulse."""
    woken = read_wake(folder, "pdpulse", "pdentry")
    time, out = woken.time, woken.waves["out"]
    rises = crossings(time, woken.waves["pd"], woken.vdd / 2, True, time[0], woken.released)
    if len(rises) == 0:
        raise MeasureError("PD never rises before its last fall, so there is no pulse")
    start, stop = _window_before(time, woken.frequency, rises[-1])
    before = abs(fundamental(time, out, woken.frequency, start, stop))
    if before <= 0:
        raise MeasureError("no output before the pulse")
    settled = settling_time(woken.ends, woken.amplitudes, woken.final)
    return {"restart_ns": 1e9 * (settled - woken.released), "restart_dbm": dbm(woken.final ** 2 / (2 * LOAD_OHMS)),
            "restart_level_db": 20.0 * math.log10(woken.final / before)}


def null(folder):
    stimulus = _stimulus("null")
    frequency = stimulus["frequency"]
    time, waves = read_wrdata(folder / "null.txt", ["out", "d1", "d2", "in1", "in2"])
    windows = {theta: window for window, (_, theta) in zip(stimulus["windows"], stimulus["segments"])}
    powers = {theta: load_power(time, waves["out"], frequency, start, stop) for theta, (start, stop) in windows.items()}
    depth = ratio_db(powers[0.0], powers[90.0])
    return {"null_db": depth, "null_pass": float(depth >= 25.0),
            "skew_ps": 1e12 * skew(time, waves, ("d1", "d2"), *windows[0.0]),
            "rx_skew_ps": 1e12 * skew(time, waves, ("in1", "in2"), *windows[0.0])}


def skew(time, waves, names, start, stop):
    """Mean lead of the first node's rising mid-swing crossings over the second's (s).

    At 0 degrees both branches switch in phase, so this is the skew of the path up to the nodes.
    """
    inside = (time >= start) & (time <= stop)
    edges = []
    for name in names:
        level = 0.5 * (waves[name][inside].max() + waves[name][inside].min())
        edges.append(crossings(time, waves[name], level, True, start, stop))
    if len(edges[0]) < 2 or len(edges[1]) == 0:
        raise MeasureError(f"{names[0]} and {names[1]} do not switch in the 0-degree window")
    nearest = edges[1][np.abs(edges[1][None, :] - edges[0][:, None]).argmin(axis=1)]
    # an edge at either end of the window may have lost its partner to the other side
    lead = nearest - edges[0]
    paired = np.abs(lead) < 0.5 * np.median(np.diff(edges[0]))
    return float(np.mean(lead[paired]))


def _window_before(time, frequency, stop, periods=8):
    start = stop - periods / frequency
    if start < time[0]:
        raise MeasureError(f"the window of {periods} periods before {stop:g} s starts before the run")
    return start, stop


def _powers(time, waves, frequency, start, stop):
    """Output power, drain efficiency and supply power over a window, from the usual columns."""
    pout = load_power(time, waves["out"], frequency, start, stop)
    ppa = supply_power(time, waves["vddpa"], waves["ipa"], frequency, start, stop)
    pdd = supply_power(time, waves["vdd"], waves["idd"], frequency, start, stop)
    if ppa <= 0 or pdd <= 0:
        raise MeasureError(f"supply power over {start:g} to {stop:g} s is not positive")
    return pout, ppa, pdd


def _extremes(time, waves, names, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no sample between {start:g} and {stop:g} s")
    return max(float(waves[name][inside].max()) for name in names), min(float(waves[name][inside].min()) for name in names)


SINGLE_COLUMNS = ["out", "pd", "mode", "vdd", "idd", "vddpa", "ipa", "d1", "d2"]


def _mode_run(folder, name, stimulus=None):
    """A mode bench's carrier, waveforms, supply and first PD fall."""
    stimulus = stimulus or _stimulus(name)
    time, waves = read_wrdata(folder / f"{name}.txt", SINGLE_COLUMNS)
    vdd = float(np.median(waves["vdd"]))
    return stimulus["frequency"], time, waves, vdd, crossing(time, waves["pd"], vdd / 2, rising=False)


def single(folder, stimulus=None):
    """Single-branch mode: wake-up, the running figures, the parked drain, MODE toggled while
    awake and the sleep entry, with every event found from PD and MODE in the waveforms."""
    frequency, time, waves, vdd, released = _mode_run(folder, "single", stimulus)
    toggled = crossing(time, waves["mode"], vdd / 2, rising=False, after=released)
    entered = crossing(time, waves["pd"], vdd / 2, rising=True, after=toggled)

    start, stop = _window_before(time, frequency, toggled)
    if start < released:
        raise MeasureError("MODE toggles before a whole window of running")
    pout, ppa, pdd = _powers(time, waves, frequency, start, stop)
    figures = {"pout_dbm": dbm(pout), "de_pct": 100.0 * pout / ppa, "ptot_mw": 1e3 * (ppa + pdd),
               "ppa_mw": 1e3 * ppa, "pdd_mw": 1e3 * pdd, "te_pct": 100.0 * pout / (ppa + pdd)}

    # wake-up to the running level, then each period from the toggle to the sleep entry
    ends, amplitudes = envelope(time, waves["out"], frequency, released, entered)
    final = abs(fundamental(time, waves["out"], frequency, start, stop))
    awake = ends <= stop
    figures["wake_ns"] = 1e9 * (settling_time(ends[awake], amplitudes[awake], final) - released)
    after = ends > toggled + 1 / frequency
    if not np.any(after):
        raise MeasureError("no whole period between the MODE toggle and the sleep entry")
    figures["toggle_db"] = float(np.max(np.abs(20.0 * np.log10(amplitudes[after] / final))))

    # the parked drain D1 from the running drain's first edge to the sleep entry
    first_edge = crossing(time, waves["d2"], 0.1 * vdd, rising=True, after=released)
    high, low = _extremes(time, waves, ["d1"], first_edge, entered)
    figures["parked_v"] = max(high, -low)

    high, low = _extremes(time, waves, ["d1", "d2"], time[0], entered)
    figures.update({"wake_dmax_v": high, "wake_dmin_v": low,
                    "wake_high_margin_v": vdd + 0.3 - high, "wake_low_margin_v": low + 0.3})
    high, low = _extremes(time, waves, ["d1", "d2"], entered, time[-1])
    figures.update({"entry_dmax_v": high, "entry_dmin_v": low,
                    "entry_high_margin_v": vdd + 0.3 - high, "entry_low_margin_v": low + 0.3})
    return figures


def modes(folder, stimulus=None):
    """The outphasing mode and then, after a sleep in which MODE rises, the single-branch mode,
    in one run: each mode's figures over the last periods before its end, and their ratio of
    total efficiency."""
    frequency, time, waves, vdd, released = _mode_run(folder, "modes", stimulus)
    entered = crossing(time, waves["pd"], vdd / 2, rising=True, after=released)
    selected = crossing(time, waves["mode"], vdd / 2, rising=True, after=entered)
    woken = crossing(time, waves["pd"], vdd / 2, rising=False, after=selected)
    figures = {}
    for label, after, stop in (("outphase", released, entered), ("single", woken, time[-1])):
        start, stop = _window_before(time, frequency, stop)
        if start < after:
            raise MeasureError(f"the {label} window starts before PD falls")
        pout, ppa, pdd = _powers(time, waves, frequency, start, stop)
        figures.update({f"{label}_pout_dbm": dbm(pout), f"{label}_de_pct": 100.0 * pout / ppa,
                        f"{label}_ptot_mw": 1e3 * (ppa + pdd), f"{label}_te_pct": 100.0 * pout / (ppa + pdd)})
    figures["te_ratio"] = figures["single_te_pct"] / figures["outphase_te_pct"]
    high, low = _extremes(time, waves, ["d1", "d2"], woken, time[-1])
    figures.update({"rewake_dmax_v": high, "rewake_dmin_v": low})
    return figures


POST = {"outphase": outphase, "pdpulse": pdpulse, "null": null, "modes": modes}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in POST:
        raise SystemExit(f"usage: python3 -m placo.measure {{{','.join(POST)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = POST[argv[0]](folder)
    except MeasureError as error:
        raise SystemExit(f"Error: {argv[0]}: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
