#!/usr/bin/env python3
"""Run the brown-out bench over dip levels and two dwells and write doc/brownout_sweep.rst."""

import argparse
import hashlib
import os
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from crossings import table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/brownout_sweep.toml"
OUTPUT = ROOT / "doc" / "brownout_sweep.rst"
WORK = ROOT / "build" / "brownout_sweep"
CORES = 3

CORNERS = ["tt", "ss", "ff"]
LEVELS = [tenth / 10 for tenth in range(14)]
SETTLE_LIMIT_US = 20

# the deck, its post, the netlists and the drawn core, which the tree's other work may change
# mid-sweep. magic stamps the time into every .mag file, so a new make layout counts as a change.
SOURCES = ["benches/brownout.sp", "benches/bench.py", "benches/brownout_sweep.toml", "signoff/katro*.toml",
           "katro_trim/*.py", "netlist/*.spice", "build/layout/*.mag"]


@dataclass
class Dwell:
    name: str
    bench: str
    suffix: str
    largest_step: str


# the 2 us dwell is the deck's default, and benches/brownout_sweep.toml sets the 1 ms one by its corners
DWELLS = [
    Dwell("2 us", "brownout", "", "10 ns"),
    Dwell("1 ms", "brownout_long", "_1ms", "50 ns"),
]

# largest step, level (V), settle (us), final frequency (MHz), from a 2 us dwell at tt
STEP_TRIAL_RUN = ("``signoff sim benches/brownout_sweep.toml brownout --corner tt --samples 0 -j 3 --at level=0,1.0 "
                  "--at largest_step=1e-8,5e-8 --out build/brownout_sweep_try/step2`` (2026-12-26, 13:45 to 13:47 UTC)")
STEP_TRIAL = [
    ("10 ns", 0.0, 4.97587, 1.13659),
    ("50 ns", 0.0, 4.9722, 1.13614),
    ("10 ns", 1.0, 0.758985, 1.1366),
    ("50 ns", 1.0, 0.758745, 1.13572),
]

FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$")
RESULT = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)+): (.*)$")
MEASURED = re.compile(r"^\w+=\S+(?:, \w+=\S+)*$")
SCHEMATICS = re.compile(r"^Not a sign-off\. Schematic of ([\w, ]+); runs in ", re.MULTILINE)


@dataclass
class Outcome:
    settle_us: float | None = None
    f_final_mhz: float | None = None
    edges_after: int | None = None
    failure: str = ""


@dataclass
class Call:
    dwell: str
    corner: str
    words: str
    results: dict
    schematics: list | None
    ended: datetime


def fingerprint(root=None):
    root = root or ROOT
    digest = hashlib.sha256()
    for pattern in SOURCES:
        for path in sorted(root.glob(pattern)):
            digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def key(level):
    return round(level, 6)


