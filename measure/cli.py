# Command-line plumbing

import argparse
import math
import re
import sys
import traceback

from wrdata import WrdataError


class MeasureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Raise instead of exiting with status 2, so a usage error is reported like any other
    def error(self, message):
        raise MeasureError(message)


def progress(tool, message):
    print(f"{tool}: {message}", file=sys.stderr, flush=True)


def figure_name(text):
    return re.sub(r"\W+", "_", text).strip("_").lower()


def number_list(text):
    try:
        return [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of numbers") from None


def name_list(text):
    names = [item.strip() for item in text.split(",") if item.strip()]
    if not names:
        raise argparse.ArgumentTypeError("empty list of names")
    return names


def read_lines(path):
    try:
        with open(path, encoding="ascii") as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot be read ({exc})") from None


def fail(message):
    print(f"error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def run(main):
    try:
        figures = main(sys.argv[1:])
    except (MeasureError, WrdataError) as exc:
        fail(str(exc))
    except Exception as exc:
        traceback.print_exc(file=sys.stderr)
        fail(f"internal failure ({type(exc).__name__}: {exc})")

    # Print nothing unless every figure is a finite number
    for name, value in figures:
        if not math.isfinite(value):
            fail(f"figure {name} came out as {value}")
    for name, value in figures:
        print(f"{name} = {value:.7g}")
    sys.exit(0)
