import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

sys.path.insert(0, str(ROOT))
from model.conveyor import Conveyor, admittance_from_drives  # noqa: E402
from model.data import (ModelError, element_value, mim_instances, read_subckt, read_table,  # noqa: E402
                        spice_number, wiring_capacitance)
from model.filter import A, BOLTZMANN, MID, REF, T, Filter  # noqa: E402
from model.measure import band_rms, centre_and_q, harmonics, phasors, worst  # noqa: E402
from model.reference import ReferenceTransfer, describe  # noqa: E402

# The bench's own frequency grid, as the centre bench sweeps.
GRID = np.logspace(np.log10(10e3), np.log10(160e3), 483)


def second_order(frequencies, centre, q, gain=1.0):
    s = 2j * np.pi * np.asarray(frequencies)
    w0 = 2 * np.pi * centre
    return gain * (w0 / q) * s / (s ** 2 + (w0 / q) * s + w0 ** 2)


# CENTRE AND Q
@pytest.mark.parametrize("centre, q", [(40e3, 4.7), (40.31e3, 2.0), (36e3, 7.0), (12e3, 3.5)])
def test_centre_and_q_of_a_second_order_response(centre, q):
    found_centre, found_q = centre_and_q(GRID, second_order(GRID, centre, q, gain=0.3))
    assert found_centre == pytest.approx(centre, rel=1e-3)
    assert found_q == pytest.approx(q, rel=0.01)


def test_centre_and_q_need_a_peak():
    with pytest.raises(ModelError, match="no peak"):
        centre_and_q(GRID, 1 / (1 + 1j * GRID / 1e3))


def test_edge_outside_the_sweep_fails():
    inside = GRID[(GRID > 30e3) & (GRID < 45e3)]
    with pytest.raises(ModelError, match="edge"):
        centre_and_q(inside, second_order(inside, 40e3, 1.5))


def test_falling_frequencies_fail():
    with pytest.raises(ModelError):
        centre_and_q(GRID[::-1], second_order(GRID[::-1], 40e3, 4.7))


# BAND NOISE AND HARMONICS
def test_band_rms_of_a_flat_and_a_sloped_density():
    frequencies = np.linspace(32e3, 48e3, 321)
    assert band_rms(frequencies, np.full(321, 4e-26)) == pytest.approx(math.sqrt(4e-26 * 16e3), rel=1e-9)
    # 1/f integrates to ln(48/32).
    assert band_rms(frequencies, 1e-20 / frequencies) == pytest.approx(math.sqrt(1e-20 * math.log(1.5)), rel=1e-4)


def test_band_rms_refuses_a_negative_density():
    with pytest.raises(ModelError):
        band_rms([1, 2, 3], [1, -1, 1])


def test_harmonics_of_a_known_tone():
    frequency = 40.3e3
    time = np.linspace(0, 10 / frequency, 4001)
    signal = 5e-9 * np.sin(2 * np.pi * frequency * time) + 6e-12 * np.cos(4 * np.pi * frequency * time + 0.3) \
        + 1e-13 * np.sin(6 * np.pi * frequency * time - 1.0) + 2e-9
    found = harmonics(time, signal, frequency, (1, 2, 3))
    assert found[1] == pytest.approx(5e-9, rel=1e-6)
    assert found[2] == pytest.approx(6e-12, rel=1e-4)
    assert found[3] == pytest.approx(1e-13, rel=1e-3)


def test_phasors_keep_the_phase():
    frequency = 40.3e3
    time = np.linspace(0, 4 / frequency, 1601)
    signal = 0.9 + 1e-3 * np.sin(2 * np.pi * frequency * time) + 2e-6 * np.cos(4 * np.pi * frequency * time + 0.3)
    found = phasors(time, signal, frequency, (1, 2))
    assert found[1] == pytest.approx(-1e-3j, rel=1e-6)
    assert found[2] == pytest.approx(2e-6 * np.exp(0.3j), rel=1e-4)


