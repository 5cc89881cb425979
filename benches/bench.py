"""Command benches and post scripts of the signoff configuration."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from katro_trim import law, period, procedure, waveform

from . import jitter, macro, model, split

TRIM_VDD = 1.8
TRIM_TEMP = 27.0
DRIFT_VDD = (1.4, 1.8, 1.98)
DRIFT_TEMP = (0.0, 27.0, 70.0)
SPLIT_VDD = (1.4, 1.8)
STARTUP_RAMP = 10e-6
SETTLE_AFTER = 28e-6
STARTUP_LOW_VDD = 1.4
SETTLE_BAND = 0.02
SETTLE_LAST = 5
BROWNOUT_RUNNING_SPAN = 2e-6
BROWNOUT_RUNNING_EDGES = 2
CLEAN_VCAP = "v(xkatro.xcore.vcap)"
CLEAN_HYSTERESIS = 0.1
CLEAN_LEAST_SWING = 0.05
CLEAN_LEAST_CYCLES = 4
CLEAN_LONGEST_CYCLE = 1.5
CLEAN_LEAST_PULSE = 0.4
CLEAN_FREQUENCY_BAND = 0.01


def figure(name, value):
    print(f"{name} = {value:.6g}")


def work_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def trimmed_part(folder):
    def measure(code):
        clock = macro.run(code, TRIM_VDD, TRIM_TEMP, folder / f"trim_code{code:02d}", window=macro.NEAR_MID)
        if not clock.oscillates:
            raise macro.SimulationError(f"no whole clock at code {code}, 1.8 V, 27 C")
        return clock.period

    return procedure.trim(measure)


def trim_bench():
    result = trimmed_part(work_folder())
    figure("f_trimmed_mhz", result.frequency / 1e6)
    figure("code", result.code)
    figure("f_mid_mhz", result.mid_frequency / 1e6)
    figure("error_before_trim_pct", result.error_before_trim_pct())


def drift_bench():
    folder = work_folder()
    result = trimmed_part(folder)
    points = [(vdd, temp) for vdd in DRIFT_VDD for temp in DRIFT_TEMP if (vdd, temp) != (TRIM_VDD, TRIM_TEMP)]

    def measure(point):
        vdd, temp = point
        clock = macro.run(result.code, vdd, temp, folder / f"drift_{vdd:g}v_{temp:g}c", window=macro.NEAR_MID)
        if not clock.oscillates:
            raise macro.SimulationError(f"no whole clock at {vdd} V, {temp} C")
        return clock.frequency

    frequency = dict(zip(points, macro.side_by_side(measure, points)))
    frequency[TRIM_VDD, TRIM_TEMP] = result.frequency

    for (vdd, temp), value in sorted(frequency.items()):
        figure(f"f_{vdd:g}v_{temp:g}c_mhz".replace(".", "p"), value / 1e6)
    error, pushing = drift_figures(frequency)
    figure("code", result.code)
    figure("error_pct", error)
    figure("drift_from_trim_pct", drift_from_trim(frequency))
    figure("pushing_pct_per_v", pushing)


def drift_figures(frequency):
    """Largest absolute error from 1 MHz, and largest supply pushing over the temperatures.

    frequency maps (vdd, temp) to hertz and must hold every drift point.
    """
    missing = [(vdd, temp) for vdd in DRIFT_VDD for temp in DRIFT_TEMP if (vdd, temp) not in frequency]
    if missing:
        raise period.MeasurementError(f"drift points missing: {missing}")
    error = max(abs(value / procedure.TARGET_HZ - 1) * 100 for value in frequency.values())
    span = DRIFT_VDD[-1] - DRIFT_VDD[0]
    pushing = max(
        abs(frequency[DRIFT_VDD[-1], temp] - frequency[DRIFT_VDD[0], temp]) / frequency[TRIM_VDD, temp] / span * 100
        for temp in DRIFT_TEMP
    )
    return error, pushing


def drift_from_trim(frequency):
    """Largest absolute error from the trimmed frequency itself, which leaves out the trim residual."""
    if (TRIM_VDD, TRIM_TEMP) not in frequency:
        raise period.MeasurementError("the trim point is missing from the drift points")
    trimmed = frequency[TRIM_VDD, TRIM_TEMP]
    return max(abs(value / trimmed - 1) * 100 for value in frequency.values())


def corner_vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SystemExit("SIGNOFF_VDD is not set to a number") from None


def osc_window(data, path, columns=("v(nstart)", "v(nstop)")):
    """A measurement window that benches/osc.sp, core.sp and clean.sp write beside their waveforms."""
    try:
        start, stop = float(data[columns[0]][0]), float(data[columns[1]][0])
    except KeyError:
        raise waveform.WaveformError(f"{path}: no window columns {columns[0]} and {columns[1]}") from None
    if not 0 <= start < stop:
        raise waveform.WaveformError(f"{path}: window {start:.6g} to {stop:.6g} s is empty")
    waveform.require_end(data["time"], stop, path)
    return start, stop


def windowed_clock(path, vdd):
    """The waveform of an osc or core run and its clock inside the window written beside it."""
    data = waveform.load(path)
    start, stop = osc_window(data, path)
    return data, period.measure(data["time"], data["v(clk)"], vdd, start=start, stop=stop)


def window_code(data, path, column):
    try:
        return int(round(float(np.median(data[column]))))
    except KeyError:
        raise waveform.WaveformError(f"{path}: no code column {column}") from None


def osc_post():
    """The clock at the run's code and, at mid code, at code 63 after the pins switch."""
    path = work_folder() / "osc.txt"
    vdd = corner_vdd()
    data, clock = windowed_clock(path, vdd)
    code = window_code(data, path, "v(ncode)")
    runs = [(code, clock)]
    if code == law.MID_CODE:
        start, stop = osc_window(data, path, ("v(nsecond_start)", "v(nsecond_stop)"))
        if start < osc_window(data, path)[1]:
            raise waveform.WaveformError(f"{path}: the second window starts inside the first")
        second = period.measure(data["time"], data["v(clk)"], vdd, start=start, stop=stop)
        runs.append((window_code(data, path, "v(nsecond_code)"), second))

    figure("oscillates", 1 if all(run.oscillates for _, run in runs) else 0)
    if not clock.oscillates:
        return
    figure("f_mhz", clock.frequency / 1e6)
    figure("duty_pct", clock.duty * 100)
    if len(runs) == 2 and runs[1][1].oscillates:
        (first_code, first), (second_code, second) = runs
        figure(f"f_code{second_code}_mhz", second.frequency / 1e6)
        margin = law.margin_codes((first_code, first.period), (second_code, second.period),
                                  1 / procedure.TARGET_HZ, procedure.B_NOMINAL)
        figure("margin_codes", margin)


