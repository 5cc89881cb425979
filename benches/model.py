"""The model bench: block benches at the corner, the model's fit, and the model against the transistors.

Each block bench runs the block's schematic with the drawn core's wire loads, fed by the
real bias and DAC at mid code. The whole macro runs through $SIGNOFF_NETLIST, with the
extracted core where signoff gives it.
"""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from katro_trim import law, period, procedure, waveform
from model import fit

from . import macro
from .jitter import defines

CODE = law.MID_CODE
ROOT = Path(__file__).resolve().parent.parent
NETLIST_FOLDER = ROOT / "netlist"
MODEL_SOURCE = ROOT / "model" / "katro.va"
MODEL_NAME = "katro_fitted"
PARAMETERS_FILE = "parameters.json"


# threshold passes: the coarse one of ix in the trigger bench, the fine ones of vcap
COARSE_SLOPE = 0.1e-9 / 1e-9
FINE_SLOPE = 2e-3 / 1e-6
FINE_SPAN = 15e-3
# vcap's slope on the way to a slow pass, slow enough that ix's lag or lead there
# stays well inside FINE_SPAN
HOP_SLOPE = 0.2 / 1e-6
# largest steps: the loop's edges are timed at 2 ns, while in a slow pass vcap moves
# 0.02 mV and the coarse ix 1 nA in 10 ns
EDGE_STEP = 2e-9
SLOW_STEP = 10e-9

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class ModelError(RuntimeError):
    """A model bench whose runs or figures can't be used."""


def figures_of(log):
    found = {}
    for name, value in FIGURE.findall(log):
        try:
            found[name] = float(value)
        except ValueError:
            raise ModelError(f"ngspice printed {name} = {value!r}, not a number") from None
    return found


def block_includes(netlist):
    """The blocks' schematics, where the netlist has the extracted core, and their wire loads."""
    files = [NETLIST_FOLDER / f"{name}.spice" for name in ("katro_ramp", "katro_vtoi", "katro_schmitt")
             if not defines(netlist, name)]
    files.append(NETLIST_FOLDER / "katro_core_wires.spice")
    return "\n".join(f".include {path}" for path in files)


def routes():
    """The top's routes between the DAC and the core, as netlist/katro.spice loads them."""
    lines = [line for line in macro.top_subcircuit().splitlines() if line.lower().startswith("cw_")]
    if not lines:
        raise ModelError("netlist/katro.spice holds no route loads")
    return "\n".join(lines)


def head(title, vdd, temp, header, netlist, code=CODE):
    trim = " ".join("vdd" if value else "vss" for value in macro.trim_bits(code))
    return f"""katro model bench, {title}
.include {header}
.temp {temp:g}
.include {netlist}
{block_includes(netlist)}

vsupply vdd 0 {vdd:g}
vground vss 0 0
xb vdd vss iref katro_bias
xd vdd vss iref {trim} ichg idis io ii ifold ib1 ib2 isink katro_dac
{routes()}
"""


def run(text, folder, name):
    return figures_of(macro.simulate(text, folder, name))


# dac

def dac_deck(vdd, temp, header, netlist):
    """Charge and discharge currents at codes 0, 32 and 63, with the pins where the core holds them."""
    bits = "\n".join(
        f"vt{bit} t{bit} 0 {{{vdd:g}*(floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))}}"
        for bit in range(6))
    steps = "\n".join(
        f"""alterparam code = {code}
reset
op
let chg = i(vmchg)
let dis = i(vmdis)
echo "ichg_code{code} = $&chg"
echo "idis_code{code} = $&dis\"""" for code in (0, law.MID_CODE, law.LAST_CODE))
    return f"""katro model bench, dac currents
.include {header}
.temp {temp:g}
.include {netlist}

.param code={CODE}
vsupply vdd 0 {vdd:g}
xb vdd 0 iref katro_bias
xd vdd 0 iref t0 t1 t2 t3 t4 t5 ichg idis io ii ifold ib1 ib2 isink katro_dac
{bits}

vmchg ichg lchg 0
vlchg lchg 0 {vdd - 0.8:g}
vmdis ldis idis 0
vldis ldis 0 0.3
vio vdd io 0
vii vdd ii 0
vifold vdd ifold 0
vib1 vdd ib1 0
vib2 vdd ib2 0
visink vdd isink 0

.control
{steps}
.endc
.end
"""


