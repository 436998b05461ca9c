import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

CASES = Path(__file__).parent / "cases"


def two_pole(frequencies, dc_gain, first, second):
    return [dc_gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]


def sweep():
    return [10 ** (k / 40) for k in range(0, 361)]


def analytic_margin(dc_gain, first, second):
    """Phase margin of dc_gain / ((1 + s/p1)(1 + s/p2)) from the crossover found by bisection."""
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole([middle], dc_gain, first, second)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(two_pole([low], dc_gain, first, second)[0]))


@pytest.mark.parametrize("second", [1e5, 1e6, 1e7])
def test_two_pole_margin(second):
    frequencies = sweep()
    margin = loop.phase_margin(frequencies, two_pole(frequencies, 1000, 100, second))
    assert margin == pytest.approx(analytic_margin(1000, 100, second), abs=0.5)


def test_two_pole_margin_tells_poles_apart():
    frequencies = sweep()
    near = loop.phase_margin(frequencies, two_pole(frequencies, 1000, 100, 1e4))
    far = loop.phase_margin(frequencies, two_pole(frequencies, 1000, 100, 1e7))
    assert near < 45 < far


def test_gain_below_one_counts_as_180():
    frequencies = sweep()
    assert loop.phase_margin(frequencies, two_pole(frequencies, 0.5, 100, 1e5)) == 180.0


def test_negative_loop_gain_fails():
    frequencies = sweep()
    with pytest.raises(SystemExit):
        loop.phase_margin(frequencies, [-gain for gain in two_pole(frequencies, 1000, 100, 1e6)])


def test_worst_of_two_crossings_in_both_orders():
    frequencies = sweep()
    good = two_pole(frequencies, 1000, 100, 1e7)
    bad = two_pole(frequencies, 1000, 100, 1e5)
    margins = [loop.phase_margin(frequencies, gains) for gains in (good, bad)]
    assert min(margins) == min(reversed(margins)) == pytest.approx(analytic_margin(1000, 100, 1e5), abs=0.5)


def test_tian_combination_of_a_known_loop(tmp_path, monkeypatch):
    """Injection results made from a known return ratio T, with loading at the break, give back T."""
    monkeypatch.setattr(loop, "RUN", str(tmp_path))
    frequencies = sweep()
    gains = two_pole(frequencies, 1000, 100, 1e6)
    header = "frequency xr xm xir xim ir im"
    # Pick the current-injection ratio Ti = 3 T, and solve T = (Tv Ti - 1) / (Tv + Ti + 2) for Tv.
    currents = [3 * g for g in gains]
    voltages = [(g * (ti + 2) + 1) / (ti - g) for g, ti in zip(gains, currents)]
    probes = [ti / (1 + ti) for ti in currents]
    voltage = [header] + [f"{f} {(-tv).real} {(-tv).imag} 1 0 0 0" for f, tv in zip(frequencies, voltages)]
    current = [header] + [f"{f} 0 0 0 0 {p.real} {p.imag}" for f, p in zip(frequencies, probes)]
    (tmp_path / loop.data_name("filter", 1, "ccii1", "v")).write_text("\n".join(voltage) + "\n")
    (tmp_path / loop.data_name("filter", 1, "ccii1", "i")).write_text("\n".join(current) + "\n")
    _, measured = loop.loop_gain("filter", 1, "ccii1")
    assert all(abs(m - g) < 1e-6 * abs(g) for m, g in zip(measured, gains))


@pytest.mark.parametrize("name", ["loop_garbled.data", "no_such_file.data"])
def test_bad_data_fails(tmp_path, monkeypatch, name):
    monkeypatch.setattr(loop, "RUN", str(tmp_path))
    target = tmp_path / loop.data_name("filter", 1, "ccii1", "v")
    if (CASES / name).exists():
        target.write_text((CASES / name).read_text())
    with pytest.raises(SystemExit):
        loop.read_data("filter", 1, "ccii1", "v")


