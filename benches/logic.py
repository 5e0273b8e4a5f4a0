#!/usr/bin/env python3
"""clockgen logic bench and reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "clockgen.sv")

# figure, testbench top and its source
BENCHES = (
    ("failures", "clockgen_tb", os.path.join(ROOT, "benches", "clockgen_tb.sv")),
    ("unknown_outputs", "clockgen_reset_tb", os.path.join(ROOT, "benches", "clockgen_reset_tb.sv")),
)


class LogicError(Exception):
    pass


def progress(text):
    print(text, flush=True)


def summary(text, name):
    """The count that a testbench prints as 'name = N' on a line of its own, exactly once."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not lines:
        raise LogicError(f"no '{name} = N' line in the simulation output")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} lines start with '{name}', expected one")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"unreadable summary line: {lines[0]!r}")
    return int(match.group(1))


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def simulate(name, top, source, rtl, folder):
    """Compile one testbench with the RTL, run it and return its printed count."""
    image = os.path.join(folder, f"{top}.vvp")
    if os.path.exists(image):
        os.remove(image)

    # compile
    progress(f"logic: compiling {os.path.relpath(source, ROOT)} with {os.path.relpath(rtl, ROOT)}")
    command = [tool("iverilog"), "-g2012", "-Wall", "-o", image, "-s", top, rtl, source]
    result = subprocess.run(command, capture_output=True, text=True)
    for line in (result.stdout + result.stderr).splitlines():
        progress(f"iverilog: {line}")
    if result.returncode != 0 or not os.path.isfile(image):
        raise LogicError(f"iverilog failed on {top} with exit code {result.returncode}")

    # run, passing on every line but the summary
    progress(f"logic: running {top}")
    output = []
    with subprocess.Popen([tool("vvp"), "-n", image], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, cwd=folder) as process:
        for line in process.stdout:
            output.append(line)
            if not re.match(rf"\s*{re.escape(name)}\b", line):
                progress(line.rstrip())
    if process.returncode != 0:
        raise LogicError(f"vvp stopped {top} with exit code {process.returncode}")
    return summary("".join(output), name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=RTL)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    args = parser.parse_args(argv)

    figures = {}
    try:
        if not os.path.isfile(args.rtl):
            raise LogicError(f"no RTL at {args.rtl}")
        folder = os.path.abspath(args.folder)
        os.makedirs(folder, exist_ok=True)
        for name, top, source in BENCHES:
            figures[name] = simulate(name, top, os.path.abspath(source), os.path.abspath(args.rtl), folder)
            progress(f"logic: {top} reports {figures[name]} {name.replace('_', ' ')}")
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, _, _ in BENCHES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