# v-to-i, static

VTOI_SWEEP = (0.0, 1.4, 40e-6)
VTOI_SETTLE = 2e-6


def vtoi_deck(vdd, temp, header, netlist):
    """ix and the source voltage against vcap, with ix into a stand-in of the trigger's input.

    A slow ramp of vcap reads the transfer as a DC sweep would, from one operating
    point, where a DC sweep needs gmin stepping at every point. Its lag shifts both
    thresholds alike, so the window keeps its width.
    """
    start, stop, duration = VTOI_SWEEP
    return head("v-to-i transfer", vdd, temp, header, netlist) + f"""
xv vdd vss vcap ifold isink ix katro_vtoi_wired
vcap vcap 0 pwl 0 {start:g} {VTOI_SETTLE:g} {start:g} {VTOI_SETTLE + duration:g} {stop:g}
vix ix ixd 0
xin ixd ixd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlinks vdd vss vcap ix up upb katro_links
vup up vss 0
vupb upb vss {vdd:g}

vichg ichg vss 0
vidis vdd idis 0
vio vdd io 0
vii vdd ii 0
vib1 vdd ib1 0
vib2 vdd ib2 0

.save v(vcap) i(vix) v(isink)
.control
set wr_singlescale
set wr_vecnames
option klu
tran 10n {VTOI_SETTLE + duration:g} 0 20n
wrdata transfer.txt v(vcap) i(vix) v(isink)
.endc
.end
"""


def vtoi_transfer(folder):
    data = waveform.load(folder / "transfer.txt", stop=VTOI_SETTLE + VTOI_SWEEP[2])
    ramp = data["time"] >= VTOI_SETTLE
    return data["v(vcap)"][ramp], data["i(vix)"][ramp], data["v(isink)"][ramp]


def at_current(vcap, ix, vsrc, target):
    """vcap and the source voltage where ix falls through target as vcap rises."""
    falls = np.nonzero((ix[:-1] >= target) & (ix[1:] < target))[0]
    if falls.size != 1:
        raise ModelError(f"ix passes {target:.4g} A {falls.size} times over the vcap sweep")
    index = falls[0]
    share = (ix[index] - target) / (ix[index] - ix[index + 1])
    return (float(vcap[index] + share * (vcap[index + 1] - vcap[index])),
            float(vsrc[index] + share * (vsrc[index + 1] - vsrc[index])))


# schmitt trigger

def schmitt_deck(vdd, temp, header, netlist, source, stop, vcap_hold, title, step=SLOW_STEP):
    """The trigger driven by an ideal ix source (1 uA per volt of vx), loaded by the ramp's switches."""
    return head(title, vdd, temp, header, netlist) + f"""
xs vdd vss ix io ii ib1 ib2 up upb clk katro_schmitt_wired
xr vdd vss ichg idis up upb vcap katro_ramp_wired
vcap vcap 0 {vcap_hold:.6g}
xlinks vdd vss vcap ix up upb katro_links
cclk clk vss 20f

vx vx 0 pwl({source})
gix vss ix vx 0 1u
rix ix vss 100meg
* drain of the v-to-i's common-gate device, which loads ix in the core
cixd ix vss 5f

vifold vdd ifold 0
visink vdd isink 0

.save v(vx) v(up)
.control
set wr_singlescale
set wr_vecnames
option klu
tran 1n {stop:.9g} 0 {step:g}
wrdata trigger.txt v(vx) v(up)
.endc
.end
"""


def pwl(points):
    return " ".join(f"{time:.9g} {value * 1e6:.9g}" for time, value in points)


def coarse_thresholds_source(high=1.3e-6, low=0.1e-6):
    """A triangle of ix down through both thresholds and back: its points, its turn and its stop."""
    hold = 0.5e-6
    sweep = (high - low) / COARSE_SLOPE
    points = [(0, high), (hold, high), (hold + sweep, low), (hold + 2 * sweep, high)]
    return points, hold + sweep, hold + 2 * sweep + 0.1e-6


def trigger_edges(folder, vdd, stop):
    data = waveform.load(folder / "trigger.txt", stop=stop)
    time, vx, up = data["time"], data["v(vx)"] * 1e-6, data["v(up)"]
    return time, vx, period.crossings(time, up, vdd / 2, "fall"), period.crossings(time, up, vdd / 2, "rise")