def core_post():
    _, clock = windowed_clock(work_folder() / "core.txt", corner_vdd())
    figure("oscillates", 1 if clock.oscillates else 0)
    if not clock.oscillates:
        return
    figure("f_mhz", clock.frequency / 1e6)
    figure("duty_pct", clock.duty * 100)


def stopped(time, rises, last=SETTLE_LAST):
    """Whether the clock's last edge lies more than two of its last periods before the run's end."""
    return time[-1] - rises[-1] > 2 * np.median(np.diff(rises[-(last + 1):]))


def settle_time(time, value, vdd, t0, band=SETTLE_BAND, last=SETTLE_LAST):
    """Time after t0 from which every period lies within band of the final frequency."""
    rises = period.crossings(time, value, vdd / 2, "rise")
    rises = rises[rises > t0]
    if rises.size < last + 2:
        raise period.MeasurementError(f"only {rises.size} rising edges after t0")
    if stopped(time, rises, last):
        raise period.MeasurementError(f"the clock stopped at {rises[-1]:.6g} s, before the run's end")
    periods = np.diff(rises)
    final = 1 / np.mean(periods[-last:])
    inside = np.abs(1 / periods / final - 1) <= band
    outside = np.nonzero(~inside)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    return rises[first] - t0, final


def running_before(time, value, vdd, fall, span=BROWNOUT_RUNNING_SPAN, least=BROWNOUT_RUNNING_EDGES):
    """Whether the clock gave at least `least` rising edges in the `span` seconds before fall."""
    rises = period.crossings(time, value, vdd / 2, "rise")
    return int(np.count_nonzero((rises > fall - span) & (rises <= fall))) >= least


