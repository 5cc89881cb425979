"""Period sensitivity of the whole macro to the threshold of each matched device."""

import csv
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import macro  # noqa: E402
from katro_trim import period, waveform  # noqa: E402

CODE = 32
SHIFT_V = 5e-3
BATCH_RUNS = 6
PARALLEL = 2
RETRIES = 1
PELGROM_SAMPLES = 30
PELGROM_SEED = 7

HIERARCHY = {
    "katro_dac": "xkatro.xdac",
    "katro_bias_core": "xkatro.xbias.xcore",
    "katro_vtoi": "xkatro.xcore.xvtoi",
    "katro_ramp": "xkatro.xcore.xramp",
    "katro_schmitt": "xkatro.xcore.xschmitt",
}


def numbered(prefix, count):
    return [f"{prefix}_{index}" for index in range(count)]


def lettered(prefix, letters):
    return [f"{prefix}{letter}" for letter in letters]


# groups in order of run, name: (subcircuit, instances)
GROUPS = {
    # trim dac
    "dac_ref": ("katro_dac", numbered("xref", 28)),
    "dac_chg_base": ("katro_dac", numbered("xchg_base", 64)),
    "dac_chg_bit5": ("katro_dac", numbered("xchg_bit5", 32)),
    "dac_dis_base": ("katro_dac", numbered("xdis_base", 64)),
    "dac_dis_bit5": ("katro_dac", numbered("xdis_bit5", 32)),
    "dac_pdiode": ("katro_dac", ["xpdiode"]),
    "dac_pdiode_u": ("katro_dac", ["xpdiode_u"]),
    "dac_pout": ("katro_dac", ["xpout"]),
    "dac_pout_u": ("katro_dac", ["xpout_u"]),
    "dac_io": ("katro_dac", numbered("xio", 64)),
    "dac_ii": ("katro_dac", numbered("xii", 32)),
    "dac_ifold": ("katro_dac", numbered("xifold", 48)),
    "dac_isink": ("katro_dac", numbered("xisink", 64)),
    "dac_ib1": ("katro_dac", numbered("xib1", 24)),
    "dac_ib2": ("katro_dac", numbered("xib2", 24)),
    "dac_cas_ref": ("katro_dac", numbered("xcas_ref", 6)),
    "dac_pcas_diode": ("katro_dac", ["xpcas_diode"]),
    "dac_pcas_out": ("katro_dac", ["xpcas_out"]),
    "dac_ncas": ("katro_dac", ["xncas_upper", "xncas_lower"]),
    "dac_chg_cas": ("katro_dac", ["xchg_cas"]),
    "dac_dis_cas": ("katro_dac", ["xdis_cas"]),
    "dac_io_cas": ("katro_dac", ["xio_cas"]),
    "dac_ii_cas": ("katro_dac", ["xii_cas"]),
    "dac_ifold_cas": ("katro_dac", ["xifold_cas"]),
    "dac_ib1_cas": ("katro_dac", ["xib1_cas"]),
    "dac_ib2_cas": ("katro_dac", ["xib2_cas"]),
    # bias
    "bias_p1": ("katro_bias_core", ["xp1"]),
    "bias_p2": ("katro_bias_core", lettered("xp2", "abcdefgh")),
    "bias_n1": ("katro_bias_core", ["xn1"]),
    "bias_n2": ("katro_bias_core", ["xn2"]),
    "bias_p3": ("katro_bias_core", lettered("xp3", "ab")),
    "bias_p1u": ("katro_bias_core", ["xp1u"]),
    "bias_p2u": ("katro_bias_core", ["xp2u"]),
    "bias_n1u": ("katro_bias_core", ["xn1u"]),
    "bias_n2u": ("katro_bias_core", ["xn2u"]),
    "bias_p3u": ("katro_bias_core", ["xp3u"]),
    # v-to-i
    "vtoi_xn": ("katro_vtoi", ["xn"]),
    "vtoi_fold_diode": ("katro_vtoi", ["xpd1", "xpd2"]),
    "vtoi_fold_out": ("katro_vtoi", lettered("xpo", "12345678")),
    "vtoi_xcg": ("katro_vtoi", ["xcg"]),
    # schmitt trigger
    "schmitt_xnci": ("katro_schmitt", ["xnci"]),
    "schmitt_xnpa": ("katro_schmitt", ["xnpa"]),
    "schmitt_xnpv": ("katro_schmitt", ["xnpv"]),
    "schmitt_xng": ("katro_schmitt", ["xng"]),
    "schmitt_xnda": ("katro_schmitt", ["xnda"]),
    "schmitt_xnfa": ("katro_schmitt", ["xnfa"]),
    "schmitt_xndr": ("katro_schmitt", ["xndr"]),
    "schmitt_xnfr": ("katro_schmitt", ["xnfr"]),
    "schmitt_xpb1": ("katro_schmitt", ["xpb1"]),
    "schmitt_xpr": ("katro_schmitt", ["xpr"]),
    "schmitt_xpb2": ("katro_schmitt", ["xpb2"]),
    "schmitt_xpl1": ("katro_schmitt", ["xpl1a", "xpl1b"]),
    "schmitt_xnfb": ("katro_schmitt", ["xnfb"]),
    "schmitt_xndb": ("katro_schmitt", ["xndb"]),
    "schmitt_xpl2": ("katro_schmitt", ["xpl2"]),
    "schmitt_xnh": ("katro_schmitt", ["xnh"]),
    # ramp
    "ramp_xpc": ("katro_ramp", ["xpc"]),
    "ramp_xpd": ("katro_ramp", ["xpd"]),
    "ramp_xnc": ("katro_ramp", ["xnc"]),
    "ramp_xnd": ("katro_ramp", ["xnd"]),
    "ramp_xcas": ("katro_ramp", ["xcas"]),
    "ramp_xdum": ("katro_ramp", ["xdum"]),
    # dac switches, and the groups that code 32 leaves off
    "dac_chg_sw_base": ("katro_dac", ["xchg_sw_base"]),
    "dac_chg_sw_bit5": ("katro_dac", ["xchg_sw_bit5"]),
    "dac_dis_sw_base": ("katro_dac", ["xdis_sw_base"]),
    "dac_dis_sw_bit5": ("katro_dac", ["xdis_sw_bit5"]),
    **{f"dac_{side}_bit{bit}": ("katro_dac", numbered(f"x{side}_bit{bit}", 2 ** bit))
       for side in ("chg", "dis") for bit in range(5)},
}

