#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gain.py -- gain of all 49 code pairs, with start-up clamps from four references
# ------------------------------------------------------------------------------
"""Gain bench, run by signoff once per corner and sample in $SIGNOFF_DIR.

bench/gain.sp gives the gain of each code pair from two operating points. From zero,
each operating point of the drawn core takes about 560 Newton iterations of gmin
stepping (design notes, section 2.11). Here bench/gain_ref.sp first finds four
reference operating points. Across them, a node inside a unit follows the one code
bit that switches its unit, and a node outside the units moves a little with the
number of units on. Each node is given the bit whose on and off pattern over the
references fits its voltages best, or else a plane in the two codes where that fits
better. gain.sp then holds every node at that prediction through a clamp of 1 S at
the first point of each pair's sweep, and releases it before the two points that it
measures, where the clamps carry no current. The gains are those of gain.sp without
the clamps; the clamps only shorten the way to them.
"""

import math
import os
import re
import sys

from spicerun import BenchError, deck_text, run_ngspice, spiceinit

# reference code pairs, as in bench/gain_ref.sp, whose code pins check_codes reads back
REFS = [(1, 1), (2, 3), (4, 2), (7, 7)]
BITS = ["a0", "a1", "a2", "b0", "b1", "b2"]
PAIRS = [(a, b) for a in range(1, 8) for b in range(1, 8)]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^([A-Za-z_][\w.]*) = ({NUMBER})\s*$")
GAIN_LINE = re.compile(rf"^gain_db_a([1-7])_b([1-7]) = ({NUMBER}|nan|-?inf)\s*$", re.I)
ERROR_LINE = re.compile(rf"^gain_error_db = ({NUMBER})\s*$")
# ports of the amplifier at the top of the bench; every other clamped node is inside it
PORTS = {"outp", "outn", "inp", "inn"}


def bits_of(a, b):
    return [(a >> 0) & 1, (a >> 1) & 1, (a >> 2) & 1, (b >> 0) & 1, (b >> 1) & 1, (b >> 2) & 1]


def patterns():
    """On and off pattern of each bit over the references. Each must be neither
    constant nor equal or opposite to another's, or a node could not be told which
    bit it follows."""
    pats = [tuple(bits_of(a, b)[j] for a, b in REFS) for j in range(len(BITS))]
    seen = set()
    for bit, pat in zip(BITS, pats):
        norm = pat if pat[0] == 0 else tuple(1 - x for x in pat)
        if len(set(pat)) == 1 or norm in seen:
            raise BenchError(f"bit {bit} cannot be told apart over the references {REFS}")
        seen.add(norm)
    return pats


# ------------------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------------------
def read_node_voltages(path):
    """Node voltages of one reference: the amplifier's ports and the nodes inside it."""
    voltages = {}
    for line in open(path):
        m = VALUE_LINE.match(line.strip())
        if m and (m.group(1).startswith("xdut.") or m.group(1) in PORTS):
            voltages[m.group(1)] = float(m.group(2))
    if not any(name.startswith("xdut.") for name in voltages) or not PORTS <= set(voltages):
        raise BenchError(f"{os.path.basename(path)}: no node voltages of the amplifier")
    return voltages


def check_codes(path, pair):
    """The code pins of one reference must be at the levels of its pair in REFS, as
    the pairs are typed in bench/gain_ref.sp as well."""
    levels = {}
    for line in open(path):
        m = VALUE_LINE.match(line.strip())
        if m and m.group(1) in BITS + ["vdd"]:
            levels[m.group(1)] = float(m.group(2))
    if set(levels) != set(BITS + ["vdd"]):
        raise BenchError(f"{os.path.basename(path)}: code pins or supply missing")
    for bit, on in zip(BITS, bits_of(*pair)):
        if abs(levels[bit] - on * levels["vdd"]) > 0.01:
            raise BenchError(f"{os.path.basename(path)}: {bit} at {levels[bit]:.3f} V, "
                             f"not the code pair {pair[0]}/{pair[1]}")


def solve3(m, v):
    """m x = v for a 3 by 3 system, by Cramer's rule."""
    def det(a):
        return (a[0][0] * (a[1][1] * a[2][2] - a[1][2] * a[2][1])
                - a[0][1] * (a[1][0] * a[2][2] - a[1][2] * a[2][0])
                + a[0][2] * (a[1][0] * a[2][1] - a[1][1] * a[2][0]))
    d = det(m)
    if abs(d) < 1e-12:
        raise BenchError("the references do not span the two codes")
    out = []
    for col in range(3):
        mc = [[v[r] if c == col else m[r][c] for c in range(3)] for r in range(3)]
        out.append(det(mc) / d)
    return out


