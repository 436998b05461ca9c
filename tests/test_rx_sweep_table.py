import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import rx_sweep_table  # noqa: E402

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def known(tmp_path):
    """Rx1 doubles below 0.5 V, Rx2 and Rx3 are flat."""
    y = np.round(np.arange(0.1, 1.7001, 0.1), 2)
    rx1 = np.where(y < 0.5, 1280e3, 640e3)
    lines = [" v-sweep rx1 rx2 rx3"] + [f" {v:.10e} {r:.10e} {160e3:.10e} {480e3:.10e}" for v, r in zip(y, rx1)]
    path = tmp_path / "rx_sweep.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_sweep(known):
    y, rx = rx_sweep_table.read_sweep(known)
    assert y[0] == pytest.approx(0.1) and y[-1] == pytest.approx(1.7)
    assert rx["rx2"][0] == pytest.approx(160e3)
    assert rx["rx1"].max() / rx["rx1"].min() == pytest.approx(2.0)


def test_table_picks_and_spread(known):
    text = rx_sweep_table.table("slow", known)
    assert "| 0.90 | 640 | 160 | 480 |" in text
    assert "| max/min | 2.00 | 1.00 | 1.00 |" in text


@pytest.mark.parametrize("name", ["rx_sweep_garbled.txt", "rx_sweep_missing.txt"])
def test_bad_input_fails(name):
    with pytest.raises((ValueError, OSError)):
        rx_sweep_table.read_sweep(CASES / name)
