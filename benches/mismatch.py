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

LINE = re.compile(r"^osc (\w+) (.*?): (.*)$")
SAMPLE = re.compile(r"sample[= ]?(\d+)")


def parse(text, corner):
    samples = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) != corner:
            continue
        where = SAMPLE.search(match.group(2))
        if not where:
            continue
        pairs = (item.split("=", 1) for item in match.group(3).split(", "))
        samples[int(where.group(1))] = {key: float(value) for key, value in pairs}
    return samples


def write(path, corner, count, command, started, samples):
    margins = {index: figures["margin_codes"] for index, figures in samples.items() if "margin_codes" in figures}
    values = list(margins.values())
    under = sorted(index for index, value in margins.items() if value < LEAST_MARGIN)
    stopped = sorted(index for index, figures in samples.items() if figures.get("oscillates") != 1)
    title = f"Trim margin under mismatch at {corner}"
    lines = [
        title,
        "=" * len(title),
        "",
        f"The osc bench ran {count} mismatch samples of the whole macro at the {corner} corner, on the",
        "schematic, with fixed seeds. Each sample is measured at code 32 and at code 63, and the",
        "margin is the distance in codes from the code that reaches 1.000 MHz to the nearer end of",
        f"the range. The locked row mismatch_trim_margin asks for at least {LEAST_MARGIN} codes at ss only.",
        "",
        f"The run was ``{command}``, started at {started:%Y-%m-%d %H:%M} UTC.",
        "",
    ]
    if values:
        lines += [
            "======================== =========",
            "Quantity                 Value",
            "======================== =========",
            f"samples with a margin    {len(values)} of {count}",
            f"least margin (codes)     {min(values):.2f}",
            f"greatest margin (codes)  {max(values):.2f}",
            f"mean (codes)             {statistics.mean(values):.2f}",
            f"standard deviation       {statistics.stdev(values) if len(values) > 1 else 0.0:.2f}",
            f"samples under {LEAST_MARGIN} codes     {len(under)}",
            "======================== =========",
            "",
        ]
    if stopped:
        lines += [f"Samples that did not oscillate: {', '.join(map(str, stopped))}.", ""]
    lines += ["====== ========== ======== ============", "Sample f_mhz      code 63  margin_codes", "====== ========== ======== ============"]
    for index in sorted(samples):
        figures = samples[index]
        second = next((value for key, value in figures.items() if key.startswith("f_code")), None)
        cells = [f"{figures.get('f_mhz', float('nan')):.5g}", "" if second is None else f"{second:.5g}",
                 f"{margins[index]:.2f}" if index in margins else "none"]
        lines.append(f"{index:<6} {cells[0]:<10} {cells[1]:<8} {cells[2]}")
    lines += ["====== ========== ======== ============", ""]
    path.write_text("\n".join(lines))


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: benches/mismatch.py CORNER SAMPLES OUTPUT")
    corner, count, output = argv[0], int(argv[1]), ROOT / argv[2]
    command = ["signoff", "sim", CONFIG, "osc", "--corner", corner, "--samples", str(count), "-j", str(CORES)]
    started = datetime.now(timezone.utc)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build" / f"mismatch_{corner}.log").write_text(result.stdout + result.stderr)
    samples = parse(result.stdout, corner)
    if len(samples) != count:
        print(f"{len(samples)} of {count} samples printed figures, see build/mismatch_{corner}.log", file=sys.stderr)
        return 1
    write(output, corner, count, " ".join(command), started, samples)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
