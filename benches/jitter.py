"""Period jitter estimated from .noise.

ngspice's devices are silent in a transient and it has no periodic noise
analysis, so this is an estimate. The latch has two operating points near its
trips, so the noise is taken in a deck without it, where ix, ii and io meet at
one node ended by a noiseless sense resistor, as they meet at the comparator.
The noise counts up to 1/(2*t_d), with t_d taken from the macro's own vcap
waveform at the same corner.
"""

import math
import os
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from katro_trim import period, waveform

from . import macro, split

CODE = 32
SENSE_OHMS = 10e3
NODE_LEVEL = 0.5
SWEEP = (0.4, 1.1, 20e-6)
NETLIST_FOLDER = Path(__file__).resolve().parent.parent / "netlist"

# probes of the macro transient
VCAP = "v(xkatro.xcore.vcap)"
COMPARATOR = "v(xkatro.xcore.ix)"
UP = "v(xkatro.xcore.up)"
SECOND_STAGE = "v(xkatro.xcore.xschmitt.c)"


class NoiseError(RuntimeError):
    """A noise estimate whose runs or results can't be used."""


def rms(frequency, density, upper=None):
    """RMS of a one-sided noise density over its frequency points, up to `upper`."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the noise spectrum needs two or more rising frequency points")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("the noise spectrum holds negative or non-finite densities")
    if upper is not None:
        if upper <= frequency[0]:
            raise NoiseError(f"bandwidth {upper:g} Hz lies below the spectrum")
        inside = frequency < upper
        edge = np.interp(upper, frequency, density)
        frequency = np.append(frequency[inside], upper)
        density = np.append(density[inside], edge)
    return math.sqrt(trapezoid(density ** 2, frequency))


def period_jitter(crossing_rms, period):
    """Relative rms period jitter from the rms timing errors of independent crossings."""
    if not period > 0 or any(not value >= 0 for value in crossing_rms):
        raise NoiseError(f"period {period!r} and timing errors {crossing_rms!r} must be positive")
    return math.sqrt(sum(value ** 2 for value in crossing_rms)) / period


def defines(netlist, subcircuit):
    """Whether the netlist holds the subcircuit, which an extracted core flattens away."""
    return f".subckt {subcircuit} " in Path(netlist).read_text().lower()


def vtoi_includes(netlist):
    """The V-to-I schematic with its wire loads, which an extracted core no longer defines."""
    files = [] if defines(netlist, "katro_vtoi") else [NETLIST_FOLDER / "katro_vtoi.spice"]
    files.append(NETLIST_FOLDER / "katro_core_wires.spice")
    return "\n".join(f".include {path}" for path in files)


def summing_deck(vdd, header, netlist, with_io, analysis, vcap_source="dc 0.6 ac 1"):
    trim = " ".join("vdd" if value else "vss" for value in macro.trim_bits(CODE))
    io_target = "a" if with_io else "vdd"
    return f"""katro comparator node current noise
.include {header}
.include {netlist}
{vtoi_includes(netlist)}

xb vdd vss iref katro_bias
xd vdd vss iref {trim} ichg idis io ii ifold ib1 ib2 isink katro_dac
xv vdd vss vcap ifold isink a katro_vtoi_wired

* the currents that meet at the comparator node
vii a ii 0
vio {io_target} io 0
rsense a level {SENSE_OHMS:g} noisy=0
vlevel level 0 {NODE_LEVEL:g}

* the ramp's and the schmitt's bias currents, parked on the rails
vichg ichg vss 0
vidis vdd idis 0
vib1 vdd ib1 0
vib2 vdd ib2 0

vsupply vdd 0 {vdd:g}
vground vss 0 0
vvcap vcap 0 {vcap_source}

{analysis}
.end
"""


def trip(folder, vdd, header, netlist, with_io):
    """vcap at which the summed current at the comparator node passes zero.

    The node has no latch, so a slow ramp of vcap reads it as a DC sweep would,
    from one operating point instead of gmin stepping at every point.
    """
    start, stop, duration = SWEEP
    settle = 2e-6
    analysis = f""".save v(a) v(vcap)
