# ------------------------------------------------------------------------------
# spicerun.py -- decks and ngspice runs of the command benches
# ------------------------------------------------------------------------------
"""Shared by bench/gain.py and bench/model.py, which signoff runs in $SIGNOFF_DIR
with the core and bias of $SIGNOFF_NETLIST at the corner of $SIGNOFF_HEADER."""

import os
import re
import subprocess

# cells that signoff supplies; every other include is inlined
CELL_FILES = {"netlist/core.sp", "netlist/gm_array.sp", "netlist/gm_unit.sp",
              "netlist/cmfb.sp", "netlist/bias.sp"}
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class BenchError(Exception):
    pass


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


def deck_text(path, header, netlist, extra=()):
    """The deck with its includes inlined, the corner and cells included after its
    title, and extra lines in place of its '* start-up clamps' comment."""
    lines = expand(path, [])
    if extra:
        at = [i for i, line in enumerate(lines) if line.startswith("* start-up clamps")]
        if len(at) != 1:
            raise BenchError(f"{path}: no single place for the start-up clamps")
        lines[at[0] + 1:at[0] + 1] = list(extra)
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
