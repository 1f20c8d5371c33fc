#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_layout_builds.py -- layout builds at once in scratch copies
# ------------------------------------------------------------------------------
"""Starts `make layout` in three scratch copies of the project at the same moment and
requires both GDS files from each. The kit's PCell library writes a temp file for
each device module on import and deletes it after loading, so builds that share
a temp folder take each other's files.
The race depends on timing: without private temp folders 2 of 50 builds
failed in 25 rounds of two, so the builds are started in 30 rounds of three.
"""

import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ROUNDS = 30
GDS = [os.path.join("build", "layout", name) for name in ("core.gds", "bias.gds")]


def scratch_copy(parent, name):
    folder = os.path.join(parent, name)
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    return folder


def main():
    for tool in ("make",):
        if shutil.which(tool) is None:
            print(f"layout builds: {tool} is not on PATH")
            return 1
    if not os.environ.get("PYTHON_EXE") or not os.environ.get("PDK_ROOT"):
        print("layout builds: PYTHON_EXE and PDK_ROOT must be set")
        return 1

    failed = 0
    with tempfile.TemporaryDirectory(prefix="layout-builds-") as parent:
        copies = [scratch_copy(parent, name) for name in ("first", "second", "third")]
        for round_number in range(1, ROUNDS + 1):
            runs = []
            for folder in copies:
                for gds in GDS:
                    if os.path.exists(os.path.join(folder, gds)):
                        os.remove(os.path.join(folder, gds))
                log = open(os.path.join(folder, "layout.log"), "w")
                runs.append((folder, log, subprocess.Popen(
                    ["make", "--no-print-directory", "layout"], cwd=folder,
                    stdout=log, stderr=subprocess.STDOUT)))
            for folder, log, proc in runs:
                code = proc.wait()
                log.close()
                name = os.path.basename(folder)
                built = all(os.path.exists(os.path.join(folder, gds)) for gds in GDS)
                if code == 0 and built:
                    print(f"PASS round {round_number} {name}")
                    continue
                failed += 1
                tail = open(os.path.join(folder, "layout.log")).read().strip().splitlines()[-3:]
                print(f"FAIL round {round_number} {name}: exit {code}, GDS {'built' if built else 'missing'}")
                for line in tail:
                    print(f"    {line}")
    passed = len(copies) * ROUNDS - failed
    print(f"layout builds: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
