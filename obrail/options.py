"""Argument types that the command-line tools share."""

import argparse
import math


def count(text: str) -> int:
    """A whole number of 1 or more, such as a number of jobs."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is less than 1")
    return value


def finite(text: str) -> float:
    """A real number that is neither NaN nor infinite, such as a limit."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value