MOS = re.compile(r"sky130_fd_pr__([np])fet_01v8\b")


class SensitivityError(RuntimeError):
    """A netlist that does not hold a group as listed, or a run that gave no period."""


def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError):
        raise SystemExit("run through signoff sim, which sets SIGNOFF_HEADER, _NETLIST, _DIR, _VDD and _TEMP") from None


def size(line):
    fields = dict(field.split("=", 1) for field in line.split() if "=" in field)
    return float(fields["w"]), float(fields["l"])


def subcircuits(text):
    """Line ranges of each subcircuit body, keyed by name."""
    lines = text.splitlines()
    bodies, name = {}, None
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, start = words[1], number + 1
        elif words and words[0].lower() == ".ends" and name:
            bodies[name] = (start, number)
            name = None
    return lines, bodies


def devices(text):
    """Kind, width, length and gate net of every listed instance."""
    lines, bodies = subcircuits(text)
    found = {}
    for group, (cell, names) in GROUPS.items():
        if cell not in bodies:
            raise SensitivityError(f"subcircuit {cell} is not in the netlist")
        start, stop = bodies[cell]
        table = {line.split()[0]: line for line in lines[start:stop] if line.split()}
        entries = []
        for name in names:
            line = table.get(name)
            match = MOS.search(line or "")
            if not match:
                raise SensitivityError(f"{cell}.{name} of group {group} is missing or not a 1.8 V mos")
            width, length = size(line)
            entries.append({"name": name, "kind": match.group(1), "w": width, "l": length, "gate": line.split()[2]})
        if len({(entry["kind"], entry["gate"], entry["w"], entry["l"]) for entry in entries}) != 1:
            raise SensitivityError(f"group {group} mixes kinds, sizes or gate nets")
        found[group] = entries
    return found


