#!/usr/bin/env python3
"""Run each block's shortest bench at the five crossings and write doc/crossings.rst."""

import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUTPUT = ROOT / "doc" / "crossings.rst"
CORES = 3

# name, process, res and cap, vdd, temp
CROSSINGS = [
    ("ss_1p98v", "ss", "high", 1.98, 0),
    ("ff_1p4v", "ff", "low", 1.4, 70),
    ("ss_rc_low", "ss", "low", 1.4, 0),
    ("ff_rc_high", "ff", "high", 1.98, 70),
    ("tt_1p4v_70c", "tt", "nominal", 1.4, 70),
]

BLOCKS = [
    ("Bias", ["bias"]),
    ("Trim DAC", ["dac"]),
    ("V-to-I", ["vtoi"]),
    ("Ramp", ["ramp"]),
    ("Schmitt trigger", ["schmitt", "schmitt_delay"]),
]

# bench, figure, least, most, reason
BOUNDS = [
    ("bias", "ibias_ua", 0.2, 0.45, "bias_current row"),
    ("bias", "start_us", None, 5, "bias_startup row"),
    ("bias", "iref_supply_pct", -0.5, 0.5, "bias_supply row"),
    ("dac", "step_max_pct", None, 2, "dac_step row"),
    ("dac", "freq_ratio", 1.485, 1.515, "96 charge units over 64 I_o units at code 32, within 1%"),
    ("vtoi", "swing_mv", 200, 400, "within a third of the 0.30 V design window, about what the trim range covers"),
    ("vtoi", "ix_err_03_pct", -1, 1, "ix held within 1% from 0.3 V on the comparator node"),
    ("vtoi", "ix_err_07_pct", -1, 1, "ix held within 1% up to 0.7 V on the comparator node"),
    ("vtoi", "lag_top_ns", -10, 10, "lag of ix behind a ramp, at most 10 ns each way"),
    ("vtoi", "lag_bot_ns", -10, 10, "lag of ix behind a ramp, at most 10 ns each way"),
    ("ramp", "slope_mismatch_pct", -2, 2, "charge and discharge slopes within 2%"),
    ("ramp", "ichg_room_v", 0.3, None, "charge source at least 0.3 V under vdd"),
    ("ramp", "idis_min_v", 0.2, None, "the DAC sink's compliance"),
    ("schmitt", "ixl_ua", 0.304, 0.336, "lower threshold I_I of 0.32 uA within 5%"),
    ("schmitt", "hyst_ua", 0.608, 0.672, "hysteresis I_o of 0.64 uA within 5%"),
    ("schmitt_delay", "td_ns", None, 25, "loop_delay row"),
]

FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$")


def printed(log):
    """Every figure a deck printed as name = number, as least and greatest when printed more than once."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        least, greatest = found.get(match.group(1), (value, value))
        found[match.group(1)] = (min(least, value), max(greatest, value))
    return {name: (least,) if least == greatest else (least, greatest) for name, (least, greatest) in found.items()}


def run(name, vdd, temp):
    benches = sorted({bench for _, names in BLOCKS for bench in names})
    out = ROOT / "build" / "crossings" / name
    command = ["signoff", "sim", CONFIG, *benches, "--corner", name, "--samples", "0", "-j", str(CORES),
               "--at", f"vdd={vdd:g}", "--at", f"temp={temp:g}", "--out", str(out.relative_to(ROOT))]
    started = datetime.now(timezone.utc)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(result.stdout + result.stderr)
    figures = {}
    for bench in benches:
        logs = sorted(out.glob(f"spec/{bench}/{name}_*/run.log"))
        if len(logs) == 1:
            figures[bench] = printed(logs[0])
    missing = [bench for bench in benches if not figures.get(bench)]
    if missing:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-5:])
        print(f"{name}: no figures from {', '.join(missing)}\n{tail}", file=sys.stderr)
    return " ".join(command), started, figures, missing


def misses(figures, bench):
    found = []
    for owner, figure, least, most, reason in BOUNDS:
        if owner != bench:
            continue
        value = figures.get(bench, {}).get(figure)
        if value is None or (least is not None and min(value) < least) or (most is not None and max(value) > most):
            found.append(figure)
    return found


def table(header, rows):
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(f"{str(cell):<{width}}" for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def bound(least, most):
    if least is None:
        return f"at most {most:g}"
    if most is None:
        return f"at least {least:g}"
    return f"{least:g} to {most:g}"


def number(value):
    return "failed" if value is None else " to ".join(f"{part:.5g}" for part in value)


def write(results):
    names = [name for name, *_ in CROSSINGS]
    lines = [
        "Block benches at the crossings",
        "==============================",
        "",
        "The corners of the specification pair slow transistors with a low supply, high resistance",
        "and capacitance and cold, and fast ones with the opposite. The crossings below mix them, and",
        "each block's shortest bench runs once at each, on the schematic. The bias and DAC benches",
        "hold both blocks, and the others feed their block from ideal stand-in sources. The benches",
        "are bias, dac, vtoi, ramp, schmitt and schmitt_delay of benches/crossings.toml, which",
        "includes signoff/katro.toml and adds the crossings as corners. The figures come from",
        "``make crossings``, and no figure was edited.",
        "",
        *table(["Crossing", "Transistors", "Resistors and capacitors", "Supply (V)", "Temperature (C)"],
               [(name, process, passives, f"{vdd:g}", f"{temp:g}") for name, process, passives, vdd, temp in CROSSINGS]),
        "Runs",
        "----",
        "",
        "Each crossing is one run of signoff sim with every bench, on the schematic:",
        "",
    ]
    for name in names:
        command, started, _, missing = results[name]
        note = f", no figures from {', '.join(missing)}" if missing else ""
        lines.append(f"- {name}, {started:%Y-%m-%d %H:%M} UTC: ``{command}``{note}")
    lines += [
        "",
        "Working blocks",
        "--------------",
        "",
        "A block counts as working at a crossing when every figure below lies within its bound.",
        "The bounds are the project's rows where they exist, and otherwise the function that the",
        "neighbouring blocks rely on. A block that misses is listed here, and is not mended by the",
        "run that found it. The notes on design failures in doc/notes/ describe each miss.",
        "",
        *table(["Bench", "Figure", "Bound", "Reason"],
               [(bench, figure, bound(least, most), reason) for bench, figure, least, most, reason in BOUNDS]),
    ]
    status_rows = []
    for block, benches in BLOCKS:
        row = [block]
        for name in names:
            figures = results[name][2]
            found = [figure for bench in benches for figure in misses(figures, bench)]
            row.append("works" if not found else "misses " + ", ".join(found))
        status_rows.append(row)
    lines += table(["Block", *names], status_rows)

    lines += ["Figures", "-------", ""]
    for block, benches in BLOCKS:
        for bench in benches:
            lines += [f"{block}, bench {bench}", "~" * len(f"{block}, bench {bench}"), ""]
            keys = []
            for name in names:
                for key in results[name][2].get(bench, {}):
                    if key not in keys:
                        keys.append(key)
            rows = [[key, *(number(results[name][2].get(bench, {}).get(key)) for name in names)] for key in keys]
            if not rows:
                rows = [["(no figures)", *("failed" for _ in names)]]
            lines += table(["Figure", *names], rows)
    OUTPUT.write_text("\n".join(lines).rstrip() + "\n")


def main():
    results = {}
    for name, _, _, vdd, temp in CROSSINGS:
        results[name] = run(name, vdd, temp)
    write(results)
    failed = [name for name in results if results[name][3]]
    if failed:
        print(f"benches without figures at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
