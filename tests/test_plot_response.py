import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_response  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_known_curve(tmp_path):
    frequency = np.logspace(3, 5, 50)
    gain = 1 / np.abs(1 + 5j * (frequency / 4e4 - 4e4 / frequency))
    path = tmp_path / "curve.txt"
    np.savetxt(path, np.column_stack([frequency, gain]))
    read_frequency, read_gain = plot_response.read_curve(path)
    assert read_frequency[np.argmax(read_gain)] == pytest.approx(4e4, rel=0.05)


@pytest.mark.parametrize("name", ["response_garbled.txt", "no_such_file.txt"])
def test_bad_curve_fails(name):
    with pytest.raises((ValueError, OSError)):
        plot_response.read_curve(CASES / name)