def test_phasors_ignore_the_level_of_a_record_slightly_off_whole_periods():
    frequency = 40e3
    time = np.linspace(0, 4.00002 / frequency, 1601)
    found = phasors(time, 0.9 + 1e-4 * np.sin(2 * np.pi * frequency * time), frequency, (2, 3))
    assert abs(found[2]) < 1e-10 and abs(found[3]) < 1e-10


def test_harmonics_need_whole_periods():
    frequency = 40e3
    time = np.linspace(0, 9.5 / frequency, 3801)
    with pytest.raises(ModelError, match="not whole"):
        harmonics(time, np.sin(2 * np.pi * frequency * time), frequency, (1, 3))


# WORST CORNER
@pytest.mark.parametrize("order", [("typical", "slow", "fast"), ("fast", "slow", "typical")])
def test_worst_corner_in_both_orders(order):
    errors = {"typical": 0.81, "slow": 0.74, "fast": 0.89}
    values = {corner: errors[corner] for corner in order}
    assert worst(values, largest=True) == ("fast", 0.89)
    assert worst(values, largest=False) == ("slow", 0.74)


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        worst({}, largest=True)


# READERS
@pytest.mark.parametrize("name, message", [
    ("model_garbled.data", "line 3 has 2 values for 3 columns"),
    ("model_nan.data", "line 3 holds a value that is not finite"),
    ("model_text.data", "has no column frequency, c2"),
    ("no_such_file.data", "missing"),
])
def test_bad_data_file_fails(name, message):
    with pytest.raises(ModelError, match=message):
        read_table(CASES / name, ["frequency", "c1", "c2"])


def test_short_table_fails(tmp_path):
    path = tmp_path / "short.data"
    path.write_text(" frequency c1\n 1 2\n")
    with pytest.raises(ModelError, match="fewer than"):
        read_table(path, ["frequency", "c1"], least_rows=3)


def test_good_table(tmp_path):
    path = tmp_path / "good.data"
    path.write_text(" frequency c1 c2\n 3e4 1e-12 2e-12\n 4e4 1.1e-12 2.1e-12\n")
    table = read_table(path, ["c2", "frequency"], least_rows=2)
    assert list(table["c2"]) == [2e-12, 2.1e-12]
    assert list(table["frequency"]) == [3e4, 4e4]


def test_spice_numbers():
    assert spice_number("10meg") == 1e7
    assert spice_number("2p") == pytest.approx(2e-12)
    assert spice_number("100k") == 1e5
    assert spice_number("1.5e-3") == 1.5e-3
    with pytest.raises(ModelError):
        spice_number("ten")


def test_fixture_values():
    fixture = ROOT / "benches" / "fixture.inc"
    assert element_value(fixture, "RSOURCE") == 10e6
    assert element_value(fixture, "CSOURCE") == pytest.approx(2e-12)
    assert element_value(fixture, "RLOAD") == 100e3
    assert element_value(ROOT / "benches" / "supplies.inc", "rmid") == 10e3


def test_wiring_and_plates_of_a_gyrator():
    gyrator = read_subckt(CASES / "model_gyrator.spice", "gyrator")
    assert wiring_capacitance(gyrator, "a") == pytest.approx(8.5e-15 + 7.7e-15 + 1.5e-13)
    assert wiring_capacitance(gyrator, "T") == pytest.approx(7.7e-15 + 1.29e-14)
    assert [words[0] for words in mim_instances(gyrator, "a")] == ["X43", "X111"]
    with pytest.raises(ModelError, match="no MIM"):
        mim_instances(gyrator, "T")
    leaf = read_subckt(CASES / "model_gyrator.spice", "ccii1")
    assert wiring_capacitance(leaf, "Z") == pytest.approx(7.9e-15 + 3.9e-15)


def test_missing_subcircuit_fails():
    with pytest.raises(ModelError, match="no complete subcircuit"):
        read_subckt(CASES / "model_gyrator.spice", "bias")


def bench_module(monkeypatch, run):
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_fails_on_a_missing_run_file(tmp_path, monkeypatch):
    bench = bench_module(monkeypatch, tmp_path)
    with pytest.raises(ModelError, match="missing .*conveyors_y.data"):
        bench.read_conveyors()


