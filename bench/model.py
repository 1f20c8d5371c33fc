#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py -- model parameters per code, model against transistors
# ------------------------------------------------------------------------------
"""Model bench, run by signoff once per corner in $SIGNOFF_DIR.

The core and bias come from $SIGNOFF_NETLIST at the corner of $SIGNOFF_HEADER.
bench/model_char.sp gives each array's transconductance and the output admittance
code by code, from which bobpga.params is written. The model then runs in Icarus
at the 49 code pairs (bench/model_gain.sv), bench/gain.sp gives the transistor
gain at the same pairs, and the worst difference is printed.
"""

import math
import os
import re
import subprocess
import sys

# cells that signoff supplies; every other include is inlined
CELL_FILES = {"netlist/core.sp", "netlist/gm_array.sp", "netlist/gm_unit.sp",
              "netlist/cmfb.sp", "netlist/bias.sp"}
CODES = range(8)
PAIRS = [(a, b) for a in range(1, 8) for b in range(1, 8)]
CROSS = [(a, 1) for a in CODES] + [(1, b) for b in CODES if b != 1]
LOW_HZ = 100e3
HIGH_HZ = 1.1e6
CLOAD = 1e-12                   # ADC input on each output, as in every bench
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GAIN_LINE = re.compile(rf"^gain_db_a([1-7])_b([1-7]) = ({NUMBER}|nan|-?inf)\s*$", re.I)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def expand(path, out):
    for line in open(path):
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m and m.group(1) in CELL_FILES:
            continue
        if m and not os.path.isabs(m.group(1)):
            expand(m.group(1), out)
            continue
        out.append(line)
    return out


def deck_text(path, header, netlist):
    lines = expand(path, [])
    return "".join(lines[:1] + [f".include {header}\n", f".include {netlist}\n"] + lines[1:])


def run_ngspice(folder, name, text):
    with open(os.path.join(folder, name + ".sp"), "w") as f:
        f.write(text)
    proc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(log)
    if proc.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {proc.returncode}")
    for line in log.splitlines():
        if re.match(r"^\s*Error\b", line) or "simulation(s) aborted" in line:
            raise BenchError(f"{name}: {line.strip()}")
    return log


def spiceinit(folder):
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        f.writelines(f"osdi {osdi}/{name}\n" for name in OSDI)


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------
def read_characterisation(log):
    """Runs by kind and code pair, each (low-frequency, high-frequency) complex."""
    runs = {"h_in": {}, "h_fb": {}, "z_port": {}}
    levels = {}
    for line in log.splitlines():
        words = line.split()
        if words and words[0] in runs:
            if len(words) != 7:
                raise BenchError(f"garbled line: {line.strip()}")
            a, b = int(words[1]), int(words[2])
            low_re, low_im, high_re, high_im = (float(word) for word in words[3:])
            runs[words[0]][(a, b)] = (complex(low_re, low_im), complex(high_re, high_im))
        elif words and words[0] in ("swing", "shutdown"):
            if len(words) != 3:
                raise BenchError(f"garbled line: {line.strip()}")
            levels[words[0]] = (float(words[1]), float(words[2]))
    wanted = {"h_in": [(a, 1) for a in CODES], "h_fb": [(1, b) for b in CODES], "z_port": CROSS}
    for kind, pairs in wanted.items():
        missing = [pair for pair in pairs if pair not in runs[kind]]
        if missing:
            raise BenchError(f"{kind}: no result at {missing}")
    for name in ("swing", "shutdown"):
        if name not in levels:
            raise BenchError(f"no {name} levels")
    for kind in runs.values():
        for low, high in kind.values():
            if not all(math.isfinite(x) for x in (low.real, low.imag, high.real, high.imag)):
                raise BenchError("a characterisation value is not finite")
    return runs, levels