def predict(refs):
    """For each node, ("bit", index, on, off) or ("plane", c0, ca, cb)."""
    pats = patterns()
    rows = [[1.0, a, b] for a, b in REFS]
    normal = [[sum(r[i] * r[j] for r in rows) for j in range(3)] for i in range(3)]
    names = set(refs[0])
    for other in refs[1:]:
        if set(other) != names:
            raise BenchError("the references hold different nodes")
    out = {}
    for name in sorted(names):
        v = [ref[name] for ref in refs]
        if not all(math.isfinite(x) for x in v):
            raise BenchError(f"{name}: a reference voltage is not finite")
        best = None
        for j, pat in enumerate(pats):
            on = [x for x, p in zip(v, pat) if p]
            off = [x for x, p in zip(v, pat) if not p]
            v_on, v_off = sum(on) / len(on), sum(off) / len(off)
            resid = sum((x - v_on) ** 2 for x in on) + sum((x - v_off) ** 2 for x in off)
            if best is None or resid < best[0]:
                best = (resid, ("bit", j, v_on, v_off))
        coef = solve3(normal, [sum(r[i] * x for r, x in zip(rows, v)) for i in range(3)])
        resid = sum((coef[0] + coef[1] * a + coef[2] * b - x) ** 2 for (a, b), x in zip(REFS, v))
        # a plane has one more degree of freedom than two levels, so it must fit much better
        if 4 * resid + 1e-10 < best[0]:
            best = (resid, ("plane", *coef))
        out[name] = best[1]
    return out


def clamp_lines(prediction):
    lines = ["* written by bench/gain.py from the references of bench/gain_ref.sp\n"]
    for i, (name, form) in enumerate(sorted(prediction.items())):
        if not re.fullmatch(r"[A-Za-z_][\w.]*", name):
            continue
        if form[0] == "bit":
            _, j, v_on, v_off = form
            target = f"{v_off:.9g} + ({v_on - v_off:.9g}) * v(p{BITS[j]}) / {{vdd}}"
        else:
            _, c0, ca, cb = form
            target = f"{c0:.9g} + ({ca:.9g}) * v(ca) + ({cb:.9g}) * v(cb)"
        lines.append(f"bcl{i} {name} 0 i = (1 - v(rel)) * (v({name}) - ({target}))\n")
    return lines


# ------------------------------------------------------------------------------
# Gains
# ------------------------------------------------------------------------------
def read_gains(text, source):
    gains = {}
    for line in text.splitlines():
        m = GAIN_LINE.match(line.strip())
        if m:
            value = float(m.group(3))
            if not math.isfinite(value):
                raise BenchError(f"{source}: gain at {m.group(1)}/{m.group(2)} is {m.group(3)}")
            gains[(int(m.group(1)), int(m.group(2)))] = value
    missing = [pair for pair in PAIRS if pair not in gains]
    if missing:
        raise BenchError(f"{source}: no gain at {len(missing)} pairs, first {missing[0]}")
    return gains


def read_error(text):
    found = [ERROR_LINE.match(line.strip()) for line in text.splitlines()]
    found = [m for m in found if m]
    if len(found) != 1:
        raise BenchError(f"gain_error_db printed {len(found)} times")
    return float(found[0].group(1))


def transistor_gains(folder, header, netlist):
    """Gains at the 49 pairs, their worst error and the number of clamped nodes."""
    run_ngspice(folder, "gain_ref", deck_text("bench/gain_ref.sp", header, netlist))
    paths = [os.path.join(folder, f"gain_ref_{k}.txt") for k in range(len(REFS))]
    for path, pair in zip(paths, REFS):
        check_codes(path, pair)
    refs = [read_node_voltages(path) for path in paths]
    clamps = clamp_lines(predict(refs))
    log = run_ngspice(folder, "gain", deck_text("bench/gain.sp", header, netlist, clamps))
    return read_gains(log, "gain.sp"), read_error(log), len(clamps) - 1


def main():
    folder = os.environ["SIGNOFF_DIR"]
    spiceinit(folder)
    gains, error, clamped = transistor_gains(folder, os.environ["SIGNOFF_HEADER"],
                                             os.environ["SIGNOFF_NETLIST"])
    print(f"start-up clamps on {clamped} nodes")
    for (a, b), value in sorted(gains.items()):
        print(f"gain_db_a{a}_b{b} = {value:.9g}")
    print(f"gain_error_db = {error:.9g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as problem:
        print(f"gain bench: {problem}", file=sys.stderr)
        sys.exit(1)
