"""PWL cards of a bench read back into time and level arrays, for the tests."""

import re

import numpy as np


def parse_sources(text):
    text = text.replace("\n+", " ")
    table = {}
    for match in re.finditer(r"^V(\S+) (\S+) 0 PWL\(([^)]*)\)", text, re.MULTILINE):
        numbers = [float(field) for field in match.group(3).split()]
        table[match.group(2)] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    return table
