"""Datasheet plots: command benches that signoff runs, and the drawings of their results in doc/plots/."""

import csv
import io
import json
import math
import os
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from katro_trim import law, period, procedure, waveform

from . import bench, jitter, macro

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/plots.toml"
BUILD = ROOT / "build" / "plots"
PLOTS = ROOT / "doc" / "plots"
CODES_CSV = ROOT / "build" / "model" / "codes.csv"
LAYOUT = ROOT / "build" / "layout" / "katro_core.mag"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

CODE = 20
SUPPLIES = (1.4, 1.8, 1.98)
TEMPERATURES = tuple(range(0, 71, 10))
SPLIT_SUPPLIES = (1.4, 1.55, 1.7, 1.85, 1.98)
SPLIT_CODES = (CODE, 63)
CORNERS = ("tt", "ss", "ff")
CODES = range(64)
WORKERS = 3
TARGET_MHZ = 1.0

SIZE_INCHES = (6, 3.5)
DPI = 100
MOST_BYTES = 80_000
LAYOUT_PIXELS = 1200

MACRO_SOURCE = "extracted core with the bias and DAC schematics"
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$")

SIMULATED = ("waveform", "temperature", "supply_split")


class PlotError(RuntimeError):
    """A plot whose data is missing or can't be read."""


ERRORS = (PlotError, waveform.WaveformError, period.MeasurementError, macro.SimulationError, law.TrimError)


# command benches, run by signoff in $SIGNOFF_DIR

def corner_temp():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise SystemExit("SIGNOFF_TEMP is not set to a number") from None


def vcap_probe(netlist):
    """vcap's probe. The extraction flattens the blocks but keeps vcap, which the core labels in its top cell."""
    if not jitter.defines(netlist, "katro_ramp") and not re.search(r"\bvcap\b", Path(netlist).read_text().lower()):
        raise PlotError(f"{netlist}: the extracted core has no net named vcap")
    return jitter.VCAP


def point_name(vdd, temp):
    return f"f_{vdd:g}v_{temp:g}c_mhz".replace(".", "p")


def supply_suffix(vdd):
    return f"{vdd:g}v".replace(".", "p")


def waveform_bench():
    vdd, temp = bench.corner_vdd(), corner_temp()
    probe = vcap_probe(os.environ["SIGNOFF_NETLIST"])
    data = macro.waveforms(CODE, vdd, temp, bench.work_folder() / "macro", probes=(probe,))
    clock = period.measure(data["time"], data["v(clk)"], vdd, start=macro.window_start())
    if not clock.oscillates:
        raise macro.SimulationError(f"no whole clock at code {CODE}, {vdd:g} V, {temp:g} C")
    bench.figure("f_mhz", clock.frequency / 1e6)
    bench.figure("duty_pct", clock.duty * 100)


