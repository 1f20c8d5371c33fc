#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_rc_record.py -- rc record and configuration copy on stand-ins
# ------------------------------------------------------------------------------
"""Cases for tools/rc_record.py on stand-in run folders of c and rc, with known
changes, and for tools/rc_config.py on made-up and on the project's own
configurations. Cases listed in tests/misses are run and printed and do not fail
the run."""

import copy
import os
import sys
import tempfile
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

sys.path.insert(0, os.path.join(ROOT, "tests"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from case_runner import run_cases  # noqa: E402
import rc_config  # noqa: E402
import rc_record  # noqa: E402

BENCHES = ["gain", "bandwidth"]
CORNERS = ["tt", "fast"]
COMMANDS = {"gain"}


# ------------------------------------------------------------------------------
# Stand-in runs
# ------------------------------------------------------------------------------
def known_runs():
    """Runs by name, each with exit status, rows, printed figures and wire resistors.
    Gain error moves +0.03 dB at tt and -0.02 dB at fast, bandwidth -3.99 % and -4 %."""
    runs = {}
    values = {
        ("gain", "tt"): (0.10, 0.13), ("gain", "fast"): (0.06, 0.04),
        ("bandwidth", "tt"): (27.6, 26.5), ("bandwidth", "fast"): (25.0, 24.0),
    }
    for (bench, corner), pair in values.items():
        for variant, value in zip(rc_record.VARIANTS, pair):
            if bench == "gain":
                figures = [("gain_db_a1_b1", -0.02 + value / 10), ("gain_error_db", value)]
            else:
                figures = [("g0_db", 17.05), ("f3db_mhz", value), ("g0_db", 17.0497)]
            runs[f"{variant}-{bench}-{corner}"] = {
                "exit": 0, "rows": {bench: ("met on the schematic", value)},
                "figures": figures, "wires": 7033 if variant == "rc" else 0}
    return runs


def write_runs(runs):
    folder = tempfile.mkdtemp(dir=os.path.join(ROOT, "build", "tests"))
    for name, run in runs.items():
        variant, bench, corner = name.split("-")
        if run.get("exit") is not None:
            with open(os.path.join(folder, name + ".exit"), "w") as f:
                f.write(f"{run['exit']}\n")
        with open(os.path.join(folder, name + ".log"), "w") as f:
            f.write(f"{bench} {corner}: (summary)\n")
            for row, (status, value) in run["rows"].items():
                f.write(f"row {row}, {status}: {value:g} (limits) at {corner}\n")
            f.write("Not a sign-off.\n")
        spec = os.path.join(folder, name, "spec")
        os.makedirs(os.path.join(spec, bench, corner))
        with open(os.path.join(spec, "values.csv"), "w") as f:
            f.write("row,where,value,unit,netlist\n")
            for row, (_, value) in run["rows"].items():
                if run.get("csv", True):
                    f.write(f"{row},{corner},{value!r},dB,schematic\n")
        log = "command.log" if bench in COMMANDS else "run.log"
        with open(os.path.join(spec, bench, corner, log), "w") as f:
            f.write("Circuit: * stand-in\nNo. of Data Rows : 201\n")
            for figure, value in run["figures"]:
                f.write(f"{figure} = {value!r}\n" if isinstance(value, float) else f"{figure} = {value}\n")
        os.makedirs(os.path.join(folder, name, "netlists"))
        with open(os.path.join(folder, name, "netlists", "core.spice"), "w") as f:
            f.write("* core, extracted by Magic\n.subckt core a b\n")
            f.write("".join(f"Rw{n} a b 1.5\n" for n in range(run["wires"])))
            f.write("Cw0 a b 1e-15\n.ends core\n")
    return folder


def record(runs):
    return rc_record.compare(write_runs(runs), BENCHES, CORNERS)


def judged(verdicts, words):
    found = [verdict for verdict in verdicts if verdict[0].startswith(words)]
    if len(found) != 1:
        raise ValueError(f"no single judgement '{words}'")
    return found[0]


def refused(runs, words):
    """Passes when the record fails and says words somewhere."""
    text, passed, _, _ = record(runs)
    if passed:
        return False, "the record passed"
    if words not in text:
        return False, f"the record failed without '{words}'"
    return True, f"failed with '{words}'"


def set_row(runs, name, value):
    status = runs[name]["rows"]
    row = next(iter(status))
    status[row] = (status[row][0], value)
    runs[name]["figures"] = [(figure, value if figure in ("gain_error_db", "f3db_mhz") else old)
                             for figure, old in runs[name]["figures"]]


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def case_known():
    text, passed, verdicts, problems = record(known_runs())
    gain, bandwidth = judged(verdicts, "gain error"), judged(verdicts, "bandwidth")
    wrong = []
    if not passed or problems:
        wrong.append(f"failed: {problems[:2]}")
    if abs(gain[2] - 0.03) > 1e-9 or gain[3] != "gain at tt":
        wrong.append(f"gain worst {gain[2]} at {gain[3]}, not +0.03 at tt")
    if abs(bandwidth[2] + 4.0) > 1e-9 or bandwidth[3] != "bandwidth at fast":
        wrong.append(f"bandwidth worst {bandwidth[2]} at {bandwidth[3]}, not -4 % at fast")
    if "g0_db (2)" not in text or "f3db_mhz" not in text:
        wrong.append("a printed figure is missing from the table")
    return not wrong, "; ".join(wrong) or f"gain {gain[2]:+.4g} dB at tt, bandwidth {bandwidth[2]:+.4g} % at fast"


def case_missing_figure():
    runs = known_runs()
    runs["rc-gain-fast"]["figures"] = runs["rc-gain-fast"]["figures"][1:]
    return refused(runs, "figure gain_db_a1_b1 is missing in the rc run")


def case_unpaired_figure():
    runs = known_runs()
    runs["rc-gain-fast"]["figures"] = runs["rc-gain-fast"]["figures"] + [("t_out", 1e-6), ("t_out", 2e-6)]
    runs["c-gain-fast"]["figures"] = runs["c-gain-fast"]["figures"] + [("t_out", 1e-6)]
    text, passed, _, problems = record(runs)
    listed = "gain at fast: t_out, 1 values in c and 2 in rc" in text
    return passed and listed, f"passed {passed}, listed {listed}, problems {problems[:1]}"


def case_missing_row_value():
    runs = known_runs()
    runs["rc-bandwidth-tt"]["csv"] = False
    return refused(runs, "row bandwidth (met on the schematic) has no value")


def case_missing_row():
    runs = known_runs()
    runs["c-gain-tt"]["rows"] = {"gain": runs["c-gain-tt"]["rows"]["gain"], "function": ("met", 0.1)}
    return refused(runs, "row function is missing in the rc run")


def case_missing_exit():
    runs = known_runs()
    runs["rc-bandwidth-fast"]["exit"] = None
    return refused(runs, "no exit status")


def case_failed_run():
    runs = known_runs()
    runs["c-gain-fast"]["exit"] = 1
    return refused(runs, "signoff sim exited 1")


def case_missed_row():
    runs = known_runs()
    runs["rc-gain-tt"]["rows"]["gain"] = ("missed on the schematic", 0.13)
    return refused(runs, "gain at tt (missed on the schematic)")


def case_garbled_line():
    runs = known_runs()
    runs["rc-bandwidth-fast"]["figures"][1] = ("f3db_mhz", "2o.5")
    return refused(runs, "cannot be read: f3db_mhz = 2o.5")


def case_no_wire_resistors():
    runs = known_runs()
    runs["rc-gain-tt"]["wires"] = 0
    return refused(runs, "core.spice holds no wire resistor")


def case_wire_resistors_in_c():
    runs = known_runs()
    runs["c-bandwidth-fast"]["wires"] = 3
    return refused(runs, "core.spice holds 3 wire resistors")


def bandwidth_steps(tt, fast):
    runs = known_runs()
    set_row(runs, "rc-bandwidth-tt", 27.6 * (1 + tt / 100))
    set_row(runs, "rc-bandwidth-fast", 25.0 * (1 + fast / 100))
    _, passed, verdicts, _ = record(runs)
    return passed, judged(verdicts, "bandwidth")


def gain_steps(tt, fast):
    runs = known_runs()
    set_row(runs, "rc-gain-tt", 0.10 + tt)
    set_row(runs, "rc-gain-fast", 0.06 + fast)
    _, passed, verdicts, _ = record(runs)
    return passed, judged(verdicts, "gain error")


def steps_case(steps, tt, fast, fails, worst, where):
    passed, verdict = steps(tt, fast)
    ok = passed != fails and verdict[1] != fails and abs(verdict[2] - worst) <= 1e-9 and verdict[3] == where
    return ok, f"record {'passed' if passed else 'failed'}: {verdict[0]}"


def case_bandwidth_5_1_tt():
    return steps_case(bandwidth_steps, -5.1, -4.9, True, -5.1, "bandwidth at tt")


def case_bandwidth_5_1_fast():
    return steps_case(bandwidth_steps, -4.9, -5.1, True, -5.1, "bandwidth at fast")


def case_bandwidth_5_1_up():
    return steps_case(bandwidth_steps, -4.9, 5.1, True, 5.1, "bandwidth at fast")


def case_bandwidth_4_9_tt():
    return steps_case(bandwidth_steps, -4.9, -1.0, False, -4.9, "bandwidth at tt")


def case_bandwidth_4_9_fast():
    return steps_case(bandwidth_steps, -1.0, 4.9, False, 4.9, "bandwidth at fast")


def case_gain_0_051_tt():
    return steps_case(gain_steps, 0.051, -0.049, True, 0.051, "gain at tt")


def case_gain_0_051_fast():
    return steps_case(gain_steps, 0.049, -0.051, True, -0.051, "gain at fast")


def case_gain_0_049_tt():
    return steps_case(gain_steps, -0.049, 0.01, False, -0.049, "gain at tt")


def case_gain_0_049_fast():
    return steps_case(gain_steps, 0.01, 0.049, False, 0.049, "gain at fast")


# ------------------------------------------------------------------------------
# Configuration copy
# ------------------------------------------------------------------------------
MADE_UP = """\
include = "signoff/x.limits.toml"

[[cell]]
name       = "core"
layout     = "build/layout/core.gds"
parasitics = "c"

[[cell]]
name      = "bias"
schematic = ["netlist/bias.sp"]

# drawn, with the default parasitics
[[cell]]
name   = "pad"
layout = "build/layout/pad.gds"
[spice]
options = "parasitics"
"""


def case_config_made_up():
    text = rc_config.convert(MADE_UP)
    cells = tomllib.loads(text)["cell"]
    want = [("core", "rc"), ("bias", None), ("pad", "rc")]
    got = [(cell["name"], cell.get("parasitics")) for cell in cells]
    changed = [line for line in text.splitlines() if line not in MADE_UP.splitlines()]
    ok = (got == want and changed == ['patience = 3', 'parasitics = "rc"', 'parasitics = "rc"']
          and len(text.splitlines()) == len(MADE_UP.splitlines()) + 2)
    return ok, f"cells {got}, new lines {changed}"


def case_config_nothing_drawn():
    try:
        rc_config.convert(MADE_UP.replace("layout", "lef"))
    except rc_config.ConfigError as error:
        return True, str(error)
    return False, "a configuration with no drawn cell was copied"


def case_config_patience_set():
    try:
        rc_config.convert("patience = 2\n" + MADE_UP)
    except rc_config.ConfigError as error:
        return True, str(error)
    return False, "a configuration that sets patience was copied"


def case_config_project():
    wrong = []
    for path in ("signoff/bobpga.toml", "crossings/bobpga.toml"):
        source = open(os.path.join(ROOT, path)).read()
        text = rc_config.convert(source)
        before, after = tomllib.loads(source), tomllib.loads(text)
        drawn = [cell["name"] for cell in after["cell"] if cell.get("parasitics") == "rc"]
        restored = copy.deepcopy(after)
        patience = restored.pop("patience", None)
        for cell, old in zip(restored["cell"], before["cell"]):
            if "parasitics" in old:
                cell["parasitics"] = old["parasitics"]
            else:
                cell.pop("parasitics", None)
        if drawn != ["core", "bias"] or patience != 3 or restored != before:
            wrong.append(f"{path}: rc on {drawn}")
    return not wrong, "; ".join(wrong) or "the core and the bias get rc in both configurations"


CASES = [case_known, case_missing_figure, case_unpaired_figure, case_missing_row_value, case_missing_row, case_missing_exit,
         case_failed_run, case_missed_row, case_garbled_line, case_no_wire_resistors, case_wire_resistors_in_c,
         case_bandwidth_5_1_tt, case_bandwidth_5_1_fast, case_bandwidth_5_1_up, case_bandwidth_4_9_tt,
         case_bandwidth_4_9_fast, case_gain_0_051_tt, case_gain_0_051_fast, case_gain_0_049_tt,
         case_gain_0_049_fast, case_config_made_up, case_config_nothing_drawn, case_config_patience_set,
         case_config_project]


def main():
    return run_cases(CASES, "rc_record_", (OSError, ValueError, KeyError, rc_config.ConfigError))


if __name__ == "__main__":
    sys.exit(main())