def test_bench_fails_on_missing_block_runs(tmp_path, monkeypatch):
    bench = bench_module(monkeypatch, tmp_path)
    with pytest.raises(ModelError, match="missing .*blocks_t.data"):
        bench.read_blocks()


def write_reference_runs(path, bench, frequency, scale=1.0, drop=None):
    """A reference.data whose VREF follows VMID by 0.15 with 1% of second harmonic."""
    time = np.linspace(0, 4 / frequency, 1601)
    columns = {"time": time}
    for index, amplitude in enumerate(bench.REFERENCE_AMPLITUDES):
        wave = np.sin(2 * np.pi * frequency * time)
        columns["vmid_%d" % index] = 0.9 + scale * amplitude * wave
        columns["vref_%d" % index] = 0.9 + 0.15 * amplitude * wave - 0.0015 * amplitude * np.cos(
            4 * np.pi * frequency * time)
        columns["pin_%d" % index] = -3e-9 + 1e-12 * wave
    if drop:
        del columns[drop]
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join("%.12e" % value for value in row) for row in rows))


def test_bench_reads_the_reference_runs_turned_to_vmid(tmp_path, monkeypatch):
    bench = bench_module(monkeypatch, tmp_path)
    write_reference_runs(tmp_path / "reference.data", bench, 40e3)
    reference = bench.read_reference(40e3, 0.3e-12)
    # VMID is a sine, -j in phasors; turned to zero phase, VREF's fundamental is +0.15 and the
    # cosine second harmonic, -0.0015 a, turns by (-j)^-2 = -1 to +0.0015 a.
    assert reference.gain() == pytest.approx(np.full(len(bench.REFERENCE_AMPLITUDES), 0.15), rel=1e-6)
    assert reference.vref[2] == pytest.approx(0.0015 * reference.amplitudes, rel=1e-4)
    assert reference.load == 0.3e-12


@pytest.mark.parametrize("scale, drop, message", [
    (1.0, "vref_3", "has no column vref_3"),
    (2.0, None, "VMID carries"),
])
def test_bench_fails_on_bad_reference_runs(tmp_path, monkeypatch, scale, drop, message):
    bench = bench_module(monkeypatch, tmp_path)
    write_reference_runs(tmp_path / "reference.data", bench, 40e3, scale=scale, drop=drop)
    with pytest.raises(ModelError, match=message):
        bench.read_reference(40e3, 0.0)


def test_pins_are_held_from_the_start():
    bench = importlib.util.module_from_spec(importlib.util.spec_from_file_location(
        "model_bench", ROOT / "benches" / "model_bench.py"))
    bench.__spec__.loader.exec_module(bench)
    lines = bench.held_pins()
    assert "alter @ven[pwl] = [ 0 $&level 1 $&level ]" in lines
    assert len(lines) == 2 * len(bench.pin_nets())
    assert {"EN", "CAL", "RANGE", "Q1", "T0"} <= bench.pin_nets()


def test_bench_fails_on_a_garbled_run_file(tmp_path, monkeypatch):
    bench = bench_module(monkeypatch, tmp_path)
    (tmp_path / "bias_mid.data").write_text((CASES / "model_garbled.data").read_text())
    with pytest.raises(ModelError, match="bias_mid.data has no column mr"):
        bench.read_bias()


# FILTER ON IDEAL CONVEYORS
FREQUENCIES = np.logspace(3, 6, 301)


def ideal_conveyor(name, rx, alpha=1.0, rx_phase=0.0, alpha_phase=0.0):
    rx = rx * np.exp(1j * rx_phase)
    alpha = alpha * np.exp(1j * alpha_phase)
    tiny = np.full(len(FREQUENCIES), 1e-18 + 0j)
    drives = {
        "y": {"y": tiny, "x": np.full(len(FREQUENCIES), -1 / rx), "z": np.full(len(FREQUENCIES), -alpha / rx)},
        "x": {"y": tiny * 0, "x": np.full(len(FREQUENCIES), 1 / rx), "z": np.full(len(FREQUENCIES), alpha / rx)},
        "z": {"y": tiny * 0, "x": tiny * 0, "z": tiny},
    }
    return Conveyor(name=name, frequencies=FREQUENCIES, admittance=admittance_from_drives(drives))