def shifted_netlist(text):
    """The cells with every group's gates on its own node behind a 0 V source."""
    lines, bodies = subcircuits(text)
    extra = {cell: [] for cell in bodies}
    for group, (cell, names) in GROUPS.items():
        start, stop = bodies[cell]
        for index in range(start, stop):
            words = lines[index].split()
            if words and words[0] in names:
                gate = words[2]
                words[2] = f"gs_{group}"
                lines[index] = " ".join(words)
        extra[cell].append(f"vshift_{group} {gate} gs_{group} dc 0")
    for cell in sorted(bodies, key=lambda name: bodies[name][1], reverse=True):
        stop = bodies[cell][1]
        lines[stop:stop] = extra[cell]
    return "\n".join(lines) + "\n"


def source_path(group):
    cell = GROUPS[group][0]
    return f"v.{HIERARCHY[cell]}.vshift_{group}"


def batch_deck(runs, header, netlist, vdd, temp):
    """One deck that runs the macro once for each (label, group, volts) with all else at 0 V."""
    base = macro.deck(CODE, vdd, temp, header, netlist)
    control = ["set wr_singlescale", "set wr_vecnames"]
    for label, group, volts in runs:
        control.append(f"echo begin {label}")
        if group:
            control.append(f"alter {source_path(group)} dc = {volts:.6g}")
        control.append(f"tran 1n {macro.STOP_US:g}u 0 2n")
        control.append(f"wrdata clk_{label}.txt v(clk)")
        if group:
            control.append(f"alter {source_path(group)} dc = 0")
        control.append("destroy all")
        control.append(f"echo end {label}")
    head, _, _ = base.partition(".control")
    return head + ".control\n" + "\n".join(control) + "\n.endc\n.end\n"


def measure(folder, label, vdd):
    data = waveform.load(folder / f"clk_{label}.txt", stop=macro.STOP_US * 1e-6)
    clock = period.measure(data["time"], data["v(clk)"], vdd, start=(macro.STOP_US - macro.WINDOW_US) * 1e-6)
    if not clock.oscillates:
        raise SensitivityError(f"{label}: no whole clock in the window")
    return clock.period


def run_batch(runs, folder, header, netlist, vdd, temp):
    """Periods of the runs that finished, keyed by label. A failed deck is retried one run at a time."""
    periods, failed = {}, []
    try:
        macro.simulate(batch_deck(runs, header, netlist, vdd, temp), folder, "batch")
    except macro.SimulationError as error:
        print(f"note: {error}", file=sys.stderr)
    for run in runs:
        try:
            periods[run[0]] = measure(folder, run[0], vdd)
        except (waveform.WaveformError, period.MeasurementError, SensitivityError) as error:
            print(f"note: {error}", file=sys.stderr)
            failed.append(run)
    for attempt in range(RETRIES):
        for run in list(failed):
            single = folder / f"retry{attempt}_{run[0]}"
            try:
                macro.simulate(batch_deck([run], header, netlist, vdd, temp), single, "batch")
                periods[run[0]] = measure(single, run[0], vdd)
                failed.remove(run)
            except (macro.SimulationError, waveform.WaveformError, period.MeasurementError,
                    SensitivityError) as error:
                print(f"note: retry {attempt}: {error}", file=sys.stderr)
    return periods


def active(group):
    """False for a trim group that the code switches off, whose threshold cannot reach the period."""
    match = re.fullmatch(r"dac_(chg|dis)_bit(\d)", group)
    return not match or bool(CODE >> int(match.group(2)) & 1)


def signed_shift(kind, magnitude):
    # a positive magnitude raises |vt|: the nfet's inner gate sits below its net, the pfet's above
    return magnitude if kind == "n" else -magnitude


