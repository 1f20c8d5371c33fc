#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_model_bench.py -- model bench against known admittances
# ------------------------------------------------------------------------------
"""Cases for bench/model.py: its arithmetic on made-up runs, its decks on the
linear stand-in of tests/cases/stand_in_model.sp, and its refusal of garbled or
missing results. Cases listed in tests/misses are run and printed and do not fail
the run."""

import math
import os
import shutil
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAND_IN = os.path.join(ROOT, "tests", "cases", "stand_in_model.sp")

sys.path.insert(0, os.path.join(ROOT, "tests"))
from case_runner import load_bench, run_cases, stand_in_folder  # noqa: E402

bench = load_bench("model")


# ------------------------------------------------------------------------------
# Made-up runs
# ------------------------------------------------------------------------------
# unequal on purpose, so that a swapped array or code reads wrong
GM1 = {a: 130e-6 * a * (1 + 0.01 * a) for a in range(8)}
GM2 = {b: 120e-6 * b * (1 - 0.005 * b) for b in range(8)}
GO1 = {a: (1.0 + 0.3 * a) * 1e-6 for a in range(8)}
GO2 = {b: (2.0 - 0.1 * b) * 1e-6 for b in range(8)}
C1 = {a: (100 + 5 * a) * 1e-15 for a in range(8)}
C2 = {b: (150 - 7 * b) * 1e-15 for b in range(8)}
GO1[1] = GO2[1] = 1.5e-6
C1[1] = C2[1] = 120e-15


def made_up_runs():
    def port(a, b, hz):
        return GM2[b] + GO1[a] + GO2[b] + 2j * math.pi * hz * (C1[a] + C2[b] + bench.CLOAD / 2)
    runs = {"h_in": {}, "h_fb": {}, "z_port": {}}
    for a, b in bench.CROSS:
        low, high = port(a, b, bench.LOW_HZ), port(a, b, bench.HIGH_HZ)
        runs["z_port"][(a, b)] = (1 / low, 1 / high)
        if b == 1:
            runs["h_in"][(a, b)] = (GM1[a] / low, GM1[a] / high)
        if a == 1:
            runs["h_fb"][(a, b)] = (GM2[b] / low, GM2[b] / high)
    return runs, {"swing": (1.0, 0.2), "shutdown": (0.002, 0.004)}


def log_of(runs, levels, drop=None, garble=None):
    lines = []
    for kind, pairs in runs.items():
        for (a, b), (low, high) in pairs.items():
            line = f"{kind} {a} {b} {low.real:.9e} {low.imag:.9e} {high.real:.9e} {high.imag:.9e}"
            if (kind, a, b) == drop:
                continue
            if (kind, a, b) == garble:
                line = line.rsplit(" ", 1)[0]
            lines.append(line)
    lines += [f"{name} {first} {second}" for name, (first, second) in levels.items()]
    return "\n".join(lines) + "\n"


def case_parameters():
    params = bench.model_parameters(*bench.read_characterisation(log_of(*made_up_runs())))
    wrong = []
    for key, truth in (("gm1", GM1), ("gm2", GM2), ("go1", GO1), ("go2", GO2), ("c1", C1), ("c2", C2)):
        for code in range(1, 8):
            if abs(params[key][code] - truth[code]) > 1e-4 * abs(truth[code]) + 1e-12:
                wrong.append(f"{key}[{code}] = {params[key][code]:.4g}, not {truth[code]:.4g}")
    if params["vout_pd"] != 0.003:
        wrong.append(f"vout_pd = {params['vout_pd']}")
    return not wrong, "; ".join(wrong[:3]) or "gm, go and c of both arrays at codes 1 to 7 recovered"


