# Shared fixtures of the unit tests

import importlib.util

import pytest

from dotgen import ROOT

LIBERTY_CASES = ROOT / "tests" / "cases" / "liberty"


@pytest.fixture(scope="session")
def made_up():
    """The module of made-up flop figures beside the Liberty cases."""
    spec = importlib.util.spec_from_file_location("made_up", LIBERTY_CASES / "made_up.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