def printed(text):
    """The figures a post printed as name = number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def reported(output, bench):
    """The reason signoff sim gave for each run of bench that failed, by corner and level."""
    reasons = {}
    for line in output.splitlines():
        match = RESULT.match(line)
        if not match or match.group(1) != bench or MEASURED.match(match.group(4)):
            continue
        points = dict(pair.split("=", 1) for pair in match.group(3).split())
        if "level" not in points:
            continue
        reason = match.group(4).split("; see ")[0].replace(f"{ROOT}/", "")
        reasons[(match.group(2), key(float(points["level"])))] = reason
    return reasons


def folders(out, bench, corner):
    """Each run folder of bench at corner, by its level."""
    found = {}
    for folder in sorted((out / "spec" / bench).glob(f"{corner}_level_*")):
        try:
            found[key(float(folder.name[len(corner) + len("_level_"):]))] = folder
        except ValueError:
            continue
    return found


def outcome(folder, reason):
    if reason:
        return Outcome(failure=reason)
    if folder is None:
        return Outcome(failure="signoff sim left no run folder")
    log = folder / "post.log"
    if not log.is_file():
        return Outcome(failure="the post wrote no post.log")
    figures = printed(log.read_text(errors="replace"))
    missing = [name for name in ("settle_us", "edges_after") if name not in figures]
    if missing:
        return Outcome(failure=f"post.log lacks {' and '.join(missing)}")
    edges = int(figures["edges_after"])
    final = figures.get("f_final_mhz")
    if final is None and figures["settle_us"] <= SETTLE_LIMIT_US:
        return Outcome(failure="post.log gives a settling time without a final frequency")
    return Outcome(figures["settle_us"], final, edges)


def gather(out, bench, corner, output, levels=LEVELS):
    """The outcome of every level of a call at one corner from one signoff sim run of bench."""
    reasons = reported(output, bench)
    runs = folders(out, bench, corner)
    return {level: outcome(runs.get(level), reasons.get((corner, level), "")) for level in map(key, levels)}


def command(dwell, corner, levels=LEVELS):
    out = WORK / f"{corner}_{dwell.name.replace(' ', '')}"
    # the highest levels keep the clock running through the dip and take longest, so they go first
    levels = ",".join(f"{level:g}" for level in sorted(levels, reverse=True))
    return out, ["signoff", "sim", CONFIG, dwell.bench, "--corner", corner + dwell.suffix, "--samples", "0",
                 "-j", str(CORES), "--at", f"level={levels}", "--out", str(out.relative_to(ROOT))]


def run(dwell, corner, levels=LEVELS):
    out, words = command(dwell, corner, levels)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True, env=environment)
    output = result.stdout + result.stderr
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / f"{out.name}.log").write_text(output)
    results = gather(out, dwell.bench, corner + dwell.suffix, output, levels)
    if result.returncode not in (0, 1):
        tail = output.strip().splitlines()[-1:] or [f"exit {result.returncode}"]
        results = {level: Outcome(failure=f"signoff sim stopped: {tail[0]}") if found.failure else found
                   for level, found in results.items()}
    return Call(dwell.name, corner, " ".join(words), results, schematics(output), datetime.now(timezone.utc))


def reread(dwell, corner, levels=LEVELS):
    """The call that an earlier start of the sweep finished, from its log and run folders."""
    out, words = command(dwell, corner, levels)
    log = WORK / f"{out.name}.log"
    output = log.read_text(errors="replace")
    results = gather(out, dwell.bench, corner + dwell.suffix, output, levels)
    ended = datetime.fromtimestamp(log.stat().st_mtime, timezone.utc)
    return Call(dwell.name, corner, " ".join(words), results, schematics(output), ended)


def schematics(output):
    """The cells that signoff sim took from their schematics, or None when it did not say."""
    match = SCHEMATICS.search(output)
    return None if match is None else sorted(name.strip() for name in match.group(1).split(","))


def settle(found):
    if found is None:
        return "not run"
    if found.failure:
        return "failed"
    if found.f_final_mhz is None:
        return f"over {found.settle_us:.1f}"
    return f"{found.settle_us:.2f}"


def final(found):
    return "" if found is None or found.failure or found.f_final_mhz is None else f"{found.f_final_mhz:.4f}"


def failures(dwell, found):
    if found is None:
        return []
    if found.failure:
        return [f"{dwell.name} dwell not measured: {found.failure}"]
    if found.f_final_mhz is None:
        return [f"{dwell.name} dwell: no clock after the return ({found.edges_after} rising edges)"]
    if found.settle_us > SETTLE_LIMIT_US:
        return [f"{dwell.name} dwell: over the {SETTLE_LIMIT_US} us limit"]
    return []


def corner_rows(calls, corner):
    made = {call.dwell: call.results for call in calls if call.corner == corner}
    rows = []
    for level in LEVELS:
        found = [made.get(dwell.name, {}).get(key(level)) for dwell in DWELLS]
        words = [text for dwell, each in zip(DWELLS, found) for text in failures(dwell, each)]
        rows.append([f"{level:.1f}", *(settle(each) for each in found), *(final(each) for each in found),
                     ". ".join(words)])
    return rows


def paragraph(*sentences):
    return [*textwrap.wrap(" ".join(sentences), 95, break_on_hyphens=False), ""]


def write(calls, started, ended, path=None, changed=None, left_out=()):
    short, long = DWELLS
    lines = [
        "Brown-out sweep",
        "===============",
        "",
        *paragraph(
            "The bias restarts after a supply dip from any state, since a static pfet stack pulls its start-up",
            "node st up whenever a copy of the core current is too small to pull it down. The brown-out bench",
            "(benches/brownout.sp) checks this on the whole macro at code 32. The supply rises in 2 us, and the",
            "running macro then sees it fall from the corner's supply to a level in 2 us from 7 us. The supply",
            "stays at that level for the dwell and returns to the corner's supply on a 10 us ramp. The settling",
            "time is counted from the supply passing 1.4 V on its way back until every clock period lies within",
            f"2% of the final frequency. These are the terms of the start-up row, whose limit is {SETTLE_LIMIT_US} us.",
            "A clock that does not return is given the run's length after the return, which is over that limit."),
        *paragraph(
            "The brownout row holds the limit at levels of 0 and 0.5 V with a 2 us dwell. The sweep runs every",
            "level from 0 to 1.3 V in steps of 0.1 V, with dwells of 2 us and of 1 ms, at the corners of the",
            "specification. A run that gave no figure is a failure, and its reason is given."),
    ]
    for corner in CORNERS:
        title = f"Corner {corner}"
        lines += [title, "-" * len(title), ""]
        lines += table(["Level (V)", f"Settle, {short.name} (us)", f"Settle, {long.name} (us)",
                        f"Final, {short.name} (MHz)", f"Final, {long.name} (MHz)", "Failure"],
                       corner_rows(calls, corner))
    trial = table(["Largest step", "Level (V)", "Settle (us)", "Final (MHz)"],
                  [(step, f"{level:.1f}", f"{time:.4f}", f"{frequency:.5f}") for step, level, time, frequency in STEP_TRIAL])
    lines += [
        "Time step",
        "---------",
        "",
        *paragraph(
            f"The {short.name} runs use the deck's largest step of {short.largest_step}, as the brownout row does.",
            f"The {long.name} runs use {long.largest_step}, since their supply is flat for most of the run, where the",
            "smaller step would take five times as many points. At tt with a 2 us dwell the larger step moved the",
            "settling time by under 0.2 us and the final frequency by under 0.1%, in one run of the bench with",
            f"both steps, {STEP_TRIAL_RUN}:"),
        *trial,
        "Run",
        "---",
        "",
    ]
    run = [f"The figures were made by benches/brownout_sweep.py (``make brownout-sweep``), which started at "
           f"{started:%Y-%m-%d %H:%M} UTC."]
    if any(call.ended < started for call in calls):
        run.append("The calls that ended before that were kept from an earlier start on the same sources (``--resume``).")
    if len(calls) == len(DWELLS) * len(CORNERS):
        run.append(f"It ended at {ended:%Y-%m-%d %H:%M} UTC.")
    else:
        run.append(f"This record was written at {ended:%Y-%m-%d %H:%M} UTC, after {len(calls)} of the "
                   f"{len(DWELLS) * len(CORNERS)} calls of signoff sim, and the runs of the others are marked as not run.")
    run += [f"It ran one call of signoff sim for each dwell and corner, the corners of a dwell side by side with at",
            f"most {CORES} simulations each.",
            f"The {long.name} runs took the corners of benches/brownout_sweep.toml that add the dwell and the largest",
            "step to the specification's:"]
    lines += paragraph(*run)
    lines += [f"- {call.dwell} dwell at {call.corner}, ended {call.ended:%Y-%m-%d %H:%M} UTC: ``{call.words}``"
              for call in calls]
    lines.append("")
    if left_out:
        lines += paragraph(
            f"The levels {', '.join(f'{level:g}' for level in left_out)} V were left out of the {long.name} dwell in",
            "this start of the sweep (``--short-only-above``) and are marked as not run.")
    if changed is not None:
        during = calls[changed]
        lines += paragraph(
            f"The deck, its post, the netlists or the drawn core changed while the call for the {during.dwell} dwell",
            f"at {during.corner} ran, so the figures from that call on need not come from the same sources as the",
            "earlier ones.")
    taken = {tuple(call.schematics) if call.schematics is not None else None for call in calls}
    if taken == {("katro_bias", "katro_dac")}:
        lines += paragraph("The bias and the DAC were simulated from their schematics, and the core from the",
                           "extraction of the drawn core in build/layout. No figure was edited.")
    else:
        said = "; ".join("none named" if cells is None else ", ".join(cells) for cells in taken)
        lines += paragraph(f"signoff sim took these cells from their schematics: {said}. No figure was edited.")
    (path or OUTPUT).write_text("\n".join(lines).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--resume", action="store_true",
                        help="keep the calls that an earlier start finished, if the sources are the same")
    parser.add_argument("--short-only-above", type=float, metavar="VOLTS",
                        help="run the long dwell only at levels up to VOLTS, and leave the others out")
    args = parser.parse_args(argv)
    long_levels = [level for level in LEVELS
                   if args.short_only_above is None or level <= args.short_only_above + 1e-9]
    left_out = [level for level in LEVELS if level not in long_levels]
    started = datetime.now(timezone.utc)
    sources = fingerprint()
    stamp = WORK / "sources"
    if args.resume and (not stamp.is_file() or stamp.read_text().strip() != sources):
        print(f"{stamp.relative_to(ROOT)} is missing or names other sources, so nothing can be kept", file=sys.stderr)
        return 1
    if not args.resume:
        WORK.mkdir(parents=True, exist_ok=True)
        for log in WORK.glob("*.log"):
            log.unlink()
        stamp.write_text(sources + "\n")
    calls, changed = [], None
    # the corners of a dwell run side by side, and the record is rewritten after each dwell, so
    # that a sweep stopped part way keeps what it measured
    for dwell in DWELLS:
        levels = long_levels if dwell is DWELLS[1] else LEVELS

        def call(corner):
            out, _ = command(dwell, corner, levels)
            kept = args.resume and (WORK / f"{out.name}.log").is_file()
            return reread(dwell, corner, levels) if kept else run(dwell, corner, levels)

        with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
            calls += pool.map(call, CORNERS)
        if changed is None and fingerprint() != sources:
            changed = len(calls) - len(CORNERS)
            stamp.write_text("changed during the sweep\n")
        write(calls, started, datetime.now(timezone.utc), changed=changed, left_out=left_out)
    problems = []
    if changed is not None:
        problems.append(f"the bench's sources changed during call {changed + 1}")
    unmeasured = [f"{call.corner} {level:g} V, {call.dwell}" for call in calls
                  for level, found in call.results.items() if found.failure]
    if unmeasured:
        problems.append(f"runs not measured: {'; '.join(unmeasured)}")
    for problem in problems:
        print(problem, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