def case_worst_both_orders():
    transistor = {pair: 0.0 for pair in bench.PAIRS}
    first, second = dict(transistor), dict(transistor)
    first[(2, 5)], first[(6, 3)] = 0.15, -0.05
    second[(2, 5)], second[(6, 3)] = 0.05, -0.15
    got = [bench.worst_difference(model, transistor) for model in (first, second)]
    ok = got[0] == (0.15, (2, 5)) and got[1] == (-0.15, (6, 3))
    return ok, f"worst {got[0]} and {got[1]}"


def refuses(text):
    try:
        bench.read_characterisation(text)
    except bench.BenchError as problem:
        return True, str(problem)
    return False, "accepted"


def case_missing_run():
    return refuses(log_of(*made_up_runs(), drop=("z_port", 1, 5)))


def case_garbled_run():
    return refuses(log_of(*made_up_runs(), garble=("h_in", 3, 1)))


def case_missing_gain():
    text = "\n".join(f"gain_db_a{a}_b{b} = 0.1" for a, b in bench.PAIRS if (a, b) != (4, 4))
    try:
        bench.read_gains(text, "made up")
    except bench.BenchError as problem:
        return True, str(problem)
    return False, "accepted 48 pairs"


def case_nan_gain():
    text = "\n".join(f"gain_db_a{a}_b{b} = {'nan' if (a, b) == (7, 1) else '0.1'}"
                     for a, b in bench.PAIRS)
    try:
        bench.read_gains(text, "made up")
    except bench.BenchError as problem:
        return True, str(problem)
    return False, "accepted a nan"


# ------------------------------------------------------------------------------
# Decks on the stand-in
# ------------------------------------------------------------------------------
def case_stand_in_decks():
    folder, header = stand_in_folder()
    log = bench.run_ngspice(folder, "model_char",
                            bench.deck_text("bench/model_char.sp", header, STAND_IN))
    params = bench.model_parameters(*bench.read_characterisation(log))
    wrong = []
    for code in range(1, 8):
        for key, truth in (("gm1", 100e-6 * code), ("gm2", 110e-6 * code), ("go1", 5e-6), ("go2", 5e-6),
                           ("c1", 25e-15), ("c2", 25e-15)):
            if abs(params[key][code] - truth) > 2e-3 * truth:
                wrong.append(f"{key}[{code}] = {params[key][code]:.4g}, not {truth:.4g}")
    gains = bench.read_gains(bench.run_ngspice(folder, "gain",
                                               bench.deck_text("bench/gain.sp", header, STAND_IN)),
                             "stand-in")
    for a, b in bench.PAIRS:
        truth = 20 * math.log10(100e-6 * a / (110e-6 * b + 10e-6))
        if abs(gains[(a, b)] - truth) > 1e-3:
            wrong.append(f"transistor gain at {a}/{b} = {gains[(a, b)]:.4f} dB, not {truth:.4f}")
    if wrong:
        return False, "; ".join(wrong[:3])
    return True, f"parameters within 0.2 %, gains within 0.001 dB (in {os.path.relpath(folder, ROOT)})"


def case_stand_in_model():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        return False, "Icarus is not on PATH"
    folder, header = stand_in_folder()
    log = bench.run_ngspice(folder, "model_char",
                            bench.deck_text("bench/model_char.sp", header, STAND_IN))
    params = bench.model_parameters(*bench.read_characterisation(log))
    path = os.path.join(folder, "bobpga.params")
    bench.write_parameters(path, params, "stand-in")
    gains = bench.read_gains(bench.run_model(folder, path), "model")
    worst = max(abs(gains[(a, b)] - 20 * math.log10(100e-6 * a / (110e-6 * b + 10e-6)))
                for a, b in bench.PAIRS)
    return worst <= 0.01, f"model gain within {worst:.4f} dB of the stand-in's at 49 pairs"


CASES = [case_parameters, case_worst_both_orders, case_missing_run, case_garbled_run,
         case_missing_gain, case_nan_gain, case_stand_in_decks, case_stand_in_model]


def main():
    return run_cases(CASES, "model_bench_", (bench.BenchError, OSError, ValueError, KeyError))


if __name__ == "__main__":
    sys.exit(main())
