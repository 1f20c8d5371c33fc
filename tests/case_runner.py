# ------------------------------------------------------------------------------
# case_runner.py -- runs a list of case functions and prints each verdict
# ------------------------------------------------------------------------------
"""Shared by the Python test files. Each case returns (passed, message). Cases listed
in tests/misses are run and printed and do not fail the run; any other failing
case, or one that raises one of the given errors, fails it."""

import importlib.util
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MISSES = os.path.join(ROOT, "tests", "misses")


def read_misses():
    if not os.path.exists(MISSES):
        return set()
    return {l.split()[0] for l in open(MISSES) if l.strip() and not l.startswith("#")}


def report(results):
    """Prints each (name, passed, message) and the totals; 1 if any unlisted case failed."""
    misses = read_misses()
    passed = failed = listed = 0
    for name, ok, message in results:
        if ok:
            passed += 1
            note = " (listed as a miss, now passes)" if name in misses else ""
            print(f"pass  {name}: {message}{note}")
        elif name in misses:
            listed += 1
            print(f"miss  {name}: {message} (listed in tests/misses)")
        else:
            failed += 1
            print(f"FAIL  {name}: {message}")
    print(f"{passed} passed, {failed + listed} failed ({listed} of them listed misses)")
    return 1 if failed else 0


def run_cases(cases, prefix, errors):
    os.chdir(ROOT)
    os.makedirs(os.path.join(ROOT, "build", "tests"), exist_ok=True)

    def results():
        for case in cases:
            try:
                ok, message = case()
            except errors as problem:
                ok, message = False, f"case could not run: {problem}"
            yield case.__name__.replace("case_", prefix), ok, message
    return report(results())


def load_bench(name):
    """bench/NAME.py as a module, with bench/ on the path for its own imports."""
    sys.path.insert(0, os.path.join(ROOT, "bench"))
    spec = importlib.util.spec_from_file_location(name + "_bench", os.path.join(ROOT, "bench", name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def stand_in_folder():
    """A scratch run folder with a corner header for the stand-ins, at tt and 1.2 V."""
    from spicerun import spiceinit
    folder = tempfile.mkdtemp(dir=os.path.join(ROOT, "build", "tests"))
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as f:
        f.write("* stand-in corner\n.param vdd=1.2\n.temp 27\n")
    spiceinit(folder)
    return folder, header
