#!/usr/bin/env python3
"""Run the osc bench with mismatch samples at one corner and write the trim margins to doc/."""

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


def collect(out, corner, count):
    """Figures of each sample from the deck's log and the post's log."""
    samples = {}
    for index in range(1, count + 1):
        folder = out / "spec" / "osc" / f"{corner}_sample_{index}"
        figures = printed(folder / "run.log")
        figures.update(printed(folder / "post.log"))
        if "oscillates" in figures:
            samples[index] = figures
    return samples


def cell(figures, name, digits=5):
    return f"{figures[name]:.{digits}g}" if name in figures else "none"


def write(path, corner, count, command, started, samples):
    margins = {index: figures["margin_codes"] for index, figures in samples.items() if "margin_codes" in figures}
    values = list(margins.values())
    under = [index for index, value in margins.items() if value < LEAST_MARGIN]
    stopped = sorted(index for index, figures in samples.items() if figures["oscillates"] != 1)
    title = f"Trim margin under mismatch at {corner}"
    lines = [
        title,
        "=" * len(title),
        "",
        f"The osc bench ran {count} mismatch samples of the whole macro at the {corner} corner, with the",
        "drawn core extracted and the bias and DAC as schematics, and with fixed seeds. Each sample",
        "is measured at code 32 and at code 63, and the",
        "margin is the distance in codes from the code that reaches 1.000 MHz to the nearer end of",
        "the range, negative when that code lies outside 0 to 63. The locked row",
        f"mismatch_trim_margin asks for at least {LEAST_MARGIN} codes at ss only.",
        "",
        f"The run was ``{command}``, started at {started:%Y-%m-%d %H:%M} UTC. This file is written",
        f"by benches/mismatch.py (``make mismatch-{corner}``), and no figure was edited.",
        "",
        "========================== ==========",
        "Quantity                   Value",
        "========================== ==========",
        f"samples that oscillate     {count - len(stopped)} of {count}",
        f"samples with a margin      {len(values)} of {count}",
    ]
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
    if len(argv) != 3:
        raise SystemExit("usage: benches/mismatch.py CORNER SAMPLES OUTPUT")
    corner, count, output = argv[0], int(argv[1]), ROOT / argv[2]
    out = ROOT / "build" / "mismatch" / corner
    command = ["signoff", "sim", CONFIG, "osc", "--corner", corner, "--samples", str(count), "-j", str(CORES),
               "--out", str(out.relative_to(ROOT))]
    started = datetime.now(timezone.utc)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(result.stdout + result.stderr)
    samples = collect(out, corner, count)
    if len(samples) != count:
        print(f"{len(samples)} of {count} samples printed figures, see {out / 'sim.log'}", file=sys.stderr)
        return 1
    write(output, corner, count, " ".join(command), started, samples)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