def brownout_post():
    """Settling after a supply dip, from a macro that ran before it."""
    vdd = corner_vdd()
    path = work_folder() / "brownout.txt"
    data = waveform.load(path)
    try:
        fall, back = float(data["v(nfall)"][0]), float(data["v(nback)"][0])
    except KeyError:
        raise waveform.WaveformError(f"{path}: no columns v(nfall) and v(nback)") from None
    if not 0 < fall < back:
        raise waveform.WaveformError(f"{path}: dip at {fall:.6g} s and return at {back:.6g} s are out of order")
    waveform.require_end(data["time"], back + SETTLE_AFTER, path)
    if not running_before(data["time"], data["v(clk)"], vdd, fall):
        raise period.MeasurementError(f"{path}: the clock did not run before the dip at {fall:.6g} s")
    rises = period.crossings(data["time"], data["v(clk)"], vdd / 2, "rise")
    rises = rises[rises > back]
    figure("edges_after", rises.size)
    if rises.size < SETTLE_LAST + 2 or stopped(data["time"], rises):
        # a clock that has not come back, or stopped again, has not settled by the end of the
        # run, so the run's length after the return stands as a lower bound, which fails the row
        figure("settle_us", (data["time"][-1] - back) * 1e6)
        return
    settle, final = settle_time(data["time"], data["v(clk)"], vdd, back)
    figure("settle_us", settle * 1e6)
    figure("f_final_mhz", final / 1e6)


def startup_post():
    vdd = corner_vdd()
    t0 = STARTUP_RAMP * STARTUP_LOW_VDD / vdd
    data = waveform.load(work_folder() / "startup.txt", stop=t0 + SETTLE_AFTER)
    settle, final = settle_time(data["time"], data["v(clk)"], vdd, t0)
    figure("settle_us", settle * 1e6)
    figure("f_final_mhz", final / 1e6)


@dataclass
class CleanClock:
    clean: bool
    ramp_cycles: int
    ramp_frequency: float
    frequency: float
    extra_edges: int
    shortest_pulse: float


def ramp_rises(time, vcap, hysteresis=CLEAN_HYSTERESIS, least_swing=CLEAN_LEAST_SWING):
    """Times at which vcap rises through its mid level, counted once a cycle.

    The level has a hysteresis of `hysteresis` times vcap's swing: a rise counts
    when vcap passes mid + h/2 after it last lay under mid - h/2, and is timed
    there. A swing under least_swing volts is no ramp, and gives no rises.
    """
    swing = float(np.ptp(vcap))
    if swing < least_swing:
        return np.array([])
    middle = (float(np.max(vcap)) + float(np.min(vcap))) / 2
    high, low = middle + hysteresis * swing / 2, middle - hysteresis * swing / 2
    rises, armed = [], False
    for index in range(1, len(time)):
        if vcap[index] < low:
            armed = True
        elif armed and vcap[index] > high:
            t0, t1, v0, v1 = time[index - 1], time[index], vcap[index - 1], vcap[index]
            rises.append(t0 + (high - v0) * (t1 - t0) / (v1 - v0) if v0 < high else t1)
            armed = False
    return np.array(rises)


def clean_clock(time, clk, vcap, vdd, start, stop):
    """Whether clk gives one clean edge a ramp cycle of vcap between start and stop.

    A ramp cycle runs from one rise of vcap through its mid level (ramp_rises) to
    the next. The clock is clean when vcap makes at least CLEAN_LEAST_CYCLES whole
    cycles and runs through the window (no cycle, and no stretch before the first
    rise or after the last, longer than CLEAN_LONGEST_CYCLE median cycles), clk
    rises through vdd/2 exactly once in every whole cycle and at most once in the
    part cycles at the window's ends, no high or low time of clk is shorter than
    CLEAN_LEAST_PULSE of the median period, and clk's frequency equals the ramp's
    within CLEAN_FREQUENCY_BAND. The median period is the ramp's median cycle, and
    clk's own only without a ramp, since second edges shorten clk's median period.
    Figures that the window cannot give are nan.
    """
    inside = (time >= start) & (time <= stop)
    time, clk, vcap = time[inside], clk[inside], vcap[inside]
    if time.size < 2:
        raise period.MeasurementError(f"no points between {start:.6g} and {stop:.6g} s")
    ramp = ramp_rises(time, vcap)
    cycles = max(ramp.size - 1, 0)
    ramp_frequency = cycles / (ramp[-1] - ramp[0]) if cycles else float("nan")
    runs = cycles >= CLEAN_LEAST_CYCLES
    if runs:
        longest = max(np.max(np.diff(ramp)), ramp[0] - start, stop - ramp[-1])
        runs = longest <= CLEAN_LONGEST_CYCLE * np.median(np.diff(ramp))

    rises = period.crossings(time, clk, vdd / 2, "rise")
    falls = period.crossings(time, clk, vdd / 2, "fall")
    bounds = np.concatenate([[start], ramp, [stop]])
    counts = np.histogram(rises, bounds)[0]
    extra = int(np.sum(np.maximum(counts - 1, 0)))
    one_each = cycles > 0 and bool(np.all(counts[1:-1] == 1))

    frequency = shortest = float("nan")
    if rises.size >= 2:
        frequency = (rises.size - 1) / (rises[-1] - rises[0])
        edges = np.sort(np.concatenate([rises, falls]))
        typical = np.median(np.diff(ramp)) if cycles else np.median(np.diff(rises))
        shortest = float(np.min(np.diff(edges)) / typical)
    clean = (runs and one_each and extra == 0 and shortest >= CLEAN_LEAST_PULSE
             and abs(frequency / ramp_frequency - 1) <= CLEAN_FREQUENCY_BAND)
    return CleanClock(clean=bool(clean), ramp_cycles=cycles, ramp_frequency=ramp_frequency,
                      frequency=frequency, extra_edges=extra, shortest_pulse=shortest)