def coarse_thresholds(folder, vdd, turn, stop):
    """ix at the first switch on the way down and the first on the way up.

    The trigger can switch back and forth for a few tens of nanoseconds on a slow
    ramp, as its own switching kicks ix, so only the first switch of each way counts.
    """
    time, ix, falls, rises = trigger_edges(folder, vdd, stop)
    falls, rises = falls[falls < turn], rises[rises > turn]
    if falls.size == 0 or rises.size == 0:
        raise ModelError("the trigger did not switch both ways on the slow triangle")
    return float(np.interp(falls[0], time, ix)), float(np.interp(rises[0], time, ix))


# ramp

RAMP_HALF = 0.3e-6
# the first ramp starts this far above the window's centre, so the triangle sits about on it
RAMP_SLOPE_GUESS = 0.7e6


def ramp_deck(vdd, temp, header, netlist, centre):
    """The ramp at mid code, steered by a square wave through two kit inverters."""
    half = RAMP_HALF
    return head("ramp", vdd, temp, header, netlist) + f"""
xr vdd vss chg dis up upb vcap katro_ramp_wired
vmchg ichg chg 0
vmdis dis idis 0
xv vdd vss vcap ifold isink ix katro_vtoi_wired
xin ix ix vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlinks vdd vss vcap ix up upb katro_links

vsq sq 0 pulse(0 {vdd:g} {half:g} 2n 2n {half - 2e-9:g} {2 * half:g})
xi1p upb sq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n upb sq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p up upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n up upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

vio vdd io 0
vii vdd ii 0
vib1 vdd ib1 0
vib2 vdd ib2 0

.ic v(vcap)={centre + 0.5 * half * RAMP_SLOPE_GUESS:.6g}
.save v(vcap) i(vmchg) i(vmdis) v(up)
.control
set wr_singlescale
set wr_vecnames
option klu
tran 1n {8 * half:g} 0 2n
wrdata ramp.txt v(vcap) i(vmchg) i(vmdis) v(up)
.endc
.end
"""


def ramp_figures(folder, vdd):
    """Slopes and currents over the middle half of each ramp of the last two periods."""
    stop = 8 * RAMP_HALF
    data = waveform.load(folder / "ramp.txt", stop=stop)
    time, vcap = data["time"], data["v(vcap)"]
    result = {}
    for name, first, current in (("up", 5, "i(vmchg)"), ("down", 4, "i(vmdis)")):
        slopes, currents = [], []
        for start in (first * RAMP_HALF, (first + 2) * RAMP_HALF):
            if start + RAMP_HALF > stop:
                continue
            inside = (time > start + RAMP_HALF / 4) & (time < start + 3 * RAMP_HALF / 4)
            slopes.append(np.polyfit(time[inside], vcap[inside], 1)[0])
            currents.append(np.mean(data[current][inside]))
        result[f"slope_{name}"] = abs(float(np.mean(slopes)))
        result["ichg" if name == "up" else "idis"] = abs(float(np.mean(currents)))
    return result


# v-to-i into the trigger

def chain_deck(vdd, temp, header, netlist, title, drive, stop, start=0.0, step=EDGE_STEP):
    """The V-to-I driving the trigger through an ammeter.

    drive holds the lines that set vcap and load up and upb with the ramp.
    """
    return head(title, vdd, temp, header, netlist) + f"""
xv vdd vss vcap ifold isink ixv katro_vtoi_wired
vix ixv ix 0
xs vdd vss ix io ii ib1 ib2 up upb clk katro_schmitt_wired
xlinks vdd vss vcap ix up upb katro_links
cclk clk vss 20f
{drive}

.save v(vcap) i(vix) v(isink) v(up)
.control
set wr_singlescale
set wr_vecnames
option klu
tran 1n {stop:.9g} {start:.9g} {step:g}
wrdata chain.txt v(vcap) i(vix) v(isink) v(up)
.endc
.end
"""