def shifts(argv):
    header, netlist, folder, vdd, temp = environment()
    signs = argv[0] if argv else os.environ.get("SENSITIVITY_SIGNS", "+-")
    if not signs or set(signs) - set("+-"):
        raise SystemExit("signs must be '+', '-' or '+-'")
    only = os.environ.get("SENSITIVITY_GROUPS")
    text = Path(netlist).read_text()
    found = devices(text)
    groups = [group for group in GROUPS if (group in only.split(",") if only else active(group))]

    copy = folder / "cells_shifted.spice"
    copy.write_text(shifted_netlist(text))
    runs = [("nominal", None, 0.0)]
    for sign in signs:
        for group in groups:
            magnitude = SHIFT_V if sign == "+" else -SHIFT_V
            label = f"{group}_{'plus' if sign == '+' else 'minus'}"
            runs.append((label, group, signed_shift(found[group][0]["kind"], magnitude)))
    batches = [runs[index:index + BATCH_RUNS] for index in range(0, len(runs), BATCH_RUNS)]
    # the second worker measures the nominal period too, as a check on the first
    if len(batches) > 1:
        batches[1].insert(0, ("nominal_check", None, 0.0))

    periods = {}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = [pool.submit(run_batch, batch, folder / f"batch{index:02d}", header, str(copy), vdd, temp)
                for index, batch in enumerate(batches)]
        for job in jobs:
            periods.update(job.result())

    if "nominal" not in periods:
        print("error: the nominal run gave no period", file=sys.stderr)
        return 1
    rows = []
    for group in groups:
        plus, minus = periods.get(f"{group}_plus"), periods.get(f"{group}_minus")
        if plus is not None and minus is not None:
            slope = (plus - minus) / (2 * SHIFT_V)
        elif plus is not None:
            slope = (plus - periods["nominal"]) / SHIFT_V
        elif minus is not None:
            slope = (periods["nominal"] - minus) / SHIFT_V
        else:
            slope = float("nan")
        entry = found[group][0]
        rows.append({"group": group, "kind": entry["kind"], "w": entry["w"], "l": entry["l"],
                     "units": len(found[group]), "plus_s": plus, "minus_s": minus, "slope_s_per_v": slope})
    result = {"nominal_s": periods["nominal"], "nominal_check_s": periods.get("nominal_check"),
              "shift_v": SHIFT_V, "code": CODE, "vdd": vdd, "temp": temp, "rows": rows}
    (folder / "sensitivity.json").write_text(json.dumps(result, indent=1))
    print(f"period_nominal_us = {periods['nominal'] * 1e6:.6g}")
    missing = [row["group"] for row in rows if math.isnan(row["slope_s_per_v"])]
    print(f"groups_run = {len(rows) - len(missing)}")
    print(f"groups_failed = {len(missing)}")
    for group in missing:
        print(f"error: no period for group {group}", file=sys.stderr)
    return 1 if missing else 0


# pelgrom