def ideal_filter(r_mid=10e3, rx1=640e3, rx2=160e3, rx3=480e3, r_source=1e15, **phases):
    held = np.full(len(FREQUENCIES), 1e3 + 0j)  # VREF tied hard to ground, VMID left to R_MID
    zero = np.zeros(len(FREQUENCIES), dtype=complex)
    return Filter(
        conveyors={
            "ccii1": ideal_conveyor("ccii1", rx1, rx_phase=phases.get("rx1_phase", 0.0),
                                    alpha_phase=phases.get("alpha1_phase", 0.0)),
            "ccii2": ideal_conveyor("ccii2", rx2),
            "ccii3": ideal_conveyor("ccii3", rx3),
        },
        c1=3.1e-12, c2=50e-12, r_source=r_source, r_mid=r_mid, r_load=100e3, c_load=1e-12, temperature=27,
        bias_frequencies=FREQUENCIES,
        bias_admittance={"m": {"m": zero, "r": zero}, "r": {"m": zero, "r": held}},
    )


def test_ideal_gyrator_centre_follows_its_inductance():
    model = ideal_filter()
    inductance = 3.1e-12 * 640e3 * (160e3 + 10e3)
    centre, _ = model.centre_and_q(GRID)
    assert centre == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * 50e-12)), rel=2e-3)
    assert model.inductance(40e3).real == pytest.approx(inductance, rel=1e-9)


def test_mid_rail_resistance_lowers_the_centre():
    centre_10k, _ = ideal_filter(r_mid=10e3).centre_and_q(GRID)
    centre_1, _ = ideal_filter(r_mid=1.0).centre_and_q(GRID)
    assert centre_1 / centre_10k == pytest.approx(math.sqrt(170e3 / 160.001e3), rel=1e-3)


def test_ideal_tank_q():
    model = ideal_filter(r_mid=1.0)
    centre, q = model.centre_and_q(GRID)
    inductance = 3.1e-12 * 640e3 * 160.001e3
    expected = 1 / (2 * math.pi * centre * inductance * (1 / 640e3 + 1 / 480e3))
    assert q == pytest.approx(expected, rel=0.01)


def test_excess_phase_raises_q():
    plain = ideal_filter(r_mid=1.0)
    lagging = ideal_filter(r_mid=1.0, rx1_phase=0.03, alpha1_phase=-0.05)
    assert lagging.excess_phase(40e3) == pytest.approx(0.08, abs=1e-6)
    _, q_plain = plain.centre_and_q(GRID)
    _, q_lagging = lagging.centre_and_q(GRID)
    # Rx1's phase also trims its own conductance a little, hence the tolerance.
    assert 1 / q_lagging == pytest.approx(1 / q_plain - 0.08, abs=0.004)


def test_source_noise_through_the_tank():
    model = ideal_filter(r_mid=1.0, r_source=10e6)
    for conveyor in model.conveyors.values():
        conveyor.noise_frequencies = FREQUENCIES
        conveyor.noise = {"xx": np.zeros(301), "zz": np.zeros(301), "xz": np.zeros(301)}
    centre, _ = model.centre_and_q(GRID)
    tank = 1 / (1 / 640e3 + 1 / 480e3 + 1 / 10e6)
    expected = 4 * BOLTZMANN * 300.15 / 10e6 * (tank / 480e3) ** 2
    assert model.output_noise_density(centre) == pytest.approx(expected, rel=0.02)


def with_transfer(conveyor, cubic, quadratic=0.0):
    """A conveyor whose X and Z currents follow -(d + quadratic d^2 + cubic d^3) / Rx over a DC sweep."""
    rx = conveyor.rx(40e3).real
    sweep = np.linspace(-0.15, 0.15, 61)
    current = -(sweep + quadratic * sweep ** 2 + cubic * sweep ** 3) / rx
    conveyor.sweep, conveyor.sweep_x, conveyor.sweep_z = sweep, current, current
    return conveyor