def static_source(vcap_low, vcap_high):
    """Slow passes of vcap through each threshold.

    Returns the points, the passes as (edge, approach, start) and the stop time. A
    pass holds for a while at its start, so that ix has caught up with vcap after
    the hop there.
    """
    bottom = vcap_low - 0.1
    slow = 2 * FINE_SPAN / FINE_SLOPE
    hold = 0.5e-6
    points = [(0.0, bottom)]
    passes = []

    def to(level, duration):
        points.append((points[-1][0] + duration, level))

    def slow_pass(edge, start, end):
        approach = points[-1][0]
        to(start, abs(start - points[-1][1]) / HOP_SLOPE)
        to(start, hold)
        passes.append((edge, approach, points[-1][0]))
        to(end, slow)

    to(bottom, 0.5e-6)
    slow_pass("top", vcap_high - FINE_SPAN, vcap_high + FINE_SPAN)
    slow_pass("bottom", vcap_low + FINE_SPAN, vcap_low - FINE_SPAN)
    to(bottom, 0.3e-6)
    return points, passes, round(points[-1][0], 9)


def chain_data(folder, vdd, stop):
    data = waveform.load(folder / "chain.txt", stop=stop)
    time = data["time"]
    switches = {"top": period.crossings(time, data["v(up)"], vdd / 2, "fall"),
                "bottom": period.crossings(time, data["v(up)"], vdd / 2, "rise")}
    return data, switches


# up switches only after the pair has steered I_o, whose kick moves ix, so the
# threshold is read this long before up switches. vcap moves 0.2 mV on a slow pass
# in that time
BEFORE_SWITCH = 100e-9


def static_thresholds(folder, vdd, stop, passes):
    """vcap, ix and the source voltage where the trigger first switches on each slow pass.

    On a slow pass the trigger can switch back and forth for a few tens of
    nanoseconds, as its own switching kicks ix, so each pass counts only its first
    switch, and reads its figures BEFORE_SWITCH ahead of it.
    """
    data, switches = chain_data(folder, vdd, stop)
    found = {}
    for edge, approach, start in passes:
        later = switches[edge][switches[edge] > approach]
        if later.size == 0:
            raise ModelError(f"the trigger did not switch on the {edge} pass from {start * 1e6:.4g} us")
        if later[0] < start:
            raise ModelError(f"the trigger switched on the way to the {edge} pass at {start * 1e6:.4g} us")
        moment = later[0] - BEFORE_SWITCH
        if moment < start:
            raise ModelError(f"the trigger switched within {BEFORE_SWITCH * 1e9:g} ns of the {edge} pass's start")
        found[edge] = [float(np.interp(moment, data["time"], data[name])) for name in ("v(vcap)", "i(vix)", "v(isink)")]
    (vcap_high, ilow, vsrc_high), (vcap_low, ihigh, vsrc_low) = found["top"], found["bottom"]
    return {"ilow": ilow, "ihigh": ihigh, "vcap_low": vcap_low, "vcap_high": vcap_high,
            "vsrc_low": vsrc_low, "vsrc_high": vsrc_high}


LOOP_STOP = 14e-6
LOOP_SETTLE = 8e-6


def loop_drive(charge, discharge, start):
    """vcap from the ramp itself, on ideal sources of the ramp bench's currents.

    The ramp replaces the held ramp as the load of up and upb, so its switches
    reverse vcap as in the core, and vcap keeps its coupling to the V-to-I's gate.
    The DAC's own ramp outputs are parked.
    """
    return f"""xrl vdd vss chg dis up upb vcap katro_ramp_wired
ichgsrc vdd chg {charge:.6g}
idissrc dis vss {discharge:.6g}
cchg chg vss 50f
cdis dis vss 50f
vichgpark ichg vss 0
vidispark vdd idis 0
.ic v(vcap)={start:.6g}"""


# the trigger's own delay where ix reaches its threshold only as the trigger switches
TD_FLOOR = 1e-9


def nearest(crossings, moment):
    if crossings.size == 0:
        return None
    return float(crossings[np.argmin(np.abs(crossings - moment))])


