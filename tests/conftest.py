import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

import pytest


@pytest.fixture(autouse=True)
def no_kept_runs(monkeypatch):
    monkeypatch.setenv("HANZET_CACHE", "off")
