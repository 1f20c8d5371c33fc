#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rc_record.py -- core with wire resistance against capacitance only
# ------------------------------------------------------------------------------
"""Compares the runs of `make rc`, each a folder VARIANT-BENCH-CORNER written by
`signoff sim --out` beside its printout (.log) and exit status (.exit), with
VARIANT c (capacitance only) or rc (with wire resistance). Prints the record and
writes it to FOLDER/record.txt. Exits 1 when a run failed, a figure, row or file
is missing, a line cannot be read, or a judgement fails.

    python3 tools/rc_record.py FOLDER --benches gain bandwidth function --corners tt fast
"""

import argparse
import csv
import glob
import math
import os
import re
import sys

VARIANTS = ("c", "rc")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
ROW_LINE = re.compile(r"^row ([\w.+-]+), ([^:]+): (.*)$")

# rows judged by how far they move, and how far they may
GAIN_ROWS = ("gain", "function", "function_typical")
GAIN_STEP_DB = 0.05
BANDWIDTH_ROWS = ("bandwidth",)
BANDWIDTH_STEP_PCT = 5.0


class Run:
    def __init__(self, variant, bench, corner):
        self.variant, self.bench, self.corner = variant, bench, corner
        self.name = f"{variant}-{bench}-{corner}"
        self.rows = {}
        self.figures = {}


# ------------------------------------------------------------------------------
# Reading one run
# ------------------------------------------------------------------------------
def read_exit(run, folder, problems):
    path = os.path.join(folder, run.name + ".exit")
    try:
        text = open(path).read().strip()
    except OSError:
        problems.append(f"{run.name}: no exit status ({run.name}.exit)")
        return
    if not re.fullmatch(r"\d+", text):
        problems.append(f"{run.name}: exit status '{text}' cannot be read")
    elif text != "0":
        problems.append(f"{run.name}: signoff sim exited {text} (a missed row or a failed run), see {run.name}.log")


def read_rows(run, folder, problems):
    """Row name to [status, value] from the printout's row lines and spec/values.csv."""
    try:
        printout = open(os.path.join(folder, run.name + ".log")).read().splitlines()
    except OSError:
        problems.append(f"{run.name}: no printout ({run.name}.log)")
        return
    for line in printout:
        if line.startswith("row "):
            match = ROW_LINE.match(line)
            if not match:
                problems.append(f"{run.name}.log: row line cannot be read: {line[:80]}")
                continue
            run.rows[match.group(1)] = [match.group(2), None]
    if not run.rows:
        problems.append(f"{run.name}: no row was printed")

    path = os.path.join(folder, run.name, "spec", "values.csv")
    try:
        lines = list(csv.reader(open(path, newline="")))
    except OSError:
        problems.append(f"{run.name}: no spec/values.csv")
        return
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        problems.append(f"{run.name}: spec/values.csv has no header 'row,where,value'")
        return
    for number, line in enumerate(lines[1:], 2):
        if len(line) < 3 or not re.fullmatch(NUMBER, line[2].strip()):
            problems.append(f"{run.name}: spec/values.csv line {number} cannot be read: {','.join(line)[:80]}")
            continue
        name = line[0]
        if name not in run.rows:
            problems.append(f"{run.name}: row {name} is in spec/values.csv but was not printed")
        elif run.rows[name][1] is not None:
            problems.append(f"{run.name}: row {name} has more than one value in spec/values.csv")
        else:
            run.rows[name][1] = float(line[2])
    for name, (status, value) in run.rows.items():
        if value is None:
            problems.append(f"{run.name}: row {name} ({status}) has no value in spec/values.csv")


