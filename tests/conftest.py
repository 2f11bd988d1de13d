# Shared fixtures

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "designs" / "cells"))


@pytest.fixture
def tech():
    from bowlog import sky130
    return sky130.Technology()
