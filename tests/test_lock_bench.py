import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lock  # noqa: E402


def test_the_driven_pins_lose_their_sources():
    lines = lock.loop_fixture(lock.DRIVEN_PINS)
    names = {line.split()[0].upper() for line in lines if line.split()}
    assert "VMUTE" not in names and "RT6" not in names and "VEN" not in names
    assert "VQ1" in names and "XDUT" in names and "XMTUNEO" in names
    assert "IIREF" not in names and "IITUNE" not in names


def test_a_missing_param_fails():
    with pytest.raises(SystemExit):
        lock.with_params(["* no parameters here"], trim_code="12")


def test_params_are_replaced_in_place():
    lines = lock.with_params([".param trim_code=55 half_level=0"], trim_code="12")
    assert lines == [".param trim_code=12 half_level=0"]
