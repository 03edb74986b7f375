import glob
import os
import re

import pytest

from hanzet_bench import spice

ROOT = os.path.join(os.path.dirname(__file__), "..")
LEAST_SHUNT_OHMS = 1e12
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "": 1.0}
SHUNT = re.compile(r"rshunt\s*=\s*(\S*)", re.IGNORECASE)
VALUE = re.compile(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m)?[a-z]*$", re.IGNORECASE)


def shunts(text):
    """Every rshunt value in text, in ohms; a value that cannot be read is an error."""
    found = []
    for match in SHUNT.finditer(text):
        field = match.group(1).strip("\"',")
        value = VALUE.match(field)
        if not value:
            raise ValueError(f"unreadable rshunt value {match.group(1)!r}")
        found.append(float(value.group(1)) * SUFFIXES[(value.group(2) or "").lower()])
    return found


def deck_texts():
    paths = glob.glob(os.path.join(ROOT, "benches", "*.py")) + glob.glob(os.path.join(ROOT, "benches", "decks", "*.cir"))
    texts = {"spice.OPTIONS": spice.OPTIONS}
    for path in sorted(paths):
        with open(path) as handle:
            texts[os.path.relpath(path, ROOT)] = handle.read()
    return texts


def test_reading_of_shunt_values():
    assert shunts(".options method=trap rshunt=1e9 abstol=1e-10") == [1e9]
    assert shunts(".options rshunt = 100meg\n.options RSHUNT=2T") == [1e8, 2e12]
    assert shunts(".options method=trap klu abstol=1e-10") == []
    with pytest.raises(ValueError):
        shunts(".options rshunt={shunt}")


def test_no_deck_shunts_a_node_below_a_teraohm():
    texts = deck_texts()
    assert len(texts) > 1
    low = {name: value for name, text in texts.items() for value in shunts(text) if value < LEAST_SHUNT_OHMS}
    assert not low, f"rshunt under {LEAST_SHUNT_OHMS:g} Ohm: {low}"