def loop_timing(folder, vdd, stop, static):
    """Lag and delay of each edge, averaged over the loop's last cycles.

    The edge's whole delay runs from vcap's crossing of its static threshold to up at
    half the supply. Of it, the lag runs to ix's crossing of its own threshold and the
    trigger's delay from there. Where ix crosses its threshold only as the trigger
    switches, or after, as it can at ff, the trigger's delay is held at TD_FLOOR and
    the rest counts as lag, since only their sum sets the period. ix's crossings after
    the switch are those of the switching kick and do not count.
    """
    data, switches = chain_data(folder, vdd, stop)
    time, vcap, ix = data["time"], data["v(vcap)"], data["i(vix)"]
    timing = {}
    for edge, kind, threshold, current in (("top", "fall", static["vcap_high"], static["ilow"]),
                                           ("bottom", "rise", static["vcap_low"], static["ihigh"])):
        lags, delays = [], []
        for switch in switches[edge][switches[edge] > LOOP_SETTLE]:
            window = (time > switch - 0.3e-6) & (time < switch + 0.1e-6)
            vcap_crossing = nearest(period.crossings(time[window], vcap[window], threshold,
                                                     "rise" if edge == "top" else "fall"), switch)
            if vcap_crossing is None:
                raise ModelError(f"vcap does not cross its {edge} threshold near the switch at {switch * 1e6:.4g} us")
            # the trigger's own switching kicks ix back across its threshold, so only a
            # crossing before the switch counts
            before = window & (time <= switch)
            ix_crossings = period.crossings(time[before], ix[before], current, kind)
            delay = max(switch - ix_crossings[-1], TD_FLOOR) if ix_crossings.size else TD_FLOOR
            delays.append(delay)
            lags.append(switch - vcap_crossing - delay)
        if len(delays) < 3:
            raise ModelError(f"the loop switched only {len(delays)} times at its {edge} after settling")
        timing[f"lag_{edge}"] = float(np.mean(lags))
        timing[f"td_{edge}"] = float(np.mean(delays))
    return timing


# the model itself

MODEL_STOP = 24e-6
MODEL_WINDOW = 12e-6


def model_deck(vdd, temp, card, osdi, codes, step=0.5e-9):
    sweep = "\n".join(
        "\n".join(f"alter vt{bit} dc = {vdd * value:g}" for bit, value in enumerate(macro.trim_bits(code)))
        + f"""
tran {step:g} {MODEL_STOP:g} 0 {step:g}
meas tran first when v(clk)={vdd / 2:g} rise=1 td={MODEL_WINDOW:g}
meas tran last when v(clk)={vdd / 2:g} rise=5 td={MODEL_WINDOW:g}
let f = 4/(last - first)
echo "f_code{code} = $&f"
destroy all""" for code in codes)
    trim = "\n".join(f"vt{bit} trim{bit} 0 0" for bit in range(6))
    return model_top("the verilog-a model", card, temp, f"pwl 0 0 {macro.RAMP_US:g}u {vdd:g}", trim) + f"""
.control
pre_osdi {osdi}
{sweep}
.endc
.end
"""


def model_top(title, card, temp, supply, trim):
    """The compiled model with its trim pins and clock load, the supply's source given as supply.

    vss is tied to ground through a 0 V source. Gear integration, since the
    trapezoidal rule stalls on the trigger's state for some parts with lags of 30 ns
    and more.
    """
    return f"""katro model bench, {title}
{card}
.option method=gear
.temp {temp:g}
vsupply vdd 0 {supply}
vground vss 0 0
{trim}
nkatro vdd vss trim0 trim1 trim2 trim3 trim4 trim5 clk {MODEL_NAME}
cload clk vss {macro.LOAD_FF:g}f
"""


# the model from its DC operating point: the supply and the trim pins stand at their
# values from t = 0 and the transient has no uic, as in a top level that places the
# model and runs a transient unless told otherwise. Its rising clock edges are counted
# up to the measurement window (the row model_dc_start), and the window gives its
# frequency as in the run from the supply ramp.
DC_START_FILE = "dc_start.txt"


def dc_start_deck(vdd, temp, card, osdi, code=CODE, step=0.5e-9):
    trim = "\n".join(f"vt{bit} trim{bit} 0 {vdd * value:g}" for bit, value in enumerate(macro.trim_bits(code)))
    return model_top("the verilog-a model from its dc operating point", card, temp, f"{vdd:g}", trim) + f"""
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
tran {step:g} {MODEL_STOP:g} 0 {step:g}
wrdata {DC_START_FILE} v(clk)
.endc
.end
"""


