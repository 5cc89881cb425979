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
STOP_US = 20.0
WINDOW_US = 10.0
LOAD_FF = 20.0
TRIM_OHMS = 10e3
SUPPLY_OHMS = 10.0
RUN_SECONDS = 1800
MOST_WORKERS = 8

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


def top_subcircuit():
    """The top netlist without its includes, whose cells signoff supplies in $SIGNOFF_NETLIST."""
    lines = TOP_NETLIST.read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def trim_bits(code):
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} lies outside 0 to 63")
    return [(code >> bit) & 1 for bit in range(6)]


def deck(code, vdd, temp, header, netlist, probes=()):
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
tran 1n {STOP_US:g}u 0 2n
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
    try:
        result = subprocess.run(
            ["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"],
            cwd=folder, capture_output=True, text=True, timeout=RUN_SECONDS,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder / name}: ngspice ran past {RUN_SECONDS} s") from None
    log = folder / f"{name}.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or ERROR.search(text):
        raise SimulationError(f"{folder / name}: ngspice failed (exit {result.returncode}), see {name}.log")
    return text


def window_start():
    return (STOP_US - WINDOW_US) * 1e-6


def waveforms(code, vdd, temp, folder, header=None, netlist=None, probes=()):
    """Simulate the macro and return v(clk) and the probes over the whole run."""
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    simulate(deck(code, vdd, temp, header, netlist, probes), folder, "run")
    return waveform.load(Path(folder) / "clk.txt", stop=STOP_US * 1e-6)


def run(code, vdd, temp, folder, header=None, netlist=None):
    """Simulate the macro and return its clock over the measurement window."""
    data = waveforms(code, vdd, temp, folder, header, netlist)
    return period.measure(data["time"], data["v(clk)"], vdd, start=window_start())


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