.control
set wr_singlescale
set wr_vecnames
tran 10n {settle + duration:g} 0 20n
wrdata sweep.txt v(vcap) v(a)
.endc"""
    source = f"pwl 0 {start:g} {settle:g} {start:g} {settle + duration:g} {stop:g}"
    macro.simulate(summing_deck(vdd, header, netlist, with_io, analysis, source), folder, "sweep")
    data = waveform.load(folder / "sweep.txt", stop=settle + duration)
    ramp = data["time"] > settle
    vcap, node = data["v(vcap)"][ramp], data["v(a)"][ramp]
    falls = np.nonzero((node[:-1] > NODE_LEVEL) & (node[1:] <= NODE_LEVEL))[0]
    if falls.size != 1:
        raise NoiseError(f"the comparator node current passes zero {falls.size} times over the vcap ramp")
    index = falls[0]
    share = (node[index] - NODE_LEVEL) / (node[index] - node[index + 1])
    return float(vcap[index] + share * (vcap[index + 1] - vcap[index]))


def vcap_noise(folder, vdd, header, netlist, with_io, vcap, loop_delay):
    """rms noise at the comparator node over its bandwidth, referred to vcap."""
    if not loop_delay > 0:
        raise NoiseError(f"loop delay {loop_delay!r} is not positive")
    analysis = f""".control
alter vvcap dc={vcap:.6g}
set wr_singlescale
set wr_vecnames
noise v(a) vvcap dec 20 1k 1g
setplot noise1
wrdata spectrum.txt onoise_spectrum inoise_spectrum
.endc"""
    macro.simulate(summing_deck(vdd, header, netlist, with_io, analysis), folder, "noise")
    data = waveform.load(folder / "spectrum.txt", stop=1e9, scale="frequency")
    frequency, output, referred = data["frequency"], data["onoise_spectrum"], data["inoise_spectrum"]
    if not (referred[0] > 0 and output[0] > 0):
        raise NoiseError("the comparator node has no gain from vcap")
    gain = output[0] / referred[0]
    return rms(frequency, output, upper=1 / (2 * loop_delay)) / gain


def schmitt_probe(netlist, probe):
    """A Schmitt trigger net's name in the netlist: the extraction flattens xschmitt.c to xschmitt_c."""
    return probe if defines(netlist, "katro_schmitt") else probe.replace("xschmitt.", "xschmitt_")


def transient(folder, vdd, temp, header, netlist):
    """The macro at code 32 with vcap, up and the trigger's nets, over its measurement window."""
    inner = {schmitt_probe(netlist, probe): probe for probe in (SECOND_STAGE,)}
    data = macro.waveforms(CODE, vdd, temp, folder, header, netlist, probes=(VCAP, COMPARATOR, UP, *inner),
                           window=macro.NEAR_MID)
    data = {inner.get(name, name): values for name, values in data.items()}
    window = data["time"] >= macro.NEAR_MID.start
    return {name: values[window] for name, values in data.items()}


def period_split(data):
    """The split with a trip where the comparator node passes the level at which the trigger decides.

    The level is read from the run itself, where the second stage passes mid-swing,
    and every trip must come before its own edge of up. The node is taken as it is:
    the pair's gates draw their charge from vf, so the clamp centre dips by up to
    85 mV after each switch, and the node less the centre crossed its level again.
    """
    missing = [name for name in ("time", VCAP, COMPARATOR, UP, SECOND_STAGE) if name not in data]
    if missing:
        raise split.SplitError(f"the macro run has no {', '.join(missing)}")
    time, (vcap, comparator, stage, up) = split.arrays(
        data["time"], *(data[name] for name in (VCAP, COMPARATOR, SECOND_STAGE, UP)))
    level = split.trip_level(time, comparator, stage)
    return split.split(time, vcap, comparator - level, start=time[0], switch=up)


def vcap_slope(data, vdd):
    """Median magnitude of the vcap slope at mid swing, and the period, from one macro transient."""
    clock = period.measure(data["time"], data["v(clk)"], vdd, start=data["time"][0])
    if not clock.oscillates:
        raise NoiseError(f"the macro does not oscillate at code {CODE}")
    time, vcap = data["time"], data[VCAP]
    slopes = np.abs(np.gradient(vcap, time))
    middle = np.abs(vcap - (vcap.max() + vcap.min()) / 2) < 0.1 * np.ptp(vcap)
    if not middle.any():
        raise NoiseError("vcap has no ramp in the window")
    return float(np.median(slopes[middle])), clock.period


def estimate(folder, vdd, header, netlist):
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    data = transient(folder / "transient", vdd, temp, header, netlist)
    slope, clock_period = vcap_slope(data, vdd)
    try:
        loop_delay = period_split(data).loop_delay
    except split.SplitError as error:
        raise NoiseError(f"no loop delay from the macro: {error}") from None
    crossings = {}
    for name, with_io in (("upper", False), ("lower", True)):
        where = trip(folder / f"{name}_sweep", vdd, header, netlist, with_io)
        noise = vcap_noise(folder / f"{name}_noise", vdd, header, netlist, with_io, where, loop_delay)
        crossings[name] = (where, noise, noise / slope)
    jitter = period_jitter([timing for _, _, timing in crossings.values()], clock_period)
    return jitter, slope, loop_delay, crossings