def dc_start_clock(path, vdd, window=MODEL_WINDOW, periods=4):
    """Rising clock edges before the window, and the frequency over its first periods (None without them)."""
    data = waveform.load(path, stop=MODEL_STOP)
    rises = period.crossings(data["time"], data["v(clk)"], vdd / 2, "rise")
    later = rises[rises > window]
    frequency = periods / float(later[periods] - later[0]) if later.size > periods else None
    return int(np.count_nonzero(rises <= window)), frequency


def model_dc_start(folder, vdd, temp, parameters, osdi):
    card = fit.model_card(MODEL_NAME, parameters)
    macro.simulate(dc_start_deck(vdd, temp, card, osdi), folder, "dc_start")
    return dc_start_clock(Path(folder) / DC_START_FILE, vdd)


def compile_model(folder):
    import subprocess

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "katro.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed on {MODEL_SOURCE}: {result.stderr.strip()}")
    return osdi


def model_frequencies(folder, vdd, temp, parameters, codes, osdi=None):
    osdi = osdi or compile_model(folder)
    card = fit.model_card(MODEL_NAME, parameters)
    found = run(model_deck(vdd, temp, card, osdi, codes), folder, "model")
    try:
        return {code: found[f"f_code{code}"] for code in codes}
    except KeyError as missing:
        raise ModelError(f"the model run gave no frequency for {missing}") from None


def code_for(frequencies, target_hz=procedure.TARGET_HZ):
    """The real-valued code at which the model reaches target_hz, by the trim law through its runs.

    Outside 0 to 63 the law's fit through the end codes extrapolates, so a part out of
    range reads below 0 or above 63.
    """
    codes = sorted(frequencies)
    points = [(code, 1 / frequencies[code]) for code in codes]
    period_target = 1 / target_hz
    for (low_code, low_period), (high_code, high_period) in zip(points, points[1:]):
        if (low_period - period_target) * (high_period - period_target) <= 0:
            a, b = law.fit([(low_code, low_period), (high_code, high_period)], 0.0)
            return law.code_for(period_target, a, b)
    a, b = law.fit([points[0], points[-1]], 0.0)
    return law.code_for(period_target, a, b)


# the bench

def side_by_side(*jobs):
    return macro.side_by_side(lambda job: job(), jobs)


def measure(folder, vdd, temp, header, netlist):
    """Every block bench, the fit, the transistors at mid code, and the model at codes 0, 32 and 63."""
    folder = Path(folder)
    figures = {}

    def transistors():
        clock = macro.run(CODE, vdd, temp, folder / "macro", header, netlist, window=macro.NEAR_MID)
        if not clock.oscillates:
            raise ModelError(f"the macro does not oscillate at code {CODE}")
        return clock.frequency

    def dac():
        return run(dac_deck(vdd, temp, header, netlist), folder / "dac", "dac")

    def transfer():
        macro.simulate(vtoi_deck(vdd, temp, header, netlist), folder / "vtoi", "vtoi")
        return vtoi_transfer(folder / "vtoi")

    source, turn, coarse_stop = coarse_thresholds_source()

    def thresholds():
        text = schmitt_deck(vdd, temp, header, netlist, pwl(source), coarse_stop, 0.7, "trigger thresholds")
        macro.simulate(text, folder / "thresholds", "thresholds")
        return coarse_thresholds(folder / "thresholds", vdd, turn, coarse_stop)

    f_transistor, figures["dac"], (vcap, ix, vsrc), (ilow, ihigh) = side_by_side(
        transistors, dac, transfer, thresholds)
    vcap_low, _ = at_current(vcap, ix, vsrc, ihigh)
    vcap_high, _ = at_current(vcap, ix, vsrc, ilow)

    macro.simulate(ramp_deck(vdd, temp, header, netlist, (vcap_low + vcap_high) / 2), folder / "ramp", "ramp")
    figures["ramp"] = ramp_figures(folder / "ramp", vdd)

    points, passes, static_stop = static_source(vcap_low, vcap_high)
    ramp = figures["ramp"]
    # the loop starts below the window, where the trigger has one state only
    drive = loop_drive(ramp["ichg"], ramp["idis"], vcap_low - 0.05)

    def static_run():
        # the ramp loads up and upb with its vcap on the driven node, whose source takes its current
        source = (f"vcap vcap vss pwl({' '.join(f'{time:.9g} {value:.6g}' for time, value in points)})\n"
                  "xr vdd vss ichg idis up upb vcap katro_ramp_wired")
        text = chain_deck(vdd, temp, header, netlist, "static thresholds", source, static_stop, step=SLOW_STEP)
        macro.simulate(text, folder / "static", "static")
        return static_thresholds(folder / "static", vdd, static_stop, passes)

    def loop_run():
        text = chain_deck(vdd, temp, header, netlist, "loop on an ideal ramp", drive, LOOP_STOP)
        macro.simulate(text, folder / "loop", "loop")

    static, _ = side_by_side(static_run, loop_run)
    timing = loop_timing(folder / "loop", vdd, LOOP_STOP, static)
    figures["thresholds"] = {name: static[name] for name in ("ilow", "ihigh")}
    figures["vtoi"] = {"ifold": float(ix[0]), **{name: static[name] for name in ("vcap_low", "vcap_high", "vsrc_low", "vsrc_high")}}
    figures["lag"] = {name: timing[name] for name in ("lag_top", "lag_bottom")}
    figures["delay"] = {name: timing[name] for name in ("td_top", "td_bottom")}

    parameters = fit.parameters(figures)
    osdi = compile_model(folder / "model")
    frequencies, dc_start = side_by_side(
        lambda: model_frequencies(folder / "model", vdd, temp, parameters, (0, CODE, law.LAST_CODE), osdi),
        lambda: model_dc_start(folder / "dc_start", vdd, temp, parameters, osdi))
    return parameters, figures, frequencies, dc_start, f_transistor


