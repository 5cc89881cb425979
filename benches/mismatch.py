#!/usr/bin/env python3
"""Run the osc bench with mismatch samples at one corner and write the trim margins to doc/."""

import argparse
import re
import statistics
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/katro.toml"
CORES = 3
LEAST_MARGIN = 4

FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)")


def printed(path):
    found = {}
    if path.is_file():
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return found


def first_sample(seed=None):
    """Number of the first sample folder: signoff numbers the draw of seed s from s·10000 + 1."""
    return 1 if seed is None else seed * 10000 + 1


def collect(out, corner, count, seed=None):
    """Figures of each sample from the deck's log and the post's log."""
    samples = {}
    first = first_sample(seed)
    for index in range(first, first + count):
        folder = out / "spec" / "osc" / f"{corner}_sample_{index}"
        figures = printed(folder / "run.log")
        figures.update(printed(folder / "post.log"))
        if "oscillates" in figures:
            samples[index] = figures
    return samples


def cell(figures, name, digits=5):
    return f"{figures[name]:.{digits}g}" if name in figures else "none"


def spread_pct(values):
    """Standard deviation of values as a share of their mean, in percent."""
    return statistics.stdev(values) / statistics.mean(values) * 100 if len(values) > 1 else 0.0


def write(path, corner, count, command, started, samples, seed=None):
    margins = {index: figures["margin_codes"] for index, figures in samples.items() if "margin_codes" in figures}
    values = list(margins.values())
    frequencies = [figures["f_mhz"] for figures in samples.values() if "f_mhz" in figures]
    draw = "CI's own seeds" if seed is None else f"the draw of seed {seed}, which CI never uses"
    under = [index for index, value in margins.items() if value < LEAST_MARGIN]
    stopped = sorted(index for index, figures in samples.items() if figures["oscillates"] != 1)
    title = f"Trim margin under mismatch at {corner}"
    lines = [
        title,
        "=" * len(title),
        "",
        f"The osc bench ran {count} mismatch samples of the whole macro at the {corner} corner, with the",
        f"drawn core extracted and the bias and DAC as schematics, and with {draw}. Each sample",
        "is measured at code 32 and at code 63, and the",
        "margin is the distance in codes from the code that reaches 1.000 MHz to the nearer end of",
        "the range, negative when that code lies outside 0 to 63. The locked row",
        f"mismatch_trim_margin asks for at least {LEAST_MARGIN} codes at ss only.",
        "",
        f"The run was ``{command}``" + (f", started at {started:%Y-%m-%d %H:%M} UTC." if started else ".") + " This file is written",
        "by benches/mismatch.py, and no figure was edited.",
        "",
        "========================== ==========",
        "Quantity                   Value",
        "========================== ==========",
        f"samples that oscillate     {count - len(stopped)} of {count}",
        f"samples with a margin      {len(values)} of {count}",
    ]
    if frequencies:
        lines += [f"σ of f at code 32 (%)      {spread_pct(frequencies):.2f}"]
    if values:
        lines += [
            f"least margin (codes)       {min(values):.2f}",
            f"greatest margin (codes)    {max(values):.2f}",
            f"median margin (codes)      {statistics.median(values):.2f}",
            f"standard deviation (codes) {statistics.stdev(values) if len(values) > 1 else 0.0:.2f}",
            f"samples under {LEAST_MARGIN} codes       {len(under)}",
        ]
    lines += ["========================== ==========", ""]
    if stopped:
        lines += [f"Samples whose clock did not oscillate at code 32: {', '.join(map(str, stopped))}.", ""]

    header = ["Sample", "oscillates", "f_mhz", "f_code63_mhz", "margin_codes", "power_uw"]
    rows = [[str(index), cell(figures, "oscillates"), cell(figures, "f_mhz"), cell(figures, "f_code63_mhz"),
             f"{margins[index]:.2f}" if index in margins else "none", cell(figures, "power_uw", 4)]
            for index, figures in sorted(samples.items())]
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines += [rule, " ".join(f"{text:<{width}}" for text, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(f"{text:<{width}}" for text, width in zip(row, widths)).rstrip() for row in rows]
    lines += [rule, ""]
    path.write_text("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("samples", type=int)
    parser.add_argument("output")
    parser.add_argument("--seed", type=int, help="another draw of samples, as signoff sim --seed")
    parser.add_argument("--taken-from", metavar="FOLDER",
                        help="read the samples of a run already made, such as build/signoff/katro of a whole run")
    parser.add_argument("--run", help="the command and time of that run, for the record")
    args = parser.parse_args(argv)
    corner, count, output = args.corner, args.samples, ROOT / args.output

    if args.taken_from:
        if not args.run:
            parser.error("--taken-from needs --run to name the run")
        out = ROOT / args.taken_from
        samples = collect(out, corner, count, args.seed)
        command, started = args.run, None
    else:
        name = corner if args.seed is None else f"{corner}_seed{args.seed}"
        out = ROOT / "build" / "mismatch" / name
        command = ["signoff", "sim", CONFIG, "osc", "--corner", corner, "--samples", str(count), "-j", str(CORES),
                   "--out", str(out.relative_to(ROOT))]
        if args.seed is not None:
            command += ["--seed", str(args.seed)]
        started = datetime.now(timezone.utc)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        out.mkdir(parents=True, exist_ok=True)
        (out / "sim.log").write_text(result.stdout + result.stderr)
        samples = collect(out, corner, count, args.seed)
        command = " ".join(command)
    if len(samples) != count:
        print(f"{len(samples)} of {count} samples printed figures in {out}", file=sys.stderr)
        return 1
    write(output, corner, count, command, started, samples, args.seed)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