def model_parameters(runs, levels):
    """Per-code parameters of the differential port: conductances in S, capacitances in F.

    With the port current i, vod = i / y, and G1 and G2 inject gm1 vid and gm2 vfb.
    The part of y shared by both arrays is split equally between them at 1/1.
    """
    omega = 2 * math.pi * HIGH_HZ
    admittance = {pair: 1 / runs["z_port"][pair][0] for pair in CROSS}
    capacitance = {pair: (1 / runs["z_port"][pair][1]).imag / omega - CLOAD / 2 for pair in CROSS}
    gm1 = {a: (runs["h_in"][(a, 1)][0] * admittance[(a, 1)]).real for a in CODES}
    gm2 = {b: (runs["h_fb"][(1, b)][0] * admittance[(1, b)]).real for b in CODES}
    shared = (admittance[(1, 1)].real - gm2[1]) / 2
    go1 = {a: admittance[(a, 1)].real - gm2[1] - shared for a in CODES}
    go2 = {b: admittance[(1, b)].real - gm2[b] - shared for b in CODES}
    c1 = {a: capacitance[(a, 1)] - capacitance[(1, 1)] / 2 for a in CODES}
    c2 = {b: capacitance[(1, b)] - capacitance[(1, 1)] / 2 for b in CODES}
    for a in range(1, 8):
        if gm1[a] <= 0 or gm2[a] <= 0:
            raise BenchError(f"code {a}: transconductance not positive")
    return {"gm1": gm1, "gm2": gm2, "go1": go1, "go2": go2, "c1": c1, "c2": c2,
            "vout_high": levels["swing"][0], "vout_low": levels["swing"][1],
            "vout_pd": sum(levels["shutdown"]) / 2}


def write_parameters(path, params, corner):
    lines = ["# bobpga model parameters, generated by bench/model.py from the core and bias\n",
             f"# at corner {corner}; differential port, conductances in S, capacitances in F\n",
             f"corner {corner}\n"]
    for key in ("gm1", "gm2", "go1", "go2", "c1", "c2"):
        lines += [f"{key:<4} {code} {params[key][code]:.6e}\n" for code in CODES]
    for key in ("vout_high", "vout_low", "vout_pd"):
        lines.append(f"{key} {params[key]:.6f}\n")
    with open(path, "w") as f:
        f.writelines(lines)


def conductance_ratio_pct(params):
    """Largest output conductance of both arrays in size with the code-1 G2 load, at
    every G1 code, against that load's gm. The cross-coupled pairs can leave it
    negative."""
    load = params["gm2"][1]
    return max(abs(params["go1"][a] + params["go2"][1]) for a in range(1, 8)) / load * 100


# ------------------------------------------------------------------------------
# Comparison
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


def worst_difference(model, transistor):
    """Model minus transistor gain at the pair where it is largest in size, and that pair."""
    pair = max(PAIRS, key=lambda p: abs(model[p] - transistor[p]))
    return model[pair] - transistor[pair], pair


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def run_model(folder, params_path):
    binary = os.path.join(folder, "model_gain.vvp")
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", binary, "model/bobpga.sv",
                                  "bench/model_gain.sv"], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog: {compile_run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", binary, f"+bobpga_params={params_path}"],
                         capture_output=True, text=True)
    with open(os.path.join(folder, "model_gain.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited {run.returncode}")
    return run.stdout


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    spiceinit(folder)

    log = run_ngspice(folder, "model_char", deck_text("bench/model_char.sp", header, netlist))
    params = model_parameters(*read_characterisation(log))
    params_path = os.path.join(folder, "bobpga.params")
    write_parameters(params_path, params, corner)

    model = read_gains(run_model(folder, params_path), "model")
    transistor = read_gains(run_ngspice(folder, "gain", deck_text("bench/gain.sp", header, netlist)),
                            "transistors")
    error, (a, b) = worst_difference(model, transistor)

    print(f"gm_unit_us = {params['gm2'][1] * 1e6:.4g}")
    print(f"conductance_pct = {conductance_ratio_pct(params):.4g}")
    print(f"swing_high_v = {params['vout_high']:.4g}")
    print(f"swing_low_v = {params['vout_low']:.4g}")
    print(f"worst_pair = {a}{b}")
    print(f"gain_error_db = {error:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError, ZeroDivisionError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        sys.exit(1)