def pelgrom_sizes():
    """Every distinct kind and size of the listed groups."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return sorted({(entries[0]["kind"], entries[0]["w"], entries[0]["l"]) for entries in devices(text).values()})


def pelgrom_deck(header, sizes, temp):
    lines = [f"katro pelgrom, {PELGROM_SAMPLES} samples of each size", f".include {header}", f".temp {temp:g}"]
    probes = []
    for kind, width, length in sizes:
        area, perimeter = round(width * 0.29, 4), round(2 * (width + 0.29), 4)
        for sample in range(PELGROM_SAMPLES):
            name = f"x{kind}_{width:g}_{length:g}_{sample}".replace(".", "p")
            # each device a diode on 0.6 v, so its vth is read at a common point
            lines.append(f"{name} d{kind} g{kind} s{kind} b{kind} sky130_fd_pr__{kind}fet_01v8 "
                         f"w={width:g} l={length:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
            probes.append((kind, width, length, f"@m.{name}.msky130_fd_pr__{kind}fet_01v8[vth]"))
    lines += ["vdn dn 0 0.6", "vgn gn 0 0.6", "vsn sn 0 0", "vbn bn 0 0",
              "vdp dp 0 -0.6", "vgp gp 0 -0.6", "vsp sp 0 0", "vbp bp 0 0"]
    lines += [".control", "op"] + [f"echo probe {index} $&{probe}" for index, (*_, probe) in enumerate(probes)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


# kit's narrow and short factor on the nfet's vth mismatch, read from models_fet.spice
def nfet_factor(width, length):
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


def geometry_factor(kind, width, length):
    return nfet_factor(width, length) if kind == "n" else 1.0


def pelgrom(argv):
    header, _, folder, _, temp = environment()
    text = Path(header).read_text()
    if not re.search(r"^\.param MC_MM_SWITCH=0$", text, re.MULTILINE):
        print("error: the header sets no MC_MM_SWITCH=0 line to turn on", file=sys.stderr)
        return 1
    seeded = re.sub(r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    seeded = re.sub(r"^\.option seed=\d+", f".option seed={PELGROM_SEED}", seeded, flags=re.MULTILINE)
    (folder / "header_mismatch.spice").write_text(seeded)
    sizes = pelgrom_sizes()
    deck, probes = pelgrom_deck(folder / "header_mismatch.spice", sizes, temp)
    log = macro.simulate(deck, folder, "pelgrom")

    values = {}
    for match in re.finditer(r"^probe (\d+) (\S+)$", log, re.MULTILINE):
        values[int(match.group(1))] = float(match.group(2))
    if len(values) != len(probes):
        print(f"error: {len(values)} of {len(probes)} vth values read from pelgrom.log", file=sys.stderr)
        return 1

    rows = []
    for kind, width, length in sizes:
        sample = np.array([values[index] for index, probe in enumerate(probes) if probe[:3] == (kind, width, length)])
        sigma = float(np.std(sample, ddof=1))
        rows.append({"kind": kind, "w": width, "l": length, "sigma_v": sigma,
                     "coefficient_mv_um": sigma * math.sqrt(width * length) / geometry_factor(kind, width, length) * 1e3})
    coefficients = {}
    for kind in ("n", "p"):
        pooled = [row["coefficient_mv_um"] for row in rows if row["kind"] == kind]
        coefficients[kind] = float(math.sqrt(np.mean(np.square(pooled))))
    result = {"samples": PELGROM_SAMPLES, "seed": PELGROM_SEED, "coefficients_mv_um": coefficients, "rows": rows}
    (folder / "pelgrom.json").write_text(json.dumps(result, indent=1))
    with open(folder / "pelgrom.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"avt_nfet_mv_um = {coefficients['n']:.4g}")
    print(f"avt_pfet_mv_um = {coefficients['p']:.4g}")
    print(f"sizes = {len(rows)}")
    return 0


# ranking

def rank(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 benches/sensitivity.py rank PELGROM_JSON SENSITIVITY_JSON...")
    coefficients = json.loads(Path(argv[0]).read_text())["coefficients_mv_um"]
    results = [json.loads(Path(name).read_text()) for name in argv[1:]]
    nominal = results[0]["nominal_s"]

    # a later file's row replaces an earlier one of the same group, for central differences run after
    # one-sided ones; every file must share one nominal period
    merged = {}
    for result in results:
        if abs(result["nominal_s"] / nominal - 1) > 1e-6:
            raise SensitivityError("the files were not run on one nominal period")
        for row in result["rows"]:
            if not math.isnan(row["slope_s_per_v"]):
                merged[row["group"]] = row

    rows = []
    for row in merged.values():
        unit_sigma = (coefficients[row["kind"]] * 1e-3 * geometry_factor(row["kind"], row["w"], row["l"])
                      / math.sqrt(row["w"] * row["l"]))
        group_sigma = unit_sigma / math.sqrt(row["units"])
        share = abs(row["slope_s_per_v"]) * group_sigma / nominal * 100
        rows.append({**row, "unit_sigma_mv": unit_sigma * 1e3, "group_sigma_mv": group_sigma * 1e3, "share_pct": share})
    rows.sort(key=lambda row: -row["share_pct"])
    total = math.sqrt(sum(row["share_pct"] ** 2 for row in rows))

    print(f"{'group':18} {'diff':>7} {'units':>5} {'w x l um':>11} {'dT/dVt ns/mV':>13} {'sigma mV':>9} "
          f"{'group mV':>9} {'share %':>8} {'of var %':>9}")
    for row in rows:
        difference = "central" if row["plus_s"] is not None and row["minus_s"] is not None else "one"
        print(f"{row['group']:18} {difference:>7} {row['units']:5d} {row['w']:>5g} x {row['l']:<4g} "
              f"{row['slope_s_per_v'] * 1e9 / 1e3:13.4f} {row['unit_sigma_mv']:9.3f} {row['group_sigma_mv']:9.3f} "
              f"{row['share_pct']:8.3f} {row['share_pct'] ** 2 / total ** 2 * 100:9.1f}")
    print(f"period_nominal_us = {nominal * 1e6:.6g}")
    print(f"groups = {len(rows)}")
    print(f"sigma_t_pct = {total:.4g}")
    return 0


COMMANDS = {"shifts": shifts, "pelgrom": pelgrom, "rank": rank}


def main(argv):
    if not argv or argv[0] not in COMMANDS:
        raise SystemExit(f"usage: python3 benches/sensitivity.py {{{'|'.join(COMMANDS)}}} ...")
    try:
        return COMMANDS[argv[0]](argv[1:])
    except (SensitivityError, macro.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