def temperature_bench():
    folder = bench.work_folder()
    points = [(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES]

    def measure(point):
        vdd, temp = point
        clock = macro.run(CODE, vdd, temp, folder / f"f_{vdd:g}v_{temp:g}c")
        if not clock.oscillates:
            raise macro.SimulationError(f"no whole clock at code {CODE}, {vdd:g} V, {temp:g} C")
        return clock.frequency

    for (vdd, temp), value in zip(points, macro.side_by_side(measure, points)):
        bench.figure(point_name(vdd, temp), value / 1e6)


def ramp_slopes(time, vcap):
    """Median rising and falling slope of vcap over the middle half of its swing."""
    slopes = np.gradient(vcap, time)
    middle = np.abs(vcap - (vcap.max() + vcap.min()) / 2) < 0.25 * np.ptp(vcap)
    rising, falling = slopes[middle & (slopes > 0)], -slopes[middle & (slopes < 0)]
    if rising.size == 0 or falling.size == 0:
        raise PlotError("vcap has no rising or no falling ramp in the window")
    return float(np.median(rising)), float(np.median(falling))


def period_terms(first, second, time, vcap):
    """The period at the first code split by the trim law fitted to both codes.

    first and second are (code, period) pairs of one part at one supply, and time
    and vcap the first code's waveform over whole periods. B, the law's delay term,
    is the delay time, and A / (64 + code) the ramp time across the window.
    """
    code, length = first
    a, b = law.fit([first, second], procedure.B_NOMINAL)
    ramp = a / (law.BASE_UNITS + code)
    slope_up, slope_down = ramp_slopes(time, vcap)
    window = ramp / (1 / slope_up + 1 / slope_down)
    swing = float(np.ptp(vcap))
    return {"period": length, "ramp_time": ramp, "delay_time": b, "slope_up": slope_up,
            "slope_down": slope_down, "window": window, "swing": swing, "overshoot": swing - window}


def supply_split_bench():
    temp = corner_temp()
    probe = vcap_probe(os.environ["SIGNOFF_NETLIST"])
    folder = bench.work_folder()
    points = [(vdd, code) for vdd in SPLIT_SUPPLIES for code in SPLIT_CODES]

    def run(point):
        vdd, code = point
        data = macro.waveforms(code, vdd, temp, folder / f"split_{vdd:g}v_code{code}", probes=(probe,))
        clock = period.measure(data["time"], data["v(clk)"], vdd, start=macro.window_start())
        if not clock.oscillates:
            raise macro.SimulationError(f"no whole clock at code {code}, {vdd:g} V, {temp:g} C")
        start, stop = two_periods(data["time"], data["v(clk)"], vdd)
        inside = (data["time"] >= start) & (data["time"] <= stop)
        return clock.period, data["time"][inside], data[probe][inside]

    results = dict(zip(points, macro.side_by_side(run, points)))
    for vdd in SPLIT_SUPPLIES:
        (length, time, vcap), (other, _, _) = (results[vdd, code] for code in SPLIT_CODES)
        terms = period_terms((SPLIT_CODES[0], length), (SPLIT_CODES[1], other), time, vcap)
        suffix = supply_suffix(vdd)
        bench.figure(f"f_{suffix}_mhz", 1e-6 / terms["period"])
        bench.figure(f"f_code{SPLIT_CODES[1]}_{suffix}_mhz", 1e-6 / other)
        for name in ("ramp_time", "delay_time"):
            bench.figure(f"{name}_{suffix}_ns", terms[name] * 1e9)
        bench.figure(f"delay_share_{suffix}_pct", terms["delay_time"] / terms["period"] * 100)
        for name in ("slope_up", "slope_down"):
            bench.figure(f"{name}_{suffix}_v_per_us", terms[name] * 1e-6)
        for name in ("window", "swing", "overshoot"):
            bench.figure(f"{name}_{suffix}_mv", terms[name] * 1e3)


BENCHES = {"waveform": waveform_bench, "temperature": temperature_bench, "supply_split": supply_split_bench}


# runs through signoff

def now():
    return datetime.now(timezone.utc)


def simulate(name):
    out = BUILD / name
    command = ["signoff", "sim", CONFIG, name, "--corner", "tt", "--samples", "0", "-j", str(WORKERS),
               "--out", str(out.relative_to(ROOT))]
    started = now()
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, KATRO_WORKERS=str(WORKERS)),
                            capture_output=True, text=True)
    finished = now()
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PlotError(f"`{' '.join(command)}` failed (exit {result.returncode}), see {out / 'sim.log'}")
    record = {"command": " ".join(command), "started": started.isoformat(), "finished": finished.isoformat()}
    (out / "run.json").write_text(json.dumps(record, indent=1) + "\n")


def run_record(name):
    path = BUILD / name / "run.json"
    if not path.is_file():
        raise PlotError(f"{path}: no record of the {name} run, so it has not been simulated")
    record = json.loads(path.read_text())
    record["started"] = datetime.fromisoformat(record["started"])
    return record


def run_caption(name):
    record = run_record(name)
    return f"{record['command']}, {record['started']:%Y-%m-%d %H:%M} UTC, {MACRO_SOURCE}"


def bench_folder(name):
    """The one folder in which signoff ran the bench at tt."""
    folders = sorted(path for path in (BUILD / name / "spec" / name).glob("tt*") if path.is_dir())
    if len(folders) != 1:
        raise PlotError(f"{BUILD / name / 'spec' / name}: {len(folders)} run folders at tt, expected one")
    return folders[0]


def printed(path):
    """Figures printed as name = number, the last one where a name repeats."""
    if not path.is_file():
        raise PlotError(f"{path}: no log of the bench")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def bench_figures(name, wanted):
    path = bench_folder(name) / "command.log"
    figures = printed(path)
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise PlotError(f"{path}: no figure {', '.join(missing)}")
    return figures


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    matplotlib.pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 9, "axes.grid": True,
                                       "grid.alpha": 0.3, "legend.fontsize": 7})
    return matplotlib.pyplot


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=5.5, color="0.3", ha="left", va="bottom", wrap=True)


def save(figure, path):
    """Write the figure as a palette PNG, which keeps a line plot to a few tens of kB."""
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot().close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.FASTOCTREE)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    image.save(path, optimize=True)
    size = path.stat().st_size
    if size > MOST_BYTES:
        raise PlotError(f"{path}: {size} bytes, more than {MOST_BYTES}")
    return path