def test_distortion_scales_with_amplitude():
    model = ideal_filter(r_mid=1.0)
    for name, conveyor in model.conveyors.items():
        with_transfer(conveyor, cubic=-60.0, quadratic=1.0)
    centre, _ = model.centre_and_q(GRID)
    small = model.distortion(2e-9, centre)
    large = model.distortion(4e-9, centre)
    assert large[2] / small[2] == pytest.approx(2.0, rel=0.01)
    assert large[3] / small[3] == pytest.approx(4.0, rel=0.01)


def test_hd3_of_the_output_conveyor_alone():
    model = ideal_filter(r_mid=1.0)
    for name, conveyor in model.conveyors.items():
        with_transfer(conveyor, cubic=-60.0 if name == "ccii3" else 0.0)
    centre, _ = model.centre_and_q(GRID)
    swing = abs(model.solve(centre, model.input_vector(5e-9))[0])
    hd3 = model.distortion(5e-9, centre)[3]
    # Z3 copies X3's cubic current straight to OUT; little of it returns through the tank at 3 f0.
    assert hd3 == pytest.approx(60.0 * swing ** 2 / 4, rel=0.05)


def test_swing_beyond_the_sweep_fails():
    model = ideal_filter(r_mid=1.0)
    for conveyor in model.conveyors.values():
        with_transfer(conveyor, cubic=-60.0)
    centre, _ = model.centre_and_q(GRID)
    with pytest.raises(ModelError, match="beyond its DC sweep"):
        model.distortion(2e-6, centre)
    assert model.reach(centre) * abs(model.solve(centre, model.input_vector())[A]) == pytest.approx(0.12, rel=1e-4)


# SELF-TUNING BLOCKS ON T
def test_blocks_on_the_tank_lower_the_centre():
    plain = ideal_filter(r_mid=1.0)
    loaded = ideal_filter(r_mid=1.0)
    zero = np.zeros(len(FREQUENCIES), dtype=complex)
    loaded.blocks_frequencies = FREQUENCIES
    loaded.blocks_admittance = {p: {q: zero for q in "tmr"} for p in "tmr"}
    loaded.blocks_admittance["t"]["t"] = 2j * np.pi * FREQUENCIES * 1e-12
    centre_plain, _ = plain.centre_and_q(GRID)
    centre_loaded, _ = loaded.centre_and_q(GRID)
    assert centre_loaded / centre_plain == pytest.approx(math.sqrt(50e-12 / 51e-12), rel=1e-4)
    assert loaded.tank_capacitance(40e3) - plain.tank_capacitance(40e3) == pytest.approx(1e-12, rel=1e-6)


# VREF TRANSFER
AMPLITUDES = np.array([0.125e-3, 0.25e-3, 0.5e-3, 1e-3, 2e-3, 4e-3, 8e-3])


def test_describe_follows_a_power_law_between_and_below_the_runs():
    values = (0.3 - 0.4j) * AMPLITUDES ** 2
    for amplitude in (0.06e-3, 0.3e-3, 1.5e-3, 7e-3):
        assert describe(AMPLITUDES, values, amplitude, 2) == pytest.approx((0.3 - 0.4j) * amplitude ** 2, rel=1e-9)
    linear = 1e-3 * AMPLITUDES * np.exp(1j * np.linspace(0, 0.6, len(AMPLITUDES)))
    # The phase runs straight in log amplitude between two runs.
    middle = describe(AMPLITUDES, linear, np.sqrt(1e-3 * 2e-3), 3)
    assert abs(middle) == pytest.approx(1e-3 * np.sqrt(1e-3 * 2e-3), rel=1e-9)
    assert np.angle(middle) == pytest.approx(0.35, abs=1e-9)


