# ------------------------------------------------------------------
# command.py   shared plumbing of the post commands
# ------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


def run(main):
    program = "measure." + Path(sys.argv[0]).stem
    try:
        main()
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)


# ------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasureError(f"environment variable {name} is not set")
    return value


def run_file(name):
    return Path(environment("SIGNOFF_DIR")) / name


def supply():
    text = environment("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not vdd > 0:
        raise MeasureError(f"SIGNOFF_VDD must be positive, got {text!r}")
    return vdd


def gain_code():
    text = environment("SIGNOFF_GCODE")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_GCODE is not a number: {text!r}") from None
    if value not in (0, 1, 2, 3):
        raise MeasureError(f"SIGNOFF_GCODE must be 0, 1, 2 or 3, got {text!r}")
    return int(value)


def tone_frequency(highest):
    text = environment("SIGNOFF_FTONE")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_FTONE is not a number: {text!r}") from None
    if not 0 < value < highest:
        raise MeasureError(f"SIGNOFF_FTONE must lie between 0 and {highest:g} Hz, got {text!r}")
    return value


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def report(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number ({value})")
    print(f"{name} = {value:.6g}")
