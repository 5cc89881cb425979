"""Transient runs of the whole macro in ngspice, for the command benches."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from katro_trim import period, waveform

ROOT = Path(__file__).resolve().parent.parent
TOP_NETLIST = ROOT / "netlist" / "katro.spice"

RAMP_US = 2.0
LOAD_FF = 20.0
TRIM_OHMS = 10e3
SUPPLY_OHMS = 10.0
MOST_WORKERS = 8

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


# Length of the whole-macro transients, the one place for every kind of run of the
# command benches (doc/notes/ci-transient-length.rst). The supply rises in RAMP_US,
# the bias starts, and the period settles to 0.02% by 9.6 us at tt; SETTLE_US adds
# 2 us for a Schmitt trigger that settles more slowly. The window then holds
# PERIODS whole periods at the slowest frequency that the kind of run can see, and
# period.measure takes the last five of them.
SETTLE_US = 11.0
PERIODS = 6
# every whole-macro transient solves with klu, which takes about a quarter less cpu than
# sparse and moves the period by 0.004% at tt. the .noise decks keep sparse, since klu
# breaks .noise.
# largest time step: 10 ns moves the period by 0.026% from the 2 ns that the runs
# took before (5 ns by 0.017%), at less CPU, since the clock's edges set the step near them
STEP_NS = 10


class Window:
    """A run that settles by SETTLE_US and then holds PERIODS periods at slowest_mhz."""

    def __init__(self, slowest_mhz):
        self.slowest_mhz = slowest_mhz

    @property
    def start(self):
        return SETTLE_US * 1e-6

    @property
    def stop_us(self):
        return round(SETTLE_US + PERIODS / self.slowest_mhz, 3)


# any code at any corner: code 0 at ss, 1.4 V, 0 C runs at 0.55 to 0.65 MHz
ANY_CODE = Window(0.5)
# code 32 at any corner's supply and temperature (0.82 MHz and up under mismatch at
# ss, 1.4 V, 0 C), the trim search at 1.8 V (code 32, then codes near 1 MHz), and
# the trimmed code over the drift points (within a few % of 1 MHz)
NEAR_MID = Window(0.75)

STOP_US = ANY_CODE.stop_us
WINDOW_US = STOP_US - SETTLE_US


def top_subcircuit():
    """The top netlist without its includes, whose cells signoff supplies in $SIGNOFF_NETLIST."""
    lines = TOP_NETLIST.read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def trim_bits(code):
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} lies outside 0 to 63")
    return [(code >> bit) & 1 for bit in range(6)]


def deck(code, vdd, temp, header, netlist, probes=(), window=ANY_CODE):
    bits = trim_bits(code)
    vectors = " ".join(["v(clk)", *probes])
    trim = "\n".join(
        f"vtrim{bit} trim{bit}_source 0 {vdd * value:g}\nrtrim{bit} trim{bit}_source trim{bit} {TRIM_OHMS:g}"
        for bit, value in enumerate(bits)
    )
    return f"""katro macro, code {code}, {vdd:g} V, {temp:g} C
.include {header}
.temp {temp:g}
.include {netlist}
{top_subcircuit()}

xkatro vdd vss trim0 trim1 trim2 trim3 trim4 trim5 clk katro
vsupply supply 0 pwl 0 0 {RAMP_US:g}u {vdd:g}
rsupply supply vdd {SUPPLY_OHMS:g}
vground vss 0 0
{trim}
cload clk 0 {LOAD_FF:g}f

.save {vectors}
.control
set wr_singlescale
set wr_vecnames
option klu
tran 1n {window.stop_us:g}u 0 {STEP_NS:g}n
wrdata clk.txt {vectors}
.endc
.end
"""


def simulate(text, folder, name):
    """Run one deck in its own folder with one thread, and fail on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"],
                            cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or ERROR.search(text):
        raise SimulationError(f"{folder / name}: ngspice failed (exit {result.returncode}), see {name}.log")
    return text


def window_start(window=ANY_CODE):
    return window.start


def waveforms(code, vdd, temp, folder, header=None, netlist=None, probes=(), window=ANY_CODE):
    """Simulate the macro and return v(clk) and the probes over the whole run."""
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    simulate(deck(code, vdd, temp, header, netlist, probes, window), folder, "run")
    return waveform.load(Path(folder) / "clk.txt", stop=window.stop_us * 1e-6)


def run(code, vdd, temp, folder, header=None, netlist=None, window=ANY_CODE):
    """Simulate the macro and return its clock over the measurement window."""
    data = waveforms(code, vdd, temp, folder, header, netlist, window=window)
    return clock(data, vdd, window)


def clock(data, vdd, window=ANY_CODE):
    """The clock of a macro run over its window."""
    return period.measure(data["time"], data["v(clk)"], vdd, start=window.start)


def workers(jobs):
    """Runs side by side: one a core, at most MOST_WORKERS, and fewer where KATRO_WORKERS says so."""
    limit = min(MOST_WORKERS, os.cpu_count() or 1)
    try:
        limit = min(limit, int(os.environ.get("KATRO_WORKERS", limit)))
    except ValueError:
        raise SimulationError("KATRO_WORKERS is not a whole number") from None
    return max(1, min(limit, jobs))


def side_by_side(function, items):
    """function(item) for every item in a pool of one-thread ngspice runs, results in order.

    The first failure cancels the runs not started yet and is raised once the
    running ones end.
    """
    items = list(items)
    pool = ThreadPoolExecutor(max_workers=workers(len(items)))
    futures = [pool.submit(function, item) for item in items]
    try:
        return [future.result() for future in futures]
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    finally:
        pool.shutdown(wait=True)
