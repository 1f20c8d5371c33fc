#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_tests.py -- bench measurements against stand-ins with known answers
# ------------------------------------------------------------------------------
"""Runs each case in tests/cases against the bench it names.

A case replaces the amplifier by a stand-in subcircuit, so the bench's own
measurement code is exercised on a signal whose answer is known. A case may keep
some of the amplifier's netlists (keep:) and may cut its stand-in short after a
number of lines (cut:) to garble it, and may pin deck parameters (set:) to the
values that its expectations were worked out for. Cases listed in tests/misses are known
misses: they are run and printed, and do not fail the run. Any other failing
case, a missing tool or a crash fails it.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile

from case_runner import report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
ERROR = re.compile(r"^(Error|ERROR)\b|fatal error|Can't evaluate|no such vector", re.M)
RUN_LIMIT_S = 900


def read_case(path):
    """Header lines of a case: bench, stand-in, models, kept netlists, cut and expectations."""
    case = {"expect": [], "fails": False, "models": None, "keep": [], "cut": None, "set": []}
    for line in open(path):
        m = re.match(r"\*\s*(bench|stand-in|models|expect|keep|cut|set):\s*(.*\S)", line)
        if not m:
            continue
        key, value = m.groups()
        if key == "expect" and value == "fails":
            case["fails"] = True
        elif key == "expect":
            name, target, tol = value.split()
            case["expect"].append((name, float(target), float(tol)))
        elif key == "keep":
            case["keep"] += value.split()
        elif key == "set":
            case["set"] += value.split()
        elif key == "cut":
            case["cut"] = int(value)
        else:
            case[key] = value
    if "bench" not in case or "stand-in" not in case:
        raise ValueError(f"{path}: needs 'bench:' and 'stand-in:' lines")
    if not case["fails"] and not case["expect"]:
        raise ValueError(f"{path}: expects nothing")
    return case


def expand(path, out, keep):
    """The deck with its includes inlined and the amplifier's netlists left out."""
    for line in open(os.path.join(ROOT, path)):
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m and m.group(1).startswith("netlist/") and m.group(1) not in keep:
            continue
        if m:
            expand(m.group(1), out, keep)
            continue
        out.append(line)
    return out


def model_header(corner):
    if corner != "tt":
        raise ValueError(f"models: only tt is set up, not {corner}")
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    return f".lib {models}/cornerMOSlv.lib mos_tt\n.temp 27\n"


def build_deck(case, case_path):
    lines = expand(os.path.join("bench", case["bench"] + ".sp"), [], case["keep"])
    body = [".param vdd = 1.2\n"]
    if case["models"]:
        body.append(model_header(case["models"]))
    body += open(case_path).readlines()
    stand_in = open(os.path.join(CASES, case["stand-in"])).readlines()
    if case["cut"] is not None and not 0 < case["cut"] < len(stand_in):
        raise ValueError(f"{case_path}: cut {case['cut']} leaves the stand-in whole or empty")
    body += stand_in[:case["cut"]]

    # parameters that the case's expectations were worked out for, after the
    # deck's own, since ngspice keeps the last definition
    pinned = [f".param {item}\n" for item in case["set"]]
    end = max(i for i, line in enumerate(lines) if re.match(r"\.end\s*$", line, re.I))
    return "".join(lines[:1] + body + lines[1:end] + pinned + lines[end:])


def spiceinit(folder, models):
    lines = ["set num_threads=1\n"]
    if models:
        osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        lines = ["set num_threads=1\n", "set ng_nomodcheck\n"]
        lines += [f"osdi {osdi}/{name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.writelines(lines)


def run_case(name, case_path, work):
    """Returns (passed, message)."""
    case = read_case(case_path)
    folder = os.path.join(work, name)
    os.makedirs(folder)
    spiceinit(folder, case["models"])
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as f:
        f.write(build_deck(case, case_path))
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        return False, f"no answer within {RUN_LIMIT_S} s"
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(log)
    broken = proc.returncode != 0 or ERROR.search(log) is not None
    figures = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                broken = True
    if case["fails"]:
        if broken:
            return True, "failed as it must"
        return False, "ran clean, but a dead amplifier must fail: " + ", ".join(
            f"{k} = {v:g}" for k, v in figures.items())
    if broken:
        return False, f"ngspice failed, see {os.path.relpath(folder, ROOT)}/run.log"
    wrong = []
    for fig, target, tol in case["expect"]:
        if fig not in figures:
            wrong.append(f"{fig} not printed")
        elif not abs(figures[fig] - target) <= tol:
            wrong.append(f"{fig} = {figures[fig]:.6g}, expected {target:g} +- {tol:g}")
    if wrong:
        return False, "; ".join(wrong)
    return True, ", ".join(f"{fig} = {figures[fig]:.6g}" for fig, _, _ in case["expect"])


def main():
    if shutil.which("ngspice") is None:
        print("ngspice is not on PATH, so no case can run")
        return 1
    names = sorted(f[:-3] for f in os.listdir(CASES) if f.endswith(".sp") and not f.startswith("stand_in"))
    only = sys.argv[1:]
    if only:
        names = [n for n in names if n in only]
    work = os.path.join(ROOT, "build", "tests")
    os.makedirs(work, exist_ok=True)
    work = tempfile.mkdtemp(dir=work)

    def results():
        for name in names:
            try:
                ok, message = run_case(name, os.path.join(CASES, name + ".sp"), work)
            except (ValueError, OSError) as err:
                ok, message = False, f"case could not run: {err}"
            yield name, ok, message
    failed = report(results())
    return 1 if failed or not names else 0


if __name__ == "__main__":
    sys.exit(main())
