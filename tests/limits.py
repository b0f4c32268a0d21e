"""Rows of the locked specification, read for the tests."""

import tomllib
from pathlib import Path

LOCKED = Path(__file__).resolve().parents[1] / "signoff" / "obrail.limits.toml"


def row(name):
    rows = tomllib.loads(LOCKED.read_text())["spec"]
    found = [each for each in rows if each["name"] == name]
    assert len(found) == 1, f"{LOCKED} holds {len(found)} rows named {name}"
    return found[0]