def bench():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    parameters, figures, frequencies, (dc_rises, f_dc), f_transistor = measure(folder, vdd, temp, header, netlist)
    (folder / PARAMETERS_FILE).write_text(json.dumps({"vdd": vdd, "temp": temp, "parameters": parameters}, indent=1))

    def figure(name, value):
        print(f"{name} = {value:.6g}")

    f_model = frequencies[CODE]
    error_ramp = abs(f_model / f_transistor - 1) * 100
    figure("f_model_mhz", f_model / 1e6)
    figure("f_transistor_mhz", f_transistor / 1e6)
    figure("error_ramp_pct", error_ramp)
    figure("dc_start_rises", dc_rises)
    if f_dc is None:
        # without a clock from the operating point there is no agreement to judge, so
        # error_pct is left out and its row reads as not measured
        print(f"the model from its dc operating point gave no clock in its window from {MODEL_WINDOW * 1e6:g} us",
              file=sys.stderr)
    else:
        error_dc = abs(f_dc / f_transistor - 1) * 100
        figure("f_model_dc_mhz", f_dc / 1e6)
        figure("error_dc_pct", error_dc)
        figure("error_pct", max(error_ramp, error_dc))
    figure("code_1mhz", code_for(frequencies))
    figure("f_model_code0_mhz", frequencies[0] / 1e6)
    figure("f_model_code63_mhz", frequencies[law.LAST_CODE] / 1e6)
    figure("f_equations_mhz", 1e-6 / fit.period(parameters))
    figure("c_pf", parameters["c"] * 1e12)
    figure("ichg_ua", figures["ramp"]["ichg"] * 1e6)
    figure("idis_ua", figures["ramp"]["idis"] * 1e6)
    figure("r_kohm", parameters["r"] * 1e-3)
    figure("v0_v", parameters["v0"])
    figure("nut_mv", parameters["nut"] * 1e3)
    figure("ifold_ua", parameters["ifold"] * 1e6)
    figure("isink_ua", parameters["isink"] * 1e6)
    figure("ilow_ua", parameters["ilow"] * 1e6)
    figure("ihigh_ua", parameters["ihigh"] * 1e6)
    figure("window_mv", fit.window(parameters) * 1e3)
    figure("lag_top_ns", parameters["lag_top"] * 1e9)
    figure("lag_bottom_ns", parameters["lag_bottom"] * 1e9)
    figure("vcap_low_v", figures["vtoi"]["vcap_low"])
    figure("vcap_high_v", figures["vtoi"]["vcap_high"])
    figure("td_top_ns", figures["delay"]["td_top"] * 1e9)
    figure("td_bottom_ns", figures["delay"]["td_bottom"] * 1e9)
    figure("slope_up_v_per_us", figures["ramp"]["slope_up"] * 1e-6)
    figure("slope_down_v_per_us", figures["ramp"]["slope_down"] * 1e-6)
