#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rc_config.py -- configuration copy with drawn cells extracted as rc
# ------------------------------------------------------------------------------
"""Writes a copy of a signoff configuration in which every [[cell]] that has a
layout key gets parasitics = "rc", and the time-outs are PATIENCE times longer, as
wire resistance makes the function bench several times slower than signoff's
30 minutes. Every other line is kept as it is. Paths in a
configuration are taken from the project's root, so the copy may sit anywhere.

    python3 tools/rc_config.py SOURCE COPY
"""

import copy
import re
import sys
import tomllib

HEADER = re.compile(r"^\s*\[\[?\s*([\w.\"-]+)\s*\]\]?\s*(#.*)?$")
KEY = re.compile(r"^(\s*)([A-Za-z_][\w-]*)(\s*=\s*)")


PATIENCE = 3


class ConfigError(Exception):
    pass


def tables(lines):
    """(name, first line, end line) of every table, with the lines ahead of the first as ''."""
    found, name, start = [], "", 0
    for number, line in enumerate(lines):
        match = HEADER.match(line)
        if match:
            found.append((name, start, number))
            name, start = line.strip(), number
    found.append((name, start, len(lines)))
    return found


def with_rc(text):
    lines = text.splitlines(keepends=True)
    if lines and not lines[-1].endswith("\n"):
        lines[-1] += "\n"
    out = []
    for name, start, end in tables(lines):
        block = lines[start:end]
        if name == "":
            block.append(f"patience = {PATIENCE}\n")
        if re.sub(r"\s", "", name) != "[[cell]]":
            out += block
            continue
        keys = {}
        for offset, line in enumerate(block):
            match = KEY.match(line)
            if match:
                keys[match.group(2)] = offset
        if "layout" not in keys:
            out += block
            continue
        if "parasitics" in keys:
            offset = keys["parasitics"]
            match = KEY.match(block[offset])
            block[offset] = match.group(1) + "parasitics" + match.group(3) + '"rc"\n'
        else:
            offset = keys["layout"]
            match = KEY.match(block[offset])
            block.insert(offset + 1, match.group(1) + "parasitics" + match.group(3) + '"rc"\n')
        out += block
    return "".join(out)


def expected(settings):
    wanted = copy.deepcopy(settings)
    wanted["patience"] = PATIENCE
    for cell in wanted.get("cell", []):
        if "layout" in cell:
            cell["parasitics"] = "rc"
    return wanted


def convert(text):
    """The copy's text. Raises ConfigError unless it reads back as the source with rc
    on every drawn cell, and at least one cell is drawn."""
    try:
        source = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"the source is not TOML: {error}")
    if "patience" in source:
        raise ConfigError("the source sets patience already")
    if not any("layout" in cell for cell in source.get("cell", [])):
        raise ConfigError("no [[cell]] has a layout key, so nothing would be extracted with resistance")
    result = with_rc(text)
    try:
        written = tomllib.loads(result)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"the copy is not TOML: {error}")
    if written != expected(source):
        raise ConfigError("the copy differs from the source in more than the parasitics of its drawn "
                          "cells and the patience")
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: rc_config.py SOURCE COPY")
        return 2
    source, target = argv
    try:
        result = convert(open(source).read())
    except (ConfigError, OSError) as error:
        print(f"rc_config: {source}: {error}")
        return 1
    with open(target, "w") as f:
        f.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
