#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_gain_bench.py -- the gain bench's start-up clamps against known answers
# ------------------------------------------------------------------------------
"""Cases for bench/gain.py: which bit or plane it gives each node of made-up
references, its refusal of references that cannot be told apart or read, and its
decks on the linear stand-in of tests/cases/stand_in_model.sp, where clamps held at
wrong voltages must leave every gain as it is without them. Cases listed in
tests/misses are run and printed and do not fail the run."""

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAND_IN = os.path.join(ROOT, "tests", "cases", "stand_in_model.sp")

sys.path.insert(0, os.path.join(ROOT, "tests"))
from case_runner import load_bench, run_cases, stand_in_folder  # noqa: E402

bench = load_bench("gain")


# ------------------------------------------------------------------------------
# Made-up references
# ------------------------------------------------------------------------------
def truth(a, b):
    """Made-up node voltages at code pair a/b: nodes that follow one bit either way,
    a plane in both codes, a constant and the ports."""
    bits = bench.bits_of(a, b)
    return {
        "xdut.follows_b1": 0.1 + 0.8 * bits[4],
        "xdut.against_a2": 1.0 - 0.95 * bits[2],
        "xdut.follows_a0": 0.3 + 0.2 * bits[0],
        "xdut.follows_b2": 0.6 - 0.25 * bits[5],
        "xdut.plane": 0.5 + 0.003 * a - 0.002 * b,
        "xdut.constant": 0.42,
        "outp": 0.69, "outn": 0.69, "inp": 0.69, "inn": 0.69,
    }


def case_attribution():
    prediction = bench.predict([truth(a, b) for a, b in bench.REFS])
    wrong = []
    want = {"xdut.follows_b1": 4, "xdut.against_a2": 2, "xdut.follows_a0": 0, "xdut.follows_b2": 5}
    for name, bit in want.items():
        if prediction[name][:2] != ("bit", bit):
            wrong.append(f"{name} given {prediction[name][:2]}, not bit {bench.BITS[bit]}")
    if prediction["xdut.plane"][0] != "plane":
        wrong.append(f"xdut.plane given {prediction['xdut.plane'][:2]}")
    for a, b in bench.PAIRS:
        bits = bench.bits_of(a, b)
        for name, value in truth(a, b).items():
            form = prediction[name]
            if form[0] == "bit":
                guess = form[2] if bits[form[1]] else form[3]
            else:
                guess = form[1] + form[2] * a + form[3] * b
            if abs(guess - value) > 1e-9:
                wrong.append(f"{name} at {a}/{b} predicted {guess:.6f}, not {value:.6f}")
    return not wrong, "; ".join(wrong[:3]) or "four bits, a plane and a constant predicted at 49 pairs"


def refuses(action):
    try:
        action()
    except bench.BenchError as problem:
        return True, str(problem)
    return False, "accepted"


def case_references_alike():
    saved = bench.REFS
    bench.REFS = [(1, 1), (3, 3), (5, 5), (7, 7)]
    try:
        return refuses(bench.patterns)
    finally:
        bench.REFS = saved


def case_references_differ():
    refs = [truth(a, b) for a, b in bench.REFS]
    del refs[2]["xdut.plane"]
    return refuses(lambda: bench.predict(refs))


def case_reference_nan():
    refs = [truth(a, b) for a, b in bench.REFS]
    refs[1]["xdut.constant"] = float("nan")
    return refuses(lambda: bench.predict(refs))


def reference_file(text):
    folder, _ = stand_in_folder()
    path = os.path.join(folder, "gain_ref_0.txt")
    with open(path, "w") as f:
        f.write(text)
    return path


def case_reference_empty():
    path = reference_file("a0 = 1.2\nvdd = 1.2\n")
    return refuses(lambda: bench.read_node_voltages(path))


def code_levels(a, b, swap=False):
    bits = bench.bits_of(a, b)
    if swap:
        bits[1], bits[2] = bits[2], bits[1]
    return "".join(f"{bit} = {1.2 * on:.4f}\n" for bit, on in zip(bench.BITS, bits)) + "vdd = 1.2\n"


def case_reference_codes():
    path = reference_file(code_levels(4, 2))
    try:
        bench.check_codes(path, (4, 2))
    except bench.BenchError as problem:
        return False, str(problem)
    return True, "code pins at 4/2 accepted for the pair 4/2"


def case_reference_codes_swapped():
    path = reference_file(code_levels(4, 2, swap=True))
    return refuses(lambda: bench.check_codes(path, (4, 2)))


# ------------------------------------------------------------------------------
# Decks on the stand-in
# ------------------------------------------------------------------------------
def stand_in_gain(a, b):
    return 20 * math.log10(100e-6 * a / (110e-6 * b + 10e-6))


def case_stand_in_gains():
    folder, header = stand_in_folder()
    gains, error, clamped = bench.transistor_gains(folder, header, STAND_IN)
    worst = max(abs(gains[(a, b)] - stand_in_gain(a, b)) for a, b in bench.PAIRS)
    truth_error = max((stand_in_gain(a, b) - 20 * math.log10(a / b) for a, b in bench.PAIRS), key=abs)
    ok = worst <= 1e-3 and abs(error - truth_error) <= 1e-3 and clamped > 0
    return ok, (f"gains within {worst:.2e} dB at 49 pairs, error {error:.4f} dB against "
                f"{truth_error:.4f}, {clamped} nodes clamped")


def case_wrong_clamps():
    """Clamps 0.1 V off every node's voltage change nothing that is measured."""
    folder, header = stand_in_folder()
    bench.run_ngspice(folder, "gain_ref", bench.deck_text("bench/gain_ref.sp", header, STAND_IN))
    refs = [bench.read_node_voltages(os.path.join(folder, f"gain_ref_{k}.txt"))
            for k in range(len(bench.REFS))]
    prediction = {}
    for name, form in bench.predict(refs).items():
        if form[0] == "bit":
            prediction[name] = ("bit", form[1], form[2] + 0.1, form[3] + 0.1)
        else:
            prediction[name] = ("plane", form[1] + 0.1, form[2], form[3])
    clamped = bench.read_gains(bench.run_ngspice(
        folder, "gain", bench.deck_text("bench/gain.sp", header, STAND_IN,
                                        bench.clamp_lines(prediction))), "clamped")
    plain = bench.read_gains(bench.run_ngspice(
        folder, "gain_plain", bench.deck_text("bench/gain.sp", header, STAND_IN)), "plain")
    worst = max(abs(clamped[p] - plain[p]) for p in bench.PAIRS)
    return worst <= 1e-6, f"gains with clamps 0.1 V off within {worst:.1e} dB of those without"


CASES = [case_attribution, case_references_alike, case_references_differ, case_reference_nan,
         case_reference_empty, case_reference_codes, case_reference_codes_swapped,
         case_stand_in_gains, case_wrong_clamps]


def main():
    return run_cases(CASES, "gain_bench_", (bench.BenchError, OSError, ValueError, KeyError))


if __name__ == "__main__":
    sys.exit(main())
