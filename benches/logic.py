#!/usr/bin/env python3
"""Logic bench: trim_ctrl against the real-number model in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "frovane_logic_tb"
SOURCES = ["tests/logic/frovane_logic_tb.sv", "rtl/trim_ctrl.sv", "model/frovane_model.sv"]
PARAMETERS = "model/tt"
FIGURES = ("failures", "reset_x")

# The bench stops itself at its own cycle limit. The time-out only catches
# a hang, and the bench needs a few seconds.
TIMEOUT_S = 600


class LogicError(Exception):
    pass


def read_figures(text):
    """Return the result lines of a bench log as {name: count}."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        for name in FIGURES:
            if not line.startswith(name):
                continue
            match = re.fullmatch(rf"{name} = (\d+)", line)
            if not match:
                raise LogicError(f"garbled result line '{line}'")
            if name in found:
                raise LogicError(f"{name} printed twice")
            found[name] = int(match.group(1))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise LogicError(f"no result line for {' and '.join(missing)}")
    return found


def passed(figures):
    return all(value == 0 for value in figures.values())


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} timed out after {TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise LogicError(f"{command[0]} exited with status {result.returncode}")
    return result.stdout + result.stderr


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR, else build/logic/frovane_logic)")
    parser.add_argument("--check", action="store_true", help="exit non-zero unless every figure is 0")
    arguments = parser.parse_args()
    out = arguments.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/frovane_logic"))
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    vvp_file = out / f"{TOP}.vvp"

    try:
        run(["iverilog", "-g2012", "-Wall", "-I", PARAMETERS, "-s", TOP, "-o", str(vvp_file)] + SOURCES,
            out / "iverilog.log")
        text = run(["vvp", "-n", str(vvp_file)], out / f"{TOP}.log")
        sys.stdout.write(text)
        figures = read_figures(text)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)

    if arguments.check:
        if not passed(figures):
            print(f"{TOP}: FAILED", file=sys.stderr)
            sys.exit(1)
        print(f"{TOP}: passed")


if __name__ == "__main__":
    main()