def two_periods(time, clock, vdd):
    """From the third-last to the last rising edge of the clock."""
    rises = period.crossings(time, clock, vdd / 2, "rise")
    rises = rises[rises >= macro.window_start()]
    if rises.size < 3:
        raise PlotError(f"{rises.size} rising clock edges in the window, 3 needed for two periods")
    return rises[-3], rises[-1]


def draw_waveform(path=PLOTS / "waveform.png"):
    source = bench_folder("waveform") / "macro" / "clk.txt"
    vdd = bench.TRIM_VDD
    data = waveform.load(source, stop=macro.STOP_US * 1e-6)
    if jitter.VCAP not in data:
        raise PlotError(f"{source}: no column {jitter.VCAP}")
    figures = bench_figures("waveform", ["f_mhz", "duty_pct"])
    start, stop = two_periods(data["time"], data["v(clk)"], vdd)
    margin = 0.05 * (stop - start)
    inside = (data["time"] >= start - margin) & (data["time"] <= stop + margin)
    time = (data["time"][inside] - start) * 1e6

    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES,
                                          gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(time, data[jitter.VCAP][inside], color="tab:blue", lw=1)
    upper.set_ylabel("vcap (V)")
    upper.set_title(f"vcap and clk of the extracted core, code {CODE}, tt, 1.8 V, 27 C: "
                    f"{figures['f_mhz']:.4f} MHz, duty {figures['duty_pct']:.1f}%")
    lower.plot(time, data["v(clk)"][inside], color="tab:red", lw=1)
    lower.set_ylabel("clk (V)")
    lower.set_xlabel("time from a rising clock edge (us)")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, run_caption("waveform"))
    return save(figure, path)


def draw_temperature(path=PLOTS / "temperature.png"):
    names = {(vdd, temp): point_name(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES}
    figures = bench_figures("temperature", list(names.values()))

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for vdd, marker in zip(SUPPLIES, "os^"):
        values = [figures[names[vdd, temp]] for temp in TEMPERATURES]
        axes.plot(TEMPERATURES, values, marker=marker, ms=3, lw=1, label=f"{vdd:g} V")
    axes.axhline(TARGET_MHZ, color="0.4", lw=0.8, ls="--")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Trimmed frequency against temperature, code {CODE}, tt models, extracted core")
    axes.legend(title="supply", loc="best")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, run_caption("temperature"))
    return save(figure, path)


def draw_supply_split(path=PLOTS / "supply_split.png"):
    units = {"ramp_time": "ns", "delay_time": "ns", "window": "mv", "swing": "mv", "overshoot": "mv"}
    wanted = {(term, vdd): f"{term}_{supply_suffix(vdd)}_{unit}" for term, unit in units.items()
              for vdd in SPLIT_SUPPLIES}
    figures = bench_figures("supply_split", list(wanted.values()))

    def series(term):
        return np.array([figures[wanted[term, vdd]] for vdd in SPLIT_SUPPLIES])

    supplies = np.array(SPLIT_SUPPLIES)
    labels = [f"{vdd:g}" for vdd in supplies]
    ramp, delay = series("ramp_time"), series("delay_time")
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE_INCHES)
    width = 0.1
    left.bar(supplies, ramp, width, label="ramp time A/(64 + code)", color="tab:blue")
    left.bar(supplies, delay, width, bottom=ramp, label="delay time B", color="tab:orange")
    for vdd, total, part in zip(supplies, ramp + delay, delay):
        left.annotate(f"{part:.0f}", (vdd, total), ha="center", va="bottom", fontsize=6)
    left.set_ylim(0, 1.35 * max(ramp + delay))
    left.set_xticks(supplies, labels)
    left.set_xlabel("supply (V)")
    left.set_ylabel("time (ns)")
    left.set_title(f"Period, A and B fitted to codes {SPLIT_CODES[0]} and {SPLIT_CODES[1]}")
    left.legend(loc="upper center", ncol=2, fontsize=6)

    right.plot(supplies, series("swing"), marker="o", ms=3, lw=1, label="swing of vcap")
    right.plot(supplies, series("window"), marker="s", ms=3, lw=1, label="window between the thresholds")
    right.plot(supplies, series("overshoot"), marker="^", ms=3, lw=1, label="overshoot, both ends")
    right.set_xticks(supplies, labels)
    right.set_xlabel("supply (V)")
    right.set_ylabel("vcap (mV)")
    right.set_title("vcap swing")
    right.set_ylim(0, 1.15 * max(series("swing")))
    right.legend(loc="center right")
    figure.suptitle(f"Period terms against supply at code {CODE}, tt, 27 C, extracted core", fontsize=9)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, run_caption("supply_split"))
    return save(figure, path)