# SPLIT OF THE CONVEYOR
ROOT = Path(__file__).resolve().parents[1]
FINGERED = CASES / "ccii_fingered.spice"


def gate_on_x(line):
    words = line.split()
    return len(words) > 5 and words[0][0] == "X" and words[2] == "X"


def test_schematic_split_moves_every_pair_finger_on_x():
    # The schematic is written finger by finger: four fingers in each pair device on X.
    split, cells = loop.split_netlist(str(ROOT / "cells" / "ccii.spice"))
    moved = [line.split()[0] for line in split if " XI " in line and not line.startswith(".subckt")]
    assert moved == ["XMN2_%d" % finger for finger in range(1, 5)] + ["XMP2_%d" % finger for finger in range(1, 5)]
    assert cells == {"ccii1": "ccii", "ccii2": "ccii", "ccii3": "ccii"}


def test_fingered_pair_is_split_finger_by_finger():
    body = loop.read_subckt(str(FINGERED), "ccii")
    split = loop.split_conveyor(body)
    assert split[0] == ".subckt ccii_split VDD VSS Y X XI Z IB"
    moved = [line.split()[0] for line in split[1:] if line.split()[2:3] == ["XI"]]
    assert moved == ["X6", "X7", "X10", "X11", "X21", "X22", "X25", "X26"]
    assert not any(gate_on_x(line) for line in split)
    # The X stage and the wiring capacitance stay on X.
    unchanged = [line for line in body[1:] if not gate_on_x(line)]
    assert [line for line in split[1:] if line.split()[2:3] != ["XI"]] == unchanged
    assert "Cw2 FB X 3.1e-16" in split and "X41 VSS DA X VSS" in " ".join(split)


def test_wrong_drain_fails(capsys):
    with pytest.raises(SystemExit):
        loop.split_netlist(str(CASES / "ccii_wrong_drain.spice"))
    assert "X10" in capsys.readouterr().err


def fingered_with(tmp_path, change):
    lines = FINGERED.read_text().splitlines()
    path = tmp_path / "ccii.spice"
    path.write_text("\n".join(change(lines)) + "\n")
    return str(path)


def test_x_on_gate_and_drain_fails(tmp_path, capsys):
    path = fingered_with(tmp_path, lambda lines: [line.replace("X7 FB X SN", "X7 X X SN") for line in lines])
    with pytest.raises(SystemExit):
        loop.split_netlist(path)
    assert "X7 has X on more than its gate" in capsys.readouterr().err


def test_no_device_on_x_fails(tmp_path, capsys):
    path = fingered_with(tmp_path, lambda lines: [line for line in lines if not gate_on_x(line)])
    with pytest.raises(SystemExit):
        loop.split_netlist(path)
    assert "no device has its gate on X" in capsys.readouterr().err


def test_missing_p_pair_fails(tmp_path, capsys):
    path = fingered_with(tmp_path, lambda lines: [line for line in lines if not (gate_on_x(line) and "pfet" in line)])
    with pytest.raises(SystemExit):
        loop.split_netlist(path)
    assert "no pfet" in capsys.readouterr().err


def test_ccii1_variant_serves_ccii1_alone(tmp_path):
    def add_variant(lines):
        return lines + [line.replace(".subckt ccii ", ".subckt ccii1 ").replace(".ends ccii", ".ends ccii1") for line in lines]
    split, cells = loop.split_netlist(fingered_with(tmp_path, add_variant))
    assert cells == {"ccii1": "ccii1", "ccii2": "ccii", "ccii3": "ccii"}
    assert [line for line in split if line.startswith(".subckt")] == [
        ".subckt ccii_split VDD VSS Y X XI Z IB", ".subckt ccii1_split VDD VSS Y X XI Z IB"]


def test_missing_conveyor_fails(tmp_path):
    path = fingered_with(tmp_path, lambda lines: [line.replace("ccii", "other") for line in lines])
    with pytest.raises(SystemExit):
        loop.split_netlist(path)