def read_figures(run, folder, problems):
    """Figure name to every value the bench printed under it, in order."""
    logs = sorted(glob.glob(os.path.join(folder, run.name, "spec", run.bench, "*", "run.log")) +
                  glob.glob(os.path.join(folder, run.name, "spec", run.bench, "*", "command.log")))
    if len(logs) != 1:
        problems.append(f"{run.name}: {len(logs)} bench logs under spec/{run.bench}, and one is needed")
        return
    for number, line in enumerate(open(logs[0]), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        word = match.group(2)
        if not re.fullmatch(NUMBER, word):
            problems.append(f"{os.path.relpath(logs[0], folder)} line {number} cannot be read: {line.strip()[:80]}")
            continue
        run.figures.setdefault(match.group(1), []).append(float(word))
    if not run.figures:
        problems.append(f"{run.name}: the bench printed no figure")


def read_netlists(run, folder, problems):
    """The copy is read as meant when every extracted netlist of an rc run holds
    wire resistors and none of a c run does."""
    found = 0
    for path in sorted(glob.glob(os.path.join(folder, run.name, "netlists", "*.spice"))):
        lines = open(path).read().splitlines()
        if not lines or "extracted by" not in lines[0]:
            continue
        found += 1
        wires = sum(line.startswith("Rw") for line in lines)
        if run.variant == "rc" and wires == 0:
            problems.append(f"{run.name}: {os.path.basename(path)} holds no wire resistor")
        if run.variant == "c" and wires:
            problems.append(f"{run.name}: {os.path.basename(path)} holds {wires} wire resistors")
    if not found:
        problems.append(f"{run.name}: no extracted netlist under netlists/")


def read_run(folder, variant, bench, corner, problems):
    run = Run(variant, bench, corner)
    if not os.path.isdir(os.path.join(folder, run.name)):
        problems.append(f"{run.name}: no run folder")
    read_exit(run, folder, problems)
    read_rows(run, folder, problems)
    read_figures(run, folder, problems)
    read_netlists(run, folder, problems)
    return run


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
def percent(old, new):
    return (new - old) / abs(old) * 100 if old else math.nan


def figure_lines(pairs, problems, unpaired):
    """Table lines of every figure, c against rc, one a printed value. A figure that
    a bench prints once for each event it meets (the function bench's t_out, for each
    window whose common mode crosses 15 mV) can be printed a different number of
    times in the two runs. Its values are listed apart, unpaired."""
    lines = []
    for (bench, corner), (c, rc) in pairs.items():
        for name in list(dict.fromkeys([*c.figures, *rc.figures])):
            old, new = c.figures.get(name), rc.figures.get(name)
            if old is None or new is None:
                side = "c" if old is None else "rc"
                problems.append(f"{bench} at {corner}: figure {name} is missing in the {side} run")
                continue
            if len(old) != len(new):
                unpaired.append((bench, corner, name, len(old), len(new)))
                continue
            for index, (a, b) in enumerate(zip(old, new), 1):
                label = name if len(old) == 1 else f"{name} ({index})"
                lines.append((bench, corner, label, a, b))
    return lines


def row_lines(pairs, problems):
    lines = []
    for (bench, corner), (c, rc) in pairs.items():
        for name in list(dict.fromkeys([*c.rows, *rc.rows])):
            if name not in c.rows or name not in rc.rows:
                side = "c" if name not in c.rows else "rc"
                problems.append(f"{bench} at {corner}: row {name} is missing in the {side} run")
                continue
            (_, old), (status, new) = c.rows[name], rc.rows[name]
            if old is None or new is None:
                continue
            lines.append((name, corner, old, new, status))
    return lines


def worst_step(lines, rows, relative):
    """(largest change, where) over the given rows, or None when none is there."""
    worst = None
    for name, corner, old, new, _ in lines:
        if name not in rows:
            continue
        step = percent(old, new) if relative else new - old
        if math.isnan(step):
            return math.nan, f"{name} at {corner}"
        if worst is None or abs(step) > abs(worst[0]):
            worst = (step, f"{name} at {corner}")
    return worst


def judgements(lines, pairs):
    """Each judgement as (text, passed, worst change, where). One that finds
    nothing to judge fails."""
    result = []
    missed = [f"{name} at {corner} ({status})" for name, corner, _, _, status in lines if not status.startswith("met")]
    counted = sum(len(rc.rows) for _, rc in pairs.values())
    if not counted:
        result.append(("every row met in the rc runs: no row was found", False, None, ""))
    elif missed:
        result.append(("every row met in the rc runs: no, " + "; ".join(missed), False, None, ""))
    else:
        result.append((f"every row met in the rc runs: yes, {len(lines)} rows", True, None, ""))

    for title, rows, limit, relative, unit in (
            (f"gain error moved by at most {GAIN_STEP_DB:g} dB", GAIN_ROWS, GAIN_STEP_DB, False, "dB"),
            (f"bandwidth moved by at most {BANDWIDTH_STEP_PCT:g} %", BANDWIDTH_ROWS, BANDWIDTH_STEP_PCT, True, "%")):
        worst = worst_step(lines, rows, relative)
        if worst is None:
            result.append((f"{title}: no row {' or '.join(rows)} was found", False, None, ""))
        elif math.isnan(worst[0]):
            result.append((f"{title}: no change can be taken for {worst[1]}", False, None, worst[1]))
        else:
            passed = abs(worst[0]) <= limit
            text = f"{title}: {'yes' if passed else 'no'}, worst {worst[0]:+.4g} {unit} ({worst[1]})"
            result.append((text, passed, worst[0], worst[1]))
    return result


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def number(value):
    return f"{value:.6g}"


def change(old, new):
    step = percent(old, new)
    return f"{new - old:+.4g}", "" if math.isnan(step) else f"{step:+.2f}"


def table(heads, lines):
    widths = [max(len(str(line[column])) for line in [heads, *lines]) for column in range(len(heads))]
    out = ["  ".join(str(cell).ljust(width) for cell, width in zip(heads, widths)).rstrip()]
    out.append("  ".join("-" * width for width in widths))
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return out


def compare(folder, benches, corners):
    """(record text, passed, judgements, problems)."""
    problems, pairs, unpaired = [], {}, []
    for bench in benches:
        for corner in corners:
            pairs[(bench, corner)] = tuple(read_run(folder, variant, bench, corner, problems) for variant in VARIANTS)
    figures = figure_lines(pairs, problems, unpaired)
    rows = row_lines(pairs, problems)
    verdicts = judgements(rows, pairs)

    text = ["Drawn blocks extracted with wire resistance (rc) against capacitance only (c)", ""]
    text.append("Every figure that the benches printed, c against rc:")
    text.append("")
    text += table(["Bench", "Corner", "Figure", "c", "rc", "Change", "Change %"],
                  [(bench, corner, name, number(a), number(b), *change(a, b)) for bench, corner, name, a, b in figures])
    if unpaired:
        text += ["", "Figures printed a different number of times in the two runs, not paired:", ""]
        text += [f"{bench} at {corner}: {name}, {old} values in c and {new} in rc"
                 for bench, corner, name, old, new in unpaired]
    text += ["", "Rows of the benches, c against rc, with the status of the rc run:", ""]
    text += table(["Row", "Corner", "c", "rc", "Change", "Change %", "Status (rc)"],
                  [(name, corner, number(a), number(b), *change(a, b), status) for name, corner, a, b, status in rows])
    text += ["", "Judgements:", ""]
    text += [("pass  " if passed else "FAIL  ") + line for line, passed, _, _ in verdicts]
    if problems:
        text += ["", "Problems:", ""] + [f"FAIL  {problem}" for problem in problems]
    passed = not problems and all(verdict[1] for verdict in verdicts)
    text += ["", "rc record: " + ("PASS" if passed else "FAIL")]
    return "\n".join(text) + "\n", passed, verdicts, problems


def main(argv):
    parser = argparse.ArgumentParser(prog="rc_record.py")
    parser.add_argument("folder")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv)
    text, passed, _, _ = compare(args.folder, args.benches, args.corners)
    with open(os.path.join(args.folder, "record.txt"), "w") as f:
        f.write(text)
    print(text, end="")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