def read_codes(path):
    """corner -> frequencies in MHz at codes 0 to 63, from the model's CSV."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing: the model's sweep of every code at tt, ss and ff has not been "
                        f"written, so the frequency-against-code plot can't be drawn (make plots-transistor "
                        f"draws the others)")
    found = {corner: {} for corner in CORNERS}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"corner", "code", "f_mhz"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: the header must name the columns corner, code and f_mhz")
        for number, row in enumerate(reader, start=2):
            try:
                corner, code, value = row["corner"].strip(), int(row["code"]), float(row["f_mhz"])
            except (AttributeError, TypeError, ValueError):
                raise PlotError(f"{path}:{number}: unreadable row {row}") from None
            if corner not in found:
                raise PlotError(f"{path}:{number}: corner {corner!r} is none of {', '.join(CORNERS)}")
            if code not in CODES:
                raise PlotError(f"{path}:{number}: code {code} lies outside 0 to 63")
            if code in found[corner]:
                raise PlotError(f"{path}:{number}: code {code} at {corner} appears twice")
            if not (math.isfinite(value) and value > 0):
                raise PlotError(f"{path}:{number}: frequency {value!r} is not a positive number")
            found[corner][code] = value
    for corner, values in found.items():
        missing = [code for code in CODES if code not in values]
        if missing:
            raise PlotError(f"{path}: {len(missing)} codes missing at {corner}, first {missing[0]}")
    return {corner: np.array([values[code] for code in CODES]) for corner, values in found.items()}


def target_code(frequencies):
    """The real-valued code at which the frequency passes the target, or None outside 0 to 63."""
    codes = np.arange(len(frequencies), dtype=float)
    order = np.argsort(frequencies)
    if not frequencies.min() <= TARGET_MHZ <= frequencies.max():
        return None
    return float(np.interp(TARGET_MHZ, frequencies[order], codes[order]))


def draw_codes(source=CODES_CSV, path=PLOTS / "codes.png"):
    frequencies = read_codes(source)
    written = datetime.fromtimestamp(Path(source).stat().st_mtime, timezone.utc)
    try:
        shown = Path(source).resolve().relative_to(ROOT)
    except ValueError:
        shown = Path(source)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for corner, color in zip(CORNERS, ("tab:green", "tab:blue", "tab:red")):
        needed = target_code(frequencies[corner])
        label = corner if needed is None else f"{corner}, 1 MHz at code {needed:.1f}"
        axes.plot(list(CODES), frequencies[corner], lw=1, color=color, label=label)
        if needed is not None:
            axes.plot([needed], [TARGET_MHZ], marker="o", ms=3, color=color)
    axes.axhspan(0.99, 1.01, color="0.85", lw=0)
    axes.axhline(TARGET_MHZ, color="0.4", lw=0.8, ls="--")
    axes.set_xlim(0, 63)
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Frequency against trim code at the corners, from the model")
    axes.legend(loc="lower right")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, f"model: {shown}, written {written:%Y-%m-%d %H:%M} UTC")
    return save(figure, path)


# layout

def pdk_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PlotError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise PlotError(f"{path}: no such file in the PDK")
    return path


def write_gds():
    """The drawn core as Magic writes it, from build/layout (make layout)."""
    if not LAYOUT.is_file():
        raise PlotError(f"{LAYOUT}: no drawn core, run make layout first")
    folder = BUILD / "layout"
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "katro_core.gds"
    gds.unlink(missing_ok=True)
    script = folder / "write_gds.tcl"
    script.write_text(f"addpath {LAYOUT.parent}\nload {LAYOUT.with_suffix('')}\n"
                      f"gds write {gds}\nquit -noprompt\n")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(pdk_file(MAGICRC)), str(script)]
    started = now()
    result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not gds.is_file():
        raise PlotError(f"magic did not write {gds} (exit {result.returncode}), see {folder / 'magic.log'}")
    return gds, started


def render_layout(gds):
    """KLayout's picture of the GDS, with the cell's box in um and the colours of the drawn layers."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise PlotError("PYTHON_EXE, the Python that holds the klayout module, is not set")
    image = gds.with_suffix(".png")
    command = [python, str(ROOT / "benches" / "layout_view.py"), str(gds), str(pdk_file(LAYER_PROPERTIES)),
               str(image), str(LAYOUT_PIXELS)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (gds.parent / "klayout.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise PlotError(f"klayout did not render {gds} (exit {result.returncode}), see {gds.parent / 'klayout.log'}")
    try:
        view = json.loads(result.stdout.strip().splitlines()[-1])
    except (IndexError, json.JSONDecodeError):
        raise PlotError(f"no box and layers from the render, see {gds.parent / 'klayout.log'}") from None
    return image, view


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "layout"], cwd=ROOT, capture_output=True, text=True)
    name = result.stdout.strip() or "unknown commit"
    return name + (" with layout/ changed" if state.stdout.strip() else "")