def test_describe_refuses_a_swing_beyond_the_runs_and_a_lone_zero():
    with pytest.raises(ModelError, match="beyond"):
        describe(AMPLITUDES, AMPLITUDES ** 2, 9e-3, 2)
    with pytest.raises(ModelError, match="exactly zero"):
        describe(AMPLITUDES, np.where(AMPLITUDES > 1e-3, AMPLITUDES, 0), 1e-3, 2)
    assert describe(AMPLITUDES, np.zeros(len(AMPLITUDES)), 1e-3, 2) == 0


@pytest.mark.parametrize("change, message", [
    (lambda runs: runs.update(amplitudes=AMPLITUDES[::-1]), "rising"),
    (lambda runs: runs["vref"].update({2: runs["vref"][2][:-1]}), "order 2"),
    (lambda runs: runs["pin_current"][3].__setitem__(0, np.nan), "order 3"),
    (lambda runs: runs["vref"].pop(1), "no fundamental"),
])
def test_garbled_reference_runs_fail(change, message):
    runs = reference_runs()
    change(runs)
    with pytest.raises(ModelError, match=message):
        ReferenceTransfer(**runs)


def reference_runs(second=(2e-4 - 1e-4j), pin=0.0):
    """Runs at 40 kHz whose VREF second harmonic is second * a^2 and whose VMID pin carries pin * a^2."""
    zero = np.zeros(len(AMPLITUDES), dtype=complex)
    return dict(
        frequency=40e3, amplitudes=AMPLITUDES,
        vref={1: 0.15 * AMPLITUDES + 0j, 2: second / 1e-3 * AMPLITUDES ** 2, 3: zero.copy()},
        pin_current={1: zero.copy(), 2: pin * AMPLITUDES ** 2 + 0j, 3: zero.copy()},
    )


def filter_with_reference(**runs):
    """The ideal filter on linear conveyors, with a bias block that alone sets VREF's admittance (1 uS)."""
    model = ideal_filter()
    for conveyor in model.conveyors.values():
        with_transfer(conveyor, cubic=0.0)
    zero = np.zeros(len(FREQUENCIES), dtype=complex)
    model.bias_admittance = {"m": {"m": zero, "r": zero}, "r": {"m": zero, "r": np.full(len(FREQUENCIES), 1e-6 + 0j)}}
    centre, _ = model.centre_and_q(GRID)
    model.reference = ReferenceTransfer(**dict(reference_runs(**runs), frequency=centre))
    return model, centre


def test_vref_harmonic_in_the_filter_is_the_runs_turned_to_vmid():
    model, centre = filter_with_reference()
    vmid = model.solve(centre, model.input_vector(5e-9))[MID]
    # VREF sees only the bias block here, as in the runs, so the run's harmonic returns, at VMID's phase.
    expected = (2e-4 - 1e-4j) / 1e-3 * vmid ** 2
    found = model.harmonic_voltages(5e-9, centre, (2, 3))
    assert found[2][REF] == pytest.approx(expected, rel=1e-6)
    assert abs(found[3][REF]) == 0


def test_vmid_pin_excess_enters_vmid():
    model, centre = filter_with_reference(second=0j, pin=1e-3)
    vmid = model.solve(centre, model.input_vector(5e-9))[MID]
    found = model.harmonic_voltages(5e-9, centre, (2,))[2]
    injection = np.zeros(5, dtype=complex)
    injection[MID] = -1e-3 * vmid ** 2
    assert found == pytest.approx(model.solve(2 * centre, injection), rel=1e-9)
    assert abs(found[T]) > 0


def test_reference_limits_the_reach_and_its_frequency():
    model, centre = filter_with_reference()
    vmid = abs(model.solve(centre, model.input_vector())[MID])
    assert model.reach(centre) == pytest.approx(min(8e-3 / vmid, ideal_reach(model, centre)), rel=1e-9)
    with pytest.raises(ModelError, match="VREF runs are at"):
        model.distortion(5e-9, centre * 1.05)


def ideal_reach(model, centre):
    reference, model.reference = model.reference, None
    try:
        return model.reach(centre)
    finally:
        model.reference = reference