def clean_post():
    path = work_folder() / "clean.txt"
    data = waveform.load(path)
    start, stop = osc_window(data, path)
    try:
        clk, vcap = data["v(clk)"], data[CLEAN_VCAP]
    except KeyError as missing:
        raise waveform.WaveformError(f"{path}: no column {missing}") from None
    result = clean_clock(data["time"], clk, vcap, corner_vdd(), start, stop)
    figure("clean", 1 if result.clean else 0)
    figure("ramp_cycles", result.ramp_cycles)
    figure("extra_edges", result.extra_edges)
    if np.isfinite(result.frequency):
        figure("f_mhz", result.frequency / 1e6)
        figure("shortest_pulse_pct", result.shortest_pulse * 100)


def jitter_bench():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    value, slope, loop_delay, crossings = jitter.estimate(work_folder(), corner_vdd(), header, netlist)
    for name, (trip, noise, timing) in crossings.items():
        figure(f"{name}_trip_v", trip)
        figure(f"{name}_vcap_noise_uv", noise * 1e6)
        figure(f"{name}_crossing_ps", timing * 1e12)
    figure("vcap_slope_v_per_us", slope * 1e-6)
    figure("loop_delay_ns", loop_delay * 1e9)
    figure("jitter_pct", value * 100)


def split_figures(terms, suffix):
    figure(f"f_{suffix}_mhz", 1e-6 / terms.period)
    figure(f"swing_{suffix}_mv", terms.swing * 1e3)
    figure(f"window_{suffix}_mv", terms.window * 1e3)
    figure(f"slope_up_{suffix}_v_per_us", terms.slope_up * 1e-6)
    figure(f"slope_down_{suffix}_v_per_us", terms.slope_down * 1e-6)
    figure(f"overshoot_top_{suffix}_mv", terms.overshoot_top * 1e3)
    figure(f"overshoot_bottom_{suffix}_mv", terms.overshoot_bottom * 1e3)
    figure(f"ramp_time_{suffix}_ns", terms.ramp_time * 1e9)
    figure(f"delay_time_{suffix}_ns", terms.delay_time * 1e9)
    figure(f"delay_share_{suffix}_pct", terms.delay_time / terms.period * 100)
    figure(f"td_top_{suffix}_ns", terms.delay_top * 1e9)
    figure(f"td_bottom_{suffix}_ns", terms.delay_bottom * 1e9)


def split_bench():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    supplies = sorted({corner_vdd(), *SPLIT_VDD})
    folder = work_folder()

    def run(vdd):
        data = jitter.transient(folder / f"split_{vdd:g}v", vdd, temp, header, netlist)
        return jitter.period_split(data)

    for vdd, terms in zip(supplies, macro.side_by_side(run, supplies)):
        split_figures(terms, f"{vdd:g}v".replace(".", "p"))


BENCHES = {"trim": trim_bench, "jitter": jitter_bench, "drift": drift_bench, "osc": osc_post, "core": core_post, "startup": startup_post,
           "brownout": brownout_post,
           "clean": clean_post,
           "split": split_bench, "model": model.bench}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m benches.bench {{{'|'.join(BENCHES)}}}")
    try:
        BENCHES[argv[0]]()
    except (waveform.WaveformError, period.MeasurementError, law.TrimError, macro.SimulationError,
            jitter.NoiseError, split.SplitError, model.ModelError, model.fit.FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