def draw_layout(path=PLOTS / "layout.png"):
    gds, started = write_gds()
    image, view = render_layout(gds)
    left, bottom, right, top = view["box"]
    width, height = right - left, top - bottom

    plt = pyplot()
    picture = plt.imread(image)
    figure = plt.figure(figsize=SIZE_INCHES)
    axes = figure.add_axes((0.08, 0.16, 0.42, 0.76))
    axes.imshow(picture, extent=(0, width, 0, height), interpolation="lanczos")
    axes.grid(False)
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"katro_core as drawn, {width:.1f} x {height:.1f} um")
    legend = figure.add_axes((0.5, 0.16, 0.48, 0.76))
    legend.axis("off")
    handles = [plt.Rectangle((0, 0), 1, 1, facecolor=layer["fill"], edgecolor=layer["frame"])
               for layer in view["layers"]]
    legend.legend(handles, [layer["name"] for layer in view["layers"]], loc="center left", ncol=1,
                  frameon=False, fontsize=6.5, title="drawn layers", title_fontsize=7)
    caption(figure, f"drawn layout: make layout at {commit()}, written to GDS by Magic and drawn by KLayout, "
                    f"{started:%Y-%m-%d %H:%M} UTC")
    return save(figure, path)


DRAWINGS = {"waveform": draw_waveform, "temperature": draw_temperature, "supply_split": draw_supply_split,
            "layout": draw_layout, "codes": draw_codes}


def temperature_summary():
    figures = bench_figures("temperature", [point_name(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES])
    for vdd in SUPPLIES:
        values = [figures[point_name(vdd, temp)] for temp in TEMPERATURES]
        print(f"temperature: {vdd:g} V, {min(values):.4f} to {max(values):.4f} MHz")
    values = [figures[point_name(vdd, temp)] for vdd in SUPPLIES for temp in TEMPERATURES]
    print(f"temperature: every point, {min(values):.4f} to {max(values):.4f} MHz, "
          f"{(min(values) / TARGET_MHZ - 1) * 100:+.2f} to {(max(values) / TARGET_MHZ - 1) * 100:+.2f}%")


def supply_split_summary():
    terms = ("f_{}_mhz", "ramp_time_{}_ns", "delay_time_{}_ns", "delay_share_{}_pct", "window_{}_mv",
             "swing_{}_mv", "overshoot_{}_mv")
    figures = bench_figures("supply_split", [term.format(supply_suffix(vdd)) for term in terms
                                             for vdd in SPLIT_SUPPLIES])
    for vdd in SPLIT_SUPPLIES:
        values = [figures[term.format(supply_suffix(vdd))] for term in terms]
        print("supply_split: {:g} V, {:.4f} MHz, ramp {:.1f} ns, B {:.1f} ns ({:.2f}%), window {:.1f} mV, "
              "swing {:.1f} mV, overshoot {:.1f} mV".format(vdd, *values))


# figures for the datasheet, printed once a plot is drawn
SUMMARIES = {"temperature": temperature_summary, "supply_split": supply_split_summary}


def main(argv):
    redraw = "--redraw" in argv
    names = [name for name in argv if name != "--redraw"]
    if names[:1] == ["bench"]:
        if len(names) != 2 or names[1] not in BENCHES:
            raise SystemExit(f"usage: python3 -m benches.plots bench {{{'|'.join(BENCHES)}}}")
        try:
            BENCHES[names[1]]()
        except ERRORS as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    unknown = [name for name in names if name not in DRAWINGS]
    if not names or unknown:
        raise SystemExit(f"usage: python3 -m benches.plots [--redraw] {{{'|'.join(DRAWINGS)}}} ...")
    failed = []
    for name in names:
        try:
            if name in SIMULATED and not redraw:
                simulate(name)
            print(f"{name}: wrote {DRAWINGS[name]().relative_to(ROOT)}")
            if name in SUMMARIES:
                SUMMARIES[name]()
        except ERRORS as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"error: no plot of {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
